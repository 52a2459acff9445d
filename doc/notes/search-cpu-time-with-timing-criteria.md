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

## Second cut

Three further changes took about a quarter off each search's Newton iterations (runs by hand of
`trim/search.py`'s search at the five corners on commit 0746602 with these changes, schematic with
the extracted bank):

- The levels run stops after the two fired slots (codes 0 and 7). The other codes take their DC
  level from their tap of the string while code 0 is selected: the string carries the same current
  at every code and an unselected tap carries no load. The levels moved by at most 0.2 mV, and the
  run needs 1,658 Newton iterations instead of 2,659 (tt).
- Three pulses instead of four at each fired code. The third pulse's loaded level lies within
  0.15 mV of the fourth's (ss, code 0) and within 0.05 mV at codes 4 to 7.
- The write loop's operating point goes to gmin stepping at once (`noopiter`): plain Newton
  iteration from the nodesets never found it, and the pulses came out the same to the last printed
  digit with about 100 fewer iterations (ss).

The one-cell write flips still stop on their time step at sf (code 1) at the kit's tolerance, and
are run a second time at the looser one. A shunt on every node did not cure it: with 1 Tohm the
run still stopped at sf, and with 100 Gohm it stopped at ss as well.

Before and after, the search returned the same code and window at all five corners, and no margin
moved by more than 0.2 mV.
