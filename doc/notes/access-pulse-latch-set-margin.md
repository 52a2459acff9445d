# Access-pulse latch released before it had set

In the first cut the access-pulse latch (XACT and XACTN in ctrl) was set by a pulse five inverters
wide on the rising clock edge. The latch had to regenerate within that pulse. At fs the pulse was
about 147 ps long, and act_n crossed half of VDD about 10 ps after set_n had already returned, so
the latch set only through its own feedback. act fanned out to five gates and carried no wire load.
The ctrl testbench adds 5 fF to act. Run by hand with the first-cut ctrl netlist in
place of the new one at fs, it gave no word-line enable pulse at all, and every measure of the deck
failed (schematic).

The set gate (XSET) now takes its third input from armed instead of the inverter chain. armed
falls only after the buffered copy of act (pulse, driven from act_n) has risen, that is after
act_n is low and holds the latch by itself. A small NOR latch (XARM, XFIRE) keeps armed low until
CLK falls, so the latch is set once per clock edge. act now drives only XACTN and its wire, pulse
drives the five loads, and every net of ctrl carries an estimated wire load (cparasitic).

The ctrl testbench prints set_margin_ps, the time from act_n at half of VDD to set_n back at half
of VDD, with the 5 fF on act. The row ctrl_set_margin holds it at 50 ps or more at every corner.
It gave 239, 384, 172, 304 and 213 ps at tt, ss, ff, sf and fs (`signoff sim` of the ctrl
testbench at commit aabe7e0, schematic).
