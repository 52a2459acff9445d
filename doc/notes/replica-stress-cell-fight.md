# Idle stress cells hold the replica bitline up

With two active and six stress cells and a detector inverter sized for a threshold near half of
VDD, the replica bitline settled at 0.54 V with the replica word line held high at ff and code 7
(column testbench, first pass with a 3 ns pulse), only about 0.12 V below the detector threshold.
The stress cells store a 1 in normal mode, so once RBL falls below VWL less a threshold voltage
their access devices conduct and their pull-up PMOS devices feed RBL against the active cells.

The detector was skewed to trip near 0.6 VDD (strong PMOS, long weak NMOS), above the level at
which the idle cells start to fight. The floor then sits 0.3 to 0.45 V below the threshold at tt
and ss. Fewer stress cells (four) also lowered the floor but left the stress delay at 0.40 of the
normal one, too close to the limit of 0.6 on the pulse once the fixed delays are added.

The figures in this note come from schematic simulations, in the testbench runs it names.
