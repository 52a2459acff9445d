# Stress pulse ratio in the whole macro

With six stress cells the replica testbench on the whole macro gave a stress pulse of 1.04 ns
against a normal one of 1.68 ns at ss, code 5, a ratio of 0.62 against the 0.6 that *sram16x16 architecture*
(Blocks) sets for the replica (replica testbench, ss, schematic). The column testbench had assumed a fixed loop of 0.3 ns,
but in the macro the loop from the pulse latch through the replica word-line driver, the detector
and back to the end of the pulse takes about 0.7 ns at ss, and that delay is in both pulses.

Two more stress cells (eight in all) shorten the stress-mode discharge to a fifth of the normal
one. The ratio is then 0.58 at ss (replica testbench, ss, schematic). The normal pulse, and so the
access time, is unchanged. At ff the ratio is 0.68, because the loop is a larger share of the
shorter pulse there; the replica testbench holds the ratio at ss and sf only.

After the cells were given a set starting state, the sign-off run put the ratio at 0.604 at sf
(replica testbench, sf, schematic), again just over 0.6. The replica bitline's MIM capacitor was
enlarged from 5 by 5 um to 6 by 6 um, which lengthens the normal discharge against the same fixed
loop delay.
The ratio is then 0.54 at ss and 0.56 at sf (replica testbench, ss and sf, schematic, before the
sign-off run recorded in the README).
