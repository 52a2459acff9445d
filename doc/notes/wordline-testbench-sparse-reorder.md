# Wordline testbench stalled at ss

At ss the wordline testbench ran for more than 25 minutes of CPU and was stopped, while the same
deck took about 3 minutes at tt and ff. A short run showed 41 time points in 180 s, almost all of
it in matrix factorisation. Starting from 0 V at -40 C, Sparse 1.3 pivoted the 6,356-equation
matrix into about 293,000 fill-in entries, about a second a factorisation.

The deck now sets the KLU solver (`.option klu`), and the same short run takes 2 s. The full run
at ss takes about 3 minutes, as at the other corners.

The figures in this note come from schematic simulations, in the testbench runs it names.
