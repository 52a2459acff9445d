# Model dies beyond three sigma

The real-number model scaled the largest of its 256 cell draws to exactly z = 3, so every seed
gave the closed form's pass flags, and the controller never met a die whose weakest cell lies
further out. Its flip time was linear in z, so a cell below the trip point at which the
transistors stop flipping (about 26 mV at sf, sort, code 0) still wrote in about 0.7 ns, and one
sense flag for each code stood for all 16 amplifiers of every die (sram16x16 design review,
findings R11 and B2).

## Fix

Each die now draws its own offsets from a seed of its own: 256 read offsets (SNM), 256 write
offsets (trip point) and 16 amplifier offsets, one for each column. The read and write offsets are
drawn independently. The SNM and the trip point move with different combinations of the cell's
devices, and the closed form already takes its weakest reader and its weakest writer as separate
cells, each three sigma out along its own gradient. The rows of the search hold no correlation
between the two, and for a die that fails when either margin fails, independent draws fail at
least as many dies as correlated ones. Icarus's normal draws follow a linear congruence, so the
die number is mixed before it becomes the seed. Neighbouring dies then do not draw alike
(tests/test_dies.py checks this over 200 dies).

With `+pinned` the model scales the largest read and write offsets to exactly three sigma and the
largest amplifier offset to six, the closed form's cells. The model testbench's search (model_pass,
window_codes, lo, hi, code) runs pinned, so its flags stay comparable with the closed form's, and
its 100 dies run unpinned.

A write flips in a + c / (trip − cliff), with the trip point at the run's condition and a and c
fitted through the nominal cell (flip_ns) and the cell three sigma out (flip_weak_ns). At or below
the cliff the cell never flips. A STRESS write takes the same fit with its own cliff
(stress_cliff_mv) against the STRESS pulse. Where the three-sigma cell lies at or below the cliff,
only the nominal point is left and the curve is taken with a = 0. Where even the nominal cell lies
at or below it, no cell writes at that code. A read returns the wrong value in a column whose
amplifier offset opposes the stored value by more than the split, so a column fails in one
polarity only.

## Die yield

`make die-yield` characterises every process at sort (1.08 V, 25 C) and at its own corner, and
runs 1,000 dies a process: the controller's STRESS search at sort, then March C- at the corner at
the fused code and at every fixed code. A die keeps its offsets in sigmas at both conditions, and
each condition's own sigmas scale them.

The cliffs are not measured yet, so the table below is provisional. The ten characterisations ran
as `make die-yield` runs them (`signoff sim benches/die_yield.toml die_params`, -j 2, commit
0ba2bd8, schematic with the extracted bank). A local script outside the repository then typed in a
cliff and a STRESS cliff of 26 mV at every code and condition, the figure of finding B1 at sf, sort,
code 0, and `scripts/die_yield.py` (commit 907a5d5) ran the dies on the model. Shares are of all
1,000 dies.

| Process | Fused codes | Pass at sort, code 0 | Pass at sort, code 1 | No passing code | Fail at fused code | Fail at code 0 | Fail at code 1 | Fail at codes 2 to 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 4 (all) | 100 % | 100 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| ss | 4 (all) | 92.9 % | 100 % | 0 % | 0 % | 100 % | 1.7 % | 0 % |
| ff | 4 (all) | 100 % | 100 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| sf | 4 (all) | 3.0 % | 100 % | 0 % | 0 % | 100 % | 67.1 % | 0 % |
| fs | 4 (all) | 100 % | 100 % | 0 % | 0 % | 0 % | 0 % | 0 % |

The window at sort spans codes 1 to 7 on every die, so every die fuses code 4, which holds at
every corner. Code 0 fails on every die at −40 C, and code 1 on 67 % of sf dies, while 100 % of
them pass code 1 in STRESS at sort: the screen does not see the cold shift (finding R10). With a
STRESS cliff of 57 mV instead (26 mV and the 31 mV cold shift of finding R10, same run otherwise),
code 1 fails at sort on 17.6 % of sf dies and 1.2 % of ss dies, which then fuse code 5. No die
fails at its fused code in either run.

Each condition's characterisation took 67 to 78 CPU-seconds, and each process's 1,000 dies 86 to
93 CPU-seconds of Icarus. The model testbench's 100 dies at a corner take 4.5 to 5.0 CPU-seconds
(search only, provisional parameter files of the five corners, commit 0ba2bd8).
