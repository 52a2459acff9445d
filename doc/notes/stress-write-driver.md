# A STRESS write harder than the cold corner

At sort (1.08 V, 25 C) the STRESS screen shortened the write pulse and nothing else, and it
screened nothing. A write through col_io flips only above a trip point of about 30 mV, because the
bitline never reaches ground: it stops where the write stack's current meets the cell's current
through its access device. Close to that floor the flip slows, and the held side's bitline, which
floats at VDD and is discharged by the cell within about a nanosecond, ends the race. A cell whose
trip point lies a few mV too low never flips, a few mV higher it flips in well under a nanosecond.
Halving the pulse therefore moved the screen by under 4 mV of trip point, while the weakest cell
loses 31 to 37 mV of trip point from 25 C to -40 C at the same code and supply.

A STRESS write must then be statically harder by at least that cold shift. Two ways were
simulated, both as one-cell writes of the search's weakest cell (z = 3) with a source in series
with its written bitline, which moves the cell's trip point by exactly its value and leaves its
currents alone (the flip runs of the trim search with their time step capped at 0.02 ns, this
branch, schematic, tt at 1.08 V and 25 C). The weak feet were judged by a bisection of the
source to 1 mV (trim.screen.with_cliffs), the lower word line by ladders of cells 2 to 5 mV apart.

| Choice | Smallest trip point that flips, code 0 / 4 / 7 | Over a normal write |
|---|---|---|
| Normal write | 27.5 / 30.5 / 38.5 mV | |
| Weak foot 0.40/0.26 um in STRESS | 68.5 / 71.5 / 86.5 mV | 41 / 41 / 48 mV |
| Weak foot 0.40/0.30 um in STRESS (built) | 73.5 / 77.5 / 93.5 mV | 46 / 47 / 55 mV |
| Word line 30 mV lower in STRESS | 57.5 / 62.5 / 67.5 mV | about 30 mV at each code |
| Word line 36 mV lower in STRESS | 62.5 / 67.5 / 72.5 mV | about 34 mV at each code |

A lower word-line level moves the screen by about 0.95 mV per mV, the same at every code, so it
imitates the cold cell best. It needs a second level for writes in STRESS, below the tap of each
code and so below the lowest tap at code 0, and the level generator, its switches and its decoder
are in the drawn word-line bank. The replica word line is fed from the same level, so the STRESS
pulse would stretch, and VWL needs 40 ns to settle after a change of tap, so the level could not
follow the accesses of a March C-.

The weak foot costs eight minimum devices a column and changes no timing path, because its
enables come from the latched data and from STRESS, which both hold still through an access. Its
shift grows with the code, which screens the upper codes harder than they need, and it depends
steeply on the foot's strength. At sf and sort, code 0, 0.13 um feet of 0.45, 0.40, 0.35, 0.30 and
0.20 um width gave about 58, 61, 71, 85 and 103 mV (ladders at ngspice's default time step). The
0.40/0.26 um foot left a STRESS write only 35 mV harder than a normal one at fs and sort, codes 0
to 2, against a cold shift of 36.4 mV there, so the built foot is 0.30 um long. A long foot has
more area than a short one of the same strength (0.40/0.26 um matched 0.32/0.13 um at tt), so its
own mismatch is smaller.

## What was built

col_io takes STRESS. Each write stack has a weak foot of 0.40/0.30 um, gated by the data as
before, and a strong foot of 1.0/0.13 um, whose gate is a NOR of the data and STRESS. In a normal
write both feet conduct. In STRESS only the weak one does, so the bitline stays some tens of mV
above ground against the cell.

The screen's own row (stress_screen_cold) asks that the weakest cell that passes a STRESS write at
25 C, less its loss of trip point down to -40 C, still flips in a normal write at -40 C within the
normal pulse, at the code that sort fuses. The screen testbench gives, at 1.08 V (`signoff sim
signoff/sram16x16.toml screen --at vdd=1.08 --at temp=25`, commit 1fe1402, schematic with the
extracted bank):

| Process | Sort code | Passes STRESS at 25 C from | Cold shift | Normal write at -40 C from | Margin |
|---|---|---|---|---|---|
| tt | 4 | 77.5 mV | 36.1 mV | 28.5 mV | 12.9 mV |
| ss | 4 | 66.5 mV | 33.1 mV | 22.5 mV | 10.9 mV |
| ff | 4 | 89.5 mV | 31.9 mV | 34.5 mV | 23.1 mV |
| sf | 5 | 85.5 mV | 31.3 mV | 28.5 mV | 25.7 mV |
| fs | 4 | 76.5 mV | 35.9 mV | 29.5 mV | 11.1 mV |

At every code the cliffs testbench (`signoff sim benches/full_search.toml cliffs`, commit 5ffe9b8,
schematic with the extracted bank) bisects the smallest trip point that writes, at 1.08 V, in both
modes at 25 C and in a normal write at -40 C. A STRESS write then needs more trip point than a
normal one by more than the cold shift, at every code on every process:

| Process | STRESS over normal, codes 0 to 7 | Cold shift | Smallest excess over the cold shift |
|---|---|---|---|
| tt | 44 to 55 mV | 35.1 to 36.7 mV | 7.4 mV (code 1) |
| ss | 39 to 58 mV | 32.0 to 33.7 mV | 5.3 mV (code 1) |
| ff | 51 to 54 mV | 31.7 to 32.1 mV | 19.1 mV (code 5) |
| sf | 52 to 62 mV | 31.1 to 31.4 mV | 20.6 mV (code 3) |
| fs | 39 to 51 mV | 35.1 to 36.4 mV | 2.6 mV (code 0) |

With the old driver, which only shortened the pulse, the same testbench gave -27.9 to -33.1 mV on
every process, and with a 0.35/0.13 um foot it missed at tt (-0.1 mV) and fs (-2.9 mV) at
ngspice's default time step. Each trip point is bisected to 1 mV, so a margin is good to about
1 mV.

## How the floor was found

A DC sweep of the series source did not serve: the sweep's first point landed on the cell's
metastable point (q at 0.55 V) and every cell flipped together at one point of the sweep. A slow
ramp of the source with the held side's bitline tied to VDD gave the static floor, 3 to 13 mV
below the one-cell transient, because it leaves out the held side's falling bitline. The cliffs
are therefore found by a bisection of the series source in the one-cell transient, with every code
and both modes in one deck a step.
