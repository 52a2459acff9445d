# Search CPU time with the timing criteria

The trim search runs in about 150 testbench runs of CI, every mismatch sample of snm and wm among
them. Adding the write-flip and split criteria added three block testbenches to it (one-cell write
flips, the write loop of the control, decoder, bank and replica, and a read of one column), and
one search at ss rose from about 10 to 23 CPU-seconds (`signoff sim signoff/sram16x16.toml snm
--corner ss --samples 0`, schematic). At that cost the searches alone would take about an hour of
CI.

The search now simulates only what its criteria use: the weakest cell's write flip (the nominal
cell's only for the model), the STRESS write of the loop (the normal one only for the model), and
the levels run with a longer time step between the fired codes. The search's decks take about 14 s
of CPU at ff on a quiet machine, and a whole snm run at ss, search included, took 21 s on a loaded one. The model testbench still runs the full set, once a corner.
