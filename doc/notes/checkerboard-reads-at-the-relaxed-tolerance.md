# Checkerboard reads wrong at the relaxed tolerance

In the sign-off run of commit 0f1fa00 the checkerboard at tt read 384 of 512 bits. Every read of
the second pattern returned 0x5555, so the eight even words were wrong. The run used reltol 1e-3,
abstol 1e-10 A and vntol 10 uV. A run of five accesses from the same deck and tolerances, starting
from the array state that the first pattern leaves (read word 15, write words 0 and 1 with the
second pattern, read them back), wrote and read both words correctly. The same tolerances had also
stopped the runs at ss and sf on their time step. The cause inside the long run was not found.

The checker testbench now runs at the kit's tolerances (reltol 1e-4, abstol 1 pA, vntol 1 uV) alone.
So do the access and replica testbenches, after the relaxed tolerance also failed a read at sf
(see the note on the access testbench). The power testbench keeps the relaxed tolerance first. It
measures current only and does not see a wrong read.

The figures in this note come from schematic simulations, in the testbench runs it names.
