# Stress pulse ratio at the fast corners

The replica's own delay ratio (STRESS against normal, rising RWL to rising RBL_DONE) is 0.32 to
0.35 at every corner and code. The word-line pulse adds the fixed loop delay to both, so the pulse
ratio depends on that loop. With the 0.3 ns loop that the column testbench assumes, the pulse ratio
is 0.51 at ss and 0.55 at sf (code 7), but 0.62 at tt and 0.70 at ff, above the 0.6 target.

The cell current rises 3.2 times from ss to ff while gate delays rise about 2 times, so the loop
takes a larger share of the pulse at the fast corners. The ratio stays at or below 0.6 when the
loop (detector output to word-line fall) is at most 0.26 ns at tt and 0.15 ns at ff at code 7. More
RBL load relaxes this but lengthens the access at ss beyond its 0.8 ns replica budget.

The figures in this note come from schematic simulations, in the testbench runs it names.
