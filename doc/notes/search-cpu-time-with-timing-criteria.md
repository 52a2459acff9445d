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

The one-cell write flips then still stopped on their time step at sf (code 1) at the kit's
tolerance, and were run a second time at the looser one. A shunt on every node did not cure it:
with 1 Tohm the run still stopped at sf, and with 100 Gohm it stopped at ss as well. The cause and
the fix are in the note on the write flip near the metastable point.

Before and after, the search returned the same code and window at all five corners, and no margin
moved by more than 0.2 mV.

## Cheap decision

Every mismatch sample of snm and wm, and every whole-macro testbench, repeated the whole search
although its result cannot change between samples. The search's figures showed where its timing
criteria can bind. A weakest cell whose write margin was 28 mV never flipped (sf, code 1), one
with 36 mV flipped in 0.24 of its STRESS pulse (ss at sort, code 0), and from 60 mV up no flip
took more than 0.16 of the pulse and no split fell below 136 mV. The testbenches that need only
the code now take it from `search.decided`, which runs the write loop and the read split only when
a passing code's write margin lies below 60 mV and its weakest cell flips. The flips themselves
cost under a second for all codes, so the decision keeps them at every code, with the same deck
and figures as the full search.

| Run (`--samples 0`) | main, a37c5b8 | search branch |
|---|---|---|
| wm at sf | 16.6, 20.5, 22.0 s | 8.9, 12.2, 9.1 s |
| snm at ff | 16.2, 18.9, 13.5 s | 9.2, 12.6, 8.5 s |

The table gives the user CPU seconds of whole `signoff sim signoff/sram16x16.toml BENCH --corner X
--samples 0` runs (schematic with the extracted bank), run three times in turn on main and on
the search branch (commit 00dddf4 (not kept; its work is in commit b6baf16) first, then commit 59023ce, which differs only in a printed message and was not kept either). About 2 s of each is signoff's netlisting and the bank's extraction. Other
simulations shared the machine, so identical runs differed by up to two fifths.

At main the wm run at sf spent its search's CPU time on the levels (2.7 s), the read and write
sweeps (1.1 and 1.3 s), the flips (1.7 s to the stop and 1.1 s again at reltol 1e-3), the write
loop (7.6 s) and the read split (2.2 s), with 0.6 s for the wm deck itself (the second run above,
with a print of each deck's CPU time added). On the search branch it runs the levels, the two
sweeps, the flips (0.9 s) and the wm deck. The write loop and the split
still run at ss, where code 1 passes with 41 mV, and at ss and sf at the sort condition. snm runs
at ff and fs and wm runs at sf, 90 of the 120 mismatch samples, now skip them.

Later the bound came down to 40 mV, and the flip deck runs only where a code lies below it (at ss,
sf and at sort on ss and sf), at every code when it runs (note on the write flip verdict that
depends on the deck). The full search at the five corners and at sort on every process found every
flipping cell within 0.34 of its STRESS pulse from 36 mV up and no split below 105 mV (`make
search-full` at commit 5c2f793). The mismatch samples at ss no longer run the loop and the split,
and those at ff, fs and tt no flip deck: a decision now takes 5 to 6 CPU-seconds, and 12 s at ss at
sort, where code 0 passes with 36 mV and is still timed.
