# Checkerboard reads wrong at the relaxed tolerance

In the sign-off run of commit 0f1fa00 the checkerboard at tt read 384 of 512 bits. Every read of
the second pattern returned 0x5555, so the eight even words were wrong. The run used reltol 1e-3,
abstol 1e-10 A and vntol 10 uV.

The cause is the solver, not the circuit. In the 64-cycle run at these tolerances the cells of rows
0, 2 to 12 and 15 jump to the data on their bitlines during the write of word 13 (cycle 45), within
one time step of 141 ps, while their word lines sit between -2 and +20 mV. A cell whose access
devices are off cannot be written through them in 140 ps. A stored level is held only by the
leakage and the on-current of the pull-up and pull-down, and at an abstol of 100 pA the Newton
iteration accepts a solution in which these currents are not resolved, so the solver settles into
the cell's other state. A run of five accesses from the same state happened to stay on the right
side, which is why the shorter testbenches did not see it.

The relaxed tolerance also failed a read at sf in the access testbench (see the note on that
testbench).

No testbench that holds state (the cells, the control latches, the Q latches) uses a relaxed abstol
now. Every whole-macro testbench runs at the kit's tolerances (reltol 1e-4, abstol 1 pA, vntol
1 uV), with trapezoidal integration first and gear where trapezoidal stops on its time step. A
solver setting is adopted only after the checkerboard has read all 512 bits with it over the full
64 cycles at every corner.

The figures in this note come from schematic simulations of the checker testbench at commits
0f1fa00 and 2e1ecaa.
