# Writes fail at code 0 on the slow corners

In the column testbench at ss and sf (1.08 V, -40 C) with the word lines at code 0 (0.828 V), the
write of a 1 never flips the cell. The bitline is pulled to 18 mV within 0.2 ns, but the access
device, with only 0.83 V on its gate, cannot pull the high node of the first-cut bitcell below
0.92 V against its pull-up. The reads that follow return the old data, so `col_errors_code0` is 3
at these corners. At code 7 the same write flips the cell in 0.21 ns (ss) and 0.20 ns (sf).

This is the writability loss at slow and cold that the trimmed word-line level exists for, and it
is not a fault of the column periphery. The trim search must return a high code at these corners.

The figures in this note come from schematic simulations, in the testbench runs it names.
