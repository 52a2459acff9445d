# Cells start at their metastable point

In the sign-off run of commit 7bb2d4d, the checkerboard at ss read 432 of 512 bits: words 0 to 3 and 10
of the first pattern came back inverted, every bit of them. At the operating point every cell of
that deck sat at its metastable point, with both nodes at 0.51 V (ss, 1.08 V). A rerun of the same
deck's first 590 ns with abstol and vntol relaxed as well wrote and read those words correctly, so
the outcome followed the solver's tolerances rather than a fault of the circuit. The run did not
show which access went wrong.

The whole-macro testbenches now start every cell from a set state with .ic. The checker starts each
cell at the complement of its first write, so that every write of both patterns must flip its cell.
The other testbenches start the cells at 0.

The figures in this note come from schematic simulations, in the testbench runs it names.
