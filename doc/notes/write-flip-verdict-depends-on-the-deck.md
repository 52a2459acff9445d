# Write flip verdict that depends on the deck

The cheap trim decision was cut to simulate the weakest cell's write flip only at the codes whose
write margin (trip point less three sigma) lies below 40 mV, one cell for each such code. At sf
that is code 1, 28.3 mV above its trip point. Alone in the flip deck, its weakest cell flipped in
0.83 ns, well within the STRESS pulse, so code 1 passed and the replica testbench took window 1 to
7 and code 4 (`signoff sim signoff/sram16x16.toml replica --corner sf`, schematic with the extracted
bank, on the cut decision). In the full search the same cell, in a deck that also holds the
weakest cells of the other seven codes, does not flip within 10 ns, and the window is 2 to 7 with
code 5 (`make search-full` at commit 5c2f793).

Cause: at 28 mV the cell sits next to its metastable point (doc/notes on the write flip near the
metastable point), and whether the solver carries it across depends on the time steps, which
depend on everything else in the deck. The kit buffers on each cell's own precharge and write
enable keep the edges alike, but not the step sequence.

Fix: the decision now runs the flip of the weakest cell at every code, in the same deck as the
full search's weakest cells, whenever any code needs it, and skips the run only where no code
does. The replica testbench, which needs the flip at the lowest code of the window, runs the same
deck where the decision did not. The replica testbench at sf then gave window 2 to 7 and code 5
again, with a flip of 0.199 ns at code 2 (the same command on the changed decision).
