# Idle cell flipped in the replica deck at reltol 1e-3

The reduced replica deck was tried at reltol 1e-3 with the kit's abstol (1 pA) and vntol (1 uV),
at ss, code 5, with the first-cut bitcell (run by hand, schematic). After the normal-mode write had
pulled the far cell of column 15 to 0 and its word line had fallen, the cell's low node rose from
0 to 0.88 V in one time step (64.57 to 64.81 ns) while its word line stayed within 2 mV of 0 V.
The STRESS write that followed then did not flip it, and its flip measure failed. The same deck at
reltol 1e-4 kept the cell at 0 and wrote both values. It took 10,508 Newton iterations at 1e-3
against 19,890 at 1e-4.

The replica testbench runs at the kit's tolerances alone (reltol 1e-4, abstol 1 pA, vntol 1 uV),
and it does not retry at a looser one.
