# Write fold stalls the operating point

The trim search finds the write trip point by forcing the written node and solving for the
bitline level at which that node draws no current, with a current-controlled source of 1e9 V/A
driving the bitline. With 200 such cells in one deck the operating point failed with singular
matrices, went through gmin and source stepping, and took 2 to 5 minutes, or failed. With the
positive gain the loop has a singular Jacobian whenever the gain times the access conductance
reaches one. The bitline source is now a bounded expression whose gain has the stabilising sign
and rises from 1 to 1e9 over the first twelve steps of the sweep, so that the operating point
starts from a plain bitline at 0.5 V. The write deck now takes about 5 s.

The figures in this note come from schematic simulations, in the testbench runs it names.
