# sram16x16 datasheet

sram16x16 is a 16-word by 16-bit single-port 6T SRAM hard macro for the line buffers of an image
sensor's readout chip on IHP SG13G2. It runs at 50 MHz from one supply of 1.08 to 1.32 V between
-40 and 105 C. Its word-line high level (VWL) is set by a 3-bit code that you fuse at wafer sort,
so that a die with fast NMOS reads at a lower word line and a die with slow NMOS writes at a higher
one.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | A rising edge starts an access |
| CE | input | Access enable, sampled at the rising edge of CLK |
| WE | input | 1 writes and 0 reads, sampled at the rising edge |
| A[3:0] | input | Word address, sampled at the rising edge |
| D[15:0] | input | Write data, sampled at the rising edge |
| Q[15:0] | output | Read data, held until the next read |
| TRIM[2:0] | input | Fused word-line code. The level rises with the code, and code 7 is VDD |
| STRESS | input | Test mode for the trim search at sort. It shortens the write pulse and leaves each write driver only its weak foot |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply VDD | 1.08 | 1.32 | V |
| Junction temperature | -40 | 105 | C |
| Clock frequency | | 50 | MHz |
| CLK high time | 6.0 | | ns |
| Wait after power-up or a change of TRIM, CE low | 10 | | cycles (200 ns at 50 MHz) |
| Input edges | | 0.1 | ns, from a standard cell |
| Load on each Q | | one standard-cell input and 10 fF | |

## Operation

The inputs pass through latches that are transparent while CLK is low and close at its rising edge.
At the rising edge with CE high the macro starts a self-timed access. The addressed word line and the
replica word line rise to VWL.

In a read, a sense replica (eight cells on the replica word line) fires sense enable once the
bitlines have begun to split. Each sense amplifier cuts its latch off from the bitlines two gates
later and fires it two gates after that, when the latch nodes hold a split of at least 100 mV, and
Q changes. The
word line is ended by the same gate that fires sense enable, and it falls about 0.7 ns after sense
enable at ss. Q holds its value until the next read. A write leaves Q unchanged.

In a write, the write drivers pull one bitline of each column low while the word line is high. The
write replica ends the pulse once the weakest cell that the trim search accepts has had at least
1.6 times its flip time. Precharge returns once the word line is low. In a write at ss the word
line is below 0.07 V when precharge starts.

```
              ______________________                    ______
CLK     _____|                      |__________________|
        ___ ____________________________________________ ___________
CE, WE, ___X____________________________________________X___________
A, D       (stable before the rising edge, held by the latches while CLK is high)
                 _______
WL      ________|       |__________________________________________
                      __
SAE     _____________|  |__________________________________________  (read)
        _______________ ___________________________________________
Q       _______________X___________________________________________  (read)
             |<------->|
              t_access
```

CLK must stay high for at least 6 ns, because the input latches open again when CLK falls. The
slowest write, at ss and code 0, ends its word line 4.6 ns after the rising edge, and the sense
replica is restored 4.9 ns after it. A read latched any earlier would fire sense enable at the end
of the write. With CE low the macro is idle, and you can keep CLK running or hold it low.

The edge times in this section come from copies of the checkerboard testbench's deck, cut to four
writes and four reads at code 4 and to one write and one read at code 0, run by hand with ngspice
at ss on commit 2d32638 (not kept; its work is in commit b6baf16) (schematic with the extracted word-line bank).

## Timing

CE, WE, A and D pass through latches that close at the rising edge of CLK, so each input must be
stable from its setup time before that edge until its hold time after it. The times are taken at
the macro's pins, from CLK crossing half of VDD to the input crossing half of VDD, and each is the
worse of a rising and a falling input. A negative setup time means that the input may still
change after the edge, as long as it has settled that long after it.

| Corner | CE setup | CE hold | WE setup | WE hold | A setup | A hold | D setup | D hold |
|---|---|---|---|---|---|---|---|---|
| tt | -29 | 138 | -33 | 146 | -33 | 141 | -33 | 141 |
| ss | -36 | 212 | -52 | 235 | -52 | 233 | -52 | 233 |
| ff | -21 | 96 | -27 | 107 | -27 | 108 | -27 | 108 |
| sf | -38 | 152 | -48 | 179 | -48 | 177 | -48 | 177 |
| fs | -25 | 118 | -30 | 131 | -30 | 129 | -30 | 129 |

All times are in ps. The hold times are long because the latches close two and three inverter
delays after the CLK pin, and the hold of an input is taken with that input arriving at its setup
time, because a latch that took its data late needs it for longer. You must keep every input
steady for the whole window. A WE that rises within its hold time after the edge of a read can turn
the read into a write. Inputs that change at the same instant shift each other's setup by a few ps,
because their latches share the clock, so a controller that changes many inputs at once should
keep some margin beyond the table.

An input is sampled correctly when the macro does what its level asks:

| Input | Sampled correctly |
|---|---|
| CE | The access starts at its normal time when CE is high, and nothing fires when it is low |
| WE | In a write, the write enable fires for the whole pulse and sense enable stays low. In a read, sense enable fires and the write enable stays low |
| A, D | The latch output keeps its level from the rise of the word-line enable until CLK falls |

An output that fires must pass 90 % of VDD, at most 10 % later than in an access with settled
inputs, and the write enable must last at least 90 % of its settled width. An output that must stay
off must stay below 10 % of VDD.

The inputs testbench (`benches/inputs.py`) finds the times on the access control with the replica
stand-ins and loads of the control's block testbench, the gate loads of the row decoder and the
column write drivers on the latch outputs, and a kit buffer (sg13g2_buf_1) driving CLK and every
input. `make inputs` measures them: it bisects each edge's offset in seven steps of at most 3.6 ps and takes the
worse edge, adds 5 ps and rounds up to 1 ps. The 5 ps cover the pins' crossings, which are
interpolated between time points up to about 45 ps apart and wander by about 2 ps, and the few ps
by which edges of neighbouring inputs at the same instant move a setup.

The table above is `benches/input_timing.toml`, and CI checks it at every corner (bench `inputs`).
A first run places each input's stated window at its source and reads back the delay of its buffer
against CLK's, so that the second run puts the windows at the pins within 5 ps of their targets (runs
at tt and sf, commit 8e2f553 (not kept; its work is in commit b6baf16)). Each input is held for exactly its stated window, as a pulse and as a notch, and must be
sampled correctly (row inputs_wrong_at_stated). CE and WE are checked with the other inputs steady,
and A and D in a read with two address and two data inputs changing together. With the setup alone,
or the hold alone, 30 % shorter the input must be sampled wrongly, so that the figures are not
loose (row inputs_right_when_shorter). A figure is shortened by 30 % of its size and by at least
10 ps, which covers the bisection step, the 5 ps and the rounding. A negative figure therefore
becomes more negative (-40 ps becomes -52 ps). Where the measured figures tell which edge of CE or
WE is the worse one, only that edge is shortened, and in CI both edges are shortened.

The figures come from the bisection of `make inputs` at commit 13321b9 (not kept; its work is in commit b6baf16), on the schematic. Each
corner's bisection took about two CPU-minutes, and the check in CI about half a minute. A first
bisection at commit 7932c1f (not kept; its work is in commit b6baf16), before the control's word-line enable and precharge stages changed,
gave the same figures at tt, ff and fs, a CE hold 3 ps longer at ss, and at sf holds 3 to 7 ps
shorter, by which the hold of WE and of A and D came to lie up to 1.5 ps beyond the table of that
time. The CI run of commit 976cd8c (not kept; its work is in commit b6baf16) still read 0 on both rows with that older table, and the
fresh-clone CI run of commit f897b00 read 0 on both rows at every corner with this one.

The trim-search controller's flow constrains its outputs to the macro (mem_ce, mem_we, mem_a and
mem_d) by this table. Their maximum output delay is the largest setup time of any input and corner
(-0.021 ns), and their minimum output delay is minus the largest hold time (-0.235 ns), so the
flow's hold check sees the macro's hold. With these delays the flow (`bash flow/run.sh` in the CI
run of commit f897b00) routed the controller with no violation and a worst slack of 0.3046 ns at the
slow corner and 0.1135 ns at the fast corner, with the 5 % derate.

## Trim

### What it does

VWL comes from an rsil resistor string across VDD. The code selects one of its taps through a PMOS
switch, and a MIM capacitor of four 32 by 32 um plates (6.1 pF drawn) holds the tap, which supplies every word-line driver, the replica's
included. The levels are ratiometric to VDD, from 0.77 VDD at code 0 to VDD at code 7. The smallest step
between codes is 40.0 mV at tt, 36.0 mV at ss and 43.9 mV at ff (row bank_min_step of the wl_bank
configuration, extracted, `signoff run signoff/wl_bank.toml` at commit d24b513). A lower level makes reads more stable, and a higher
one makes writes easier.

![VWL against the code](vwl_levels.png)

The plots of this datasheet are drawn by `make plots` (scripts/plots.py) from the logs of the model
testbench in the CI run of commit f897b00 (schematic with the extracted bank; the access plot
shows the model beside the transistors). The layout picture is drawn from the GDS by `make plot`.

### How the code is found

The code is searched at wafer sort, at 1.08 V and 25 C, with STRESS high. In STRESS eight more
cells join the write replica, so the write pulse shrinks to at most 0.6 of its normal width. The
write drivers then also pull the bitline low through their weak feet only, which leave it some
tens of mV above ground against the cell. A cell writes in STRESS only with 39 to 62 mV more trip
point than in a normal write, at every code and process at 1.08 V and 25 C, and that is more than
its trip point loses from 25 C to -40 C (31 to 37 mV). A die whose weakest cell writes in STRESS at
sort therefore also writes in normal mode at -40 C (cliffs testbench of `benches/full_search.toml`
at commit 5ffe9b8, schematic with the extracted bank). The procedure, which
`rtl/trim_search.sv` implements against the macro's pins, is:

1. Set STRESS high with CE low.
2. For each code from 0 to 7, set TRIM with CE low, wait 10 cycles, and run March C-
   {any w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; any r0} over the 16 words, with 0 as
   16'h0000 and 1 as 16'hFFFF. The code passes when every read returns its expected data.
3. Take the longest run of passing codes (the lowest one on a tie). Its middle code is the result.
   A run of even length is broken away from its failing side: up when it ends at code 7, down when
   it starts at code 0, and down otherwise.
4. If no code passes, the die fails sort.
5. Set STRESS low and fuse the code onto TRIM.

The controller's outputs are the code, the window (lo and hi) and found. It needs 1,377 cycles
(about 28 us at 50 MHz) for the eight codes, as its testbench in Icarus counts them.

The row stress_screen_cold holds this at sort on every process: the trip point at 25 C of the weakest
cell that still passes a STRESS write at the fused code, less its loss to -40 C, over the smallest
trip point that a normal write flips within its pulse at -40 C (CI run of commit e397abe, schematic
with the extracted bank; -27.9 to -33.1 mV with the old driver at commit 1fe1402).

| Process | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Screen margin, at least 0 mV | 12.9 mV | 10.9 mV | 23.1 mV | 25.7 mV | 11.1 mV |

### What sort does not screen

Sort does not screen reads at 105 C. From 25 C to 105 C at 1.32 V the read margin of the weakest
cell (SNM less three sigma) at the code that sort fuses falls by 33 to 41 mV, and at 105 C it is
still 143.6 mV or more on every process. The row sort_read_snm holds this margin at 40 mV or more
at ff and fs, 1.32 V and 105 C, at the fused code, so the read at 105 C is covered by design and
not by the tester.

| Process | Fused code | Read margin at 25 C | At 105 C | Fall |
|---|---|---|---|---|
| tt | 4 | 215.8 mV | 178.0 mV | 37.8 mV |
| ss | 4 | 244.6 mV | 211.1 mV | 33.4 mV |
| ff | 4 | 184.3 mV | 143.6 mV | 40.6 mV |
| sf | 5 | 223.6 mV | 189.0 mV | 34.6 mV |
| fs | 4 | 186.8 mV | 146.6 mV | 40.1 mV |

The margins are the trim search's, with the sigmas taken from its sensitivities (`signoff sim
benches/full_search.toml cheap_search --corner tt,ss,ff,sf,fs --at vdd=1.32 --at temp=25,105` at
commit 6615efa, schematic with the extracted bank).

### Fusing the code

TRIM is a plain input. Drive it from fuses, or from any register that holds its value from
power-up, and change it only with CE low. After a change, wait 10 cycles with CE low before the next
access. STRESS must be low in the field.

## Real-number model

`model/sram16x16.sv` is a real-number SystemVerilog model of the macro with the same pins, for chip
simulations. It reads its parameters from a text file given by the plusarg `+params=FILE`. The
`model` testbench writes that file at every corner from block simulations.

| Behaviour | Model |
|---|---|
| VWL | Settles to the code's loaded level with the time constant of the string and the capacitor |
| Cells | 256 cells, each with its own read and write offset in sigmas, drawn unscaled from the die's number (plusarg `+die=N`, else the parameter `SEED`). With `+pinned` the weakest reader and writer sit at exactly three sigma |
| Sense amplifiers | 16, each with its own offset, drawn from the offset sigma. With `+pinned` the largest sits at six sigmas |
| Read failure | SNM less the cell's read offset times its sigma below zero (the cell flips), or an amplifier offset that opposes the stored bit by more than the latch split (the bit reads wrong) |
| Write failure | A flip time longer than the write pulse. The flip time is a + c / (trip point less cliff), fitted through the nominal and the weakest cell's flips, and never ends at or below the cliff. A STRESS write has a higher cliff and a shorter pulse |
| Access time | The sum of the timing stages: CLK to word-line enable, word line, sense, and sense enable to Q |

Illegal use gives X on Q and a message that begins with "sram16x16 model error:". It covers an
access before VWL has settled, a change of TRIM or STRESS while CE is high, an unknown value on any
input at a rising CLK, and VDD or VSS not at 1 and 0.

## What the trim buys

The table gives, for each corner, the margin of the weakest cell (three sigma out) that limits
that corner: the write trip point less three sigma at ss and sf, the SNM less three sigma at ff
and fs, and the smaller of the two at tt. It is taken at each fixed code, at the code that the
search returns at the corner, and at the code that sort (1.08 V, 25 C) returns for the corner's
process and fuses. The margins are the search's, from the block testbenches with the kit's mismatch
switched off and the sigmas taken from the sensitivities (schematic, extracted word-line bank,
`scripts/margin_table.py` on the full search of `make search-full` at commit 5c2f793 at each
corner, and the sort codes from the full search at 1.08 V and 25 C in the same run).

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 | Searched code | Sort code |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 112 | 154 | 196 | 227 | 209 | 191 | 174 | 156 | 4: 209 mV | 4: 209 mV |
| ss | 2 | 41 | 80 | 119 | 158 | 198 | 238 | 279 | 5: 198 mV | 4: 158 mV |
| ff | 219 | 200 | 182 | 163 | 144 | 125 | 106 | 86 | 4: 144 mV | 4: 144 mV |
| sf | -10 | 28 | 66 | 105 | 143 | 182 | 222 | 261 | 5: 182 mV | 5: 182 mV |
| fs | 222 | 204 | 185 | 166 | 147 | 128 | 108 | 89 | 4: 147 mV | 4: 147 mV |
| Worst corner | -10 | 28 | 66 | 105 | 143 | 125 | 106 | 86 | 144 mV | 144 mV |

A word line at VDD (code 7), which is what a macro without the trim would use, leaves 86 mV at ff.
Sort returns code 5 on sf and code 4 on the other processes, and the fused code leaves 144 mV at the
worst corner (ff), so it adds 58 mV over a full-VDD word line. The corner's own search returns code
5 at ss and sf and code 4 elsewhere. The margins are static and do not depend on the write driver,
but the codes do: they come from the cheap decision of `make search-full` at commit 1fe1402, with
the STRESS write's weak feet (schematic, extracted bank). A word line fixed at code 4 would give
143 mV at these five corners. The trim earns its place where the process moves beyond them, and
across the dies of one process, because the search then moves the code with the die.

### Yield over dies

`make die-yield` runs the trim search of the controller (`rtl/trim_search.sv`) on the real-number
model for 1,000 dies of each process at sort (1.08 V, 25 C), fuses each die's code, and runs March
C- on the same die at its process's own corner (tt at 1.2 V and 25 C, ss and sf at 1.08 V and
-40 C, ff and fs at 1.32 V and 105 C), with the fused code and with each fixed code. Each die draws
its own read and write offset for each of its 256 cells and its own offset for each of its 16 sense
amplifiers, unscaled, and the model's parameter files come from the block testbenches at each
condition, with the write cliffs bisected at every code.

| Process | Fused code | Passing code 0 at sort | Passing code 1 at sort | No passing code | Fail at the fused code | Fail at code 0 | Fail at code 1 | Fail at codes 2 to 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 4 on every die | 3.3 % | 100 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| ss | 4 on 972 dies, 5 on 28 | 0 % | 97.2 % | 0 % | 0 % | 100 % | 1.1 % | 0 % |
| ff | 4 on every die | 94.9 % | 100 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| sf | 5 on every die | 0 % | 0 % | 0 % | 0 % | 100 % | 48.1 % | 0 % |
| fs | 4 on every die | 100 % | 100 % | 0 % | 0 % | 0 % | 0 % | 0 % |

Code 2 passes at sort on 98.7 % of sf dies and every code from 2 up on every die of every process.
No die fails with its fused code, while a word line fixed at code 0 fails every ss and sf die and
one fixed at code 1 fails 48.1 % of sf dies and 1.1 % of ss dies at -40 C. The STRESS screen is
what keeps those codes out: 28 ss dies whose weakest cell fails code 1 in STRESS move up to code 5.
These shares come from the model (`make die-yield`, 1,000 dies a process, parameter files of the
schematic with the extracted bank; those at sort written at commit fc41fcb and those at the corners
at commit 6615efa, which differ only in how the model's offset run brackets each amplifier). The
parameter file of each condition took 107 to 131 CPU-seconds, and the 1,000 dies of a
process 84 to 89 CPU-seconds of Icarus.

![Margins against the code](cell_margins.png)

## Results

Every figure comes from the fresh-clone CI run of commit f897b00 (`signoff run
signoff/sram16x16.toml`), whose circuits are those of commit e397abe, on the transistor schematic
with the word-line bank as extracted from its layout, unless the source says model or flow. The
worst corner is named, and the other corners are in brackets where the row has several. Each row is
taken at the code that the corner's own search returns, 5 at ss and sf and 4 at tt, ff and fs. The
checkerboard runs the code that sort fuses, 5 on sf and 4 on the other processes.

| Row of the specification | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Checkerboard written and read back at 50 MHz | 512 bits | 512 bits | every corner | extracted bank |
| Read access time, CLK to Q | at most 4.0 ns | 2.10 ns (sf 1.67 ns) | ss | extracted bank |
| Read access time, stretch | at most 3.0 ns | 2.10 ns | ss | extracted bank |
| Read SNM, mean less 3 sigma of 30 samples | at least 40 mV | 155.6 mV (fs 159.4 mV) | ff | schematic |
| Write margin, mean less 3 sigma of 30 samples | at least 40 mV | 176.6 mV (ss 192.7 mV) | sf | schematic |
| Word-line level span over the codes | at least 150 mV | 280.0 mV | tt | extracted bank |
| Smallest step between codes (monotonic) | at least 1 mV | 40.0 mV | tt | extracted bank |
| Average supply current, alternating read and write at 50 MHz | at most 400 uA | 233.7 uA | tt | extracted bank |
| Array standby leakage per bit, stretch | at most 1.5 nA | 3.69 nA, missed | ff | schematic |
| Codes in the trim search's window | at least 1 | 5 (ss 6; tt, ff and fs 8) | sf | model |
| Model against transistors on read access time | at most 15 % | 2.84 % (tt 0.44, ff 0.80, sf 2.55, fs 0.73 %) | ss | model and extracted bank |
| Controller testbench failures | 0 | 0 | none | controller and model in Icarus |
| Unknown controller outputs after reset | 0 | 0 | none | controller in Icarus |
| Router and DRC violations of the controller | 0 | 0 | none | OpenROAD flow |
| Worst slack at the slow and the fast corner, 5 % derate | at least 0 ns | 0.3046 and 0.1135 ns | none | OpenROAD flow |

The access time runs from CLK at half of VDD to the slower of a rising and a falling Q15 at half of
VDD, Q15 being the bit farthest from the decoder and the control, with CLK and every input driven
by a kit buffer (sg13g2_buf_1) and each Q loaded by sg13g2_inv_1 and 10 fF. The falling Q is the
slower: 2.10 ns against 1.96 ns at ss, and 1.67 ns against 1.56 ns at sf.

The leakage row is a stretch goal and is missed. The leakage comes from the sg13_lv devices of the
cell at 105 C, and a longer NMOS leaked more, not less (see doc/notes).

The model's access time follows the transistors within 2.9 % at every corner (model testbench of
the same run, transistors on an array reduced to the timed column and the two words read).

![Access time against the corner](access_time.png)

In the same run the model's read sigma was 1.46 to 1.55 times that of 30 transistor samples and its
write sigma 1.02 to 1.12 times, so its margins are pessimistic. The transistor macro was also run in
STRESS at the edge of the window, with a word of cells displaced three sigma towards a failed
write, at commits before the STRESS write's weak feet, and has not been run since. At ss it failed
at code 0 and passed at code 1, and at fs it passed at codes 0 and 7 (doc/window_edge.md, commit
68361bd). At sf it read 16 of 32 bits right at code 1 and all 32 at code 2 (`signoff sim
benches/edge.toml edge --corner sf` at commit bec0284 (not kept; its work is in commit b6baf16)).
The model now fails codes 0 and 1 at ss and codes 0 to 2 at sf.

## Layout

The word-line bank (the level generator and its 17 drivers) is drawn and measures 71.2 by 67.2 um.
The MIM capacitor lies over the drivers and the string. The rest of the macro is a schematic, so no
area is given for the whole macro.

![Word-line bank layout](wl_bank_layout.png)
