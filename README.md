# sram16x16

sram16x16 is a 16-word by 16-bit single-port 6T SRAM hard macro for the line buffers of an
image-sensor readout chip on IHP SG13G2. It runs at 50 MHz from one supply of 1.08 to 1.32 V
between -40 and 105 C, and it is built from sg13_lv transistors, rsil resistors and cap_cmim
capacitors, all hand-written SPICE.

Its word-line high level (VWL) is trimmed in production. A 3-bit code on the TRIM pins selects a
tap of an rsil string, and the tap, held by a 6 pF MIM capacitor, is the source supply of every
word-line driver, the replica's included. A lower level restores read stability at fast NMOS and
high temperature, and a higher one restores writability at slow NMOS and low temperature. The
tester searches for the code in a stress mode at sort (1.08 V, 25 C), fuses it, and the macro sees
it as a pin.

```
  TRIM[2:0]                                  VDD
     |                                        |
 +-------------+   VWL (cap_cmim to VSS)
 | wl_levelgen |---------+---------------------------------------+
 +-------------+         |                                       |
               +---------v--------+  WL[15:0]   +-----------------v-+
 A[3:0] ------>| row_decoder      |============>| sram_array 16x16  |
               | wl_driver x17    |             | one word per row  |
               | (wl_bank)        |---RWL--+    +---------+---------+
               +--------^---------+        |     BL, BLB x16|
 CLK, CE, WE   +--------+---------+  +-----v------------+   +-v--------------------+
 STRESS ------>| ctrl             |<-| replica          |   | col_io x16           |
 D[15:0] ----->| input latches,   |  | write: 2 cells,  |   | sense_amp x16        |--> Q[15:0]
               | access pulse     |  | 8 more in STRESS |   |                      |
               +------------------+  | sense: 8 cells   |   +----------------------+
                                     +------------------+
```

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
| STRESS | input | Test mode in which eight more replica cells shorten the write pulse |

## Operation

The inputs are held by latches that are transparent while CLK is low and close at its rising
edge, so the sampled values are kept while CLK is high. At the rising edge the access-pulse latch
is set. Its set input is released only once the latch has regenerated, so a late CE or extra load
on the latch cannot leave a runt pulse. Precharge is released, and the addressed word line and the
replica word line rise to VWL.

The replica word line also drives the sense replica, a copy of a data column in which eight cells
discharge the bitline at once. In a read its detector fires early, and two gates later sense
enable rises. Because the sense replica's cells are the array's cell on a word line at the trimmed
level, the timing follows the code and the corner. The sense
amplifiers are cut off from the bitlines and resolve, Q follows, and sense enable also ends the
word line. The split at sense enable is held between 100 and 400 mV at every corner and at every
code of the trim window, so a read no longer waits for the write pulse. The word line still falls
about 1 ns after sense enable, so one bitline of each column swings by most of VDD in a read.

In a write, the write drivers pull one bitline of each column low. The write replica, two cells on
a heavily loaded bitline, ends the pulse once the cells have had well over 1.6 times the time they
need to flip. In STRESS, eight more cells join the write replica and shorten the write pulse to
at most 0.6 of its normal width.

Precharge returns about ten gate delays after the pulse ends, once the word line is low. CLK must
stay high for at least 8 ns, because the latches open again when CLK falls and the longest write
pulse (ss, code 0) ends about 6 ns after the rising edge.

TRIM and STRESS may change only while CE is low. After power-up, or after a change of TRIM, you
must wait 10 cycles (200 ns) before the next access, so that VWL settles. You may keep CLK running
with CE low or hold it low meanwhile. Stored data is kept across such changes. The startup
testbench checks this from a supply ramp of 100 ns with no node preset: no word line rises before
the first access, the first access after the wait writes and reads correctly, and data written
before a TRIM change, a STRESS toggle and a run of CE-low cycles reads back unchanged.

The code is chosen by a search in closed form (`trim/search.py`). It characterises the bitcell at
the run's corner with the kit's mismatch switched off, so every mismatch sample of a corner gets
the same code. It runs the levels testbench for codes 0 and 7 only, fires the bank three times at
each for the loaded level, and interpolates the droop between them; the DC levels of the other
codes come from their taps of the string. It simulates
the cell's sensitivities to the kit's four mismatch terms at codes 0, 4 and 7 and interpolates the
sigmas between them. A code passes where the weakest of the 256 cells, three sigma out, still reads and
writes (read SNM and write trip point above zero), because the tester sees only wrong data. It
must also pass two timing conditions, which the tester sees in the same way:

- The weakest cell for a write must flip within the STRESS pulse. Its devices are moved three
  sigma along the gradient of the write trip point, and a one-cell write (word line ramped to the
  loaded level, bitline pulled by col_io) times its flip at every code. A cell whose trip point is
  below zero never flips. The STRESS pulse comes from a write loop of the control, the decoder, the
  bank and the replica at codes 0 and 7, measured as the replica testbench measures it.
- The bitline split at the rise of sense enable in a read must be at least six offset sigmas of the
  sense amplifier. The search takes the project's bound of 12 mV (the sa_offset row), so the limit
  is 72 mV. The split comes from a read of one column with the sense replica and the control's
  sense-enable gates at codes 0 and 7, whose word lines copy the edges measured in the write loop.

The testbenches that need the code take it from this closed form. The model testbench writes the
same characterisation into the model's parameter file and runs the controller (`rtl/trim_search.sv`)
against the model in Icarus, and it prints both sets of pass flags. They agreed at every corner in
its runs, so the closed form stands in for the controller inside the other testbenches, where an
Icarus run would need the model's timing stages as well. The controller's testbench checks it
against the same rule on typed-in windows.

The STRESS pulse and the split are interpolated between codes 0 and 7. The search returns the
middle of the longest run of passing codes. A run of even length is broken away from its failing
side. With no passing code the search and every testbench that asked for it fail. The
specification's 40 mV margins are then judged at the returned code. One search's decks took about 14 s of
CPU at ff on a quiet machine (`signoff sim signoff/sram16x16.toml snm --corner ff --samples 0` at
commit ba6054b, schematic with the extracted bank). Since then its levels run stops after the two
fired codes and needs about 40 % fewer Newton iterations (tt, run by hand at commit 049e48b); the
CPU seconds of single runs on this machine now vary by up to a fifth between identical runs.

## Results

The last fresh-clone `.ci/run` (commit 816edf9, 8 cores, empty HOME) passed, and both
configurations ended SIGNOFF PASS: sram16x16 with every row of the specification and of the
project met (the stretch leakage row missed, which gates nothing), and wl_bank with DRC, LVS, its
rows and its planted fault. The run took 1,475 s of wall time and 157.4 CPU-minutes (156.1 of user
and 1.2 of system time). The wall time is inside the 40 minutes of *sram16x16 architecture*
(Budgets, Simulation time), and no testbench run took more than 25 CPU-minutes, but the CPU time is
over the 150 CPU-minutes of that section. Not met. The checkerboard took about half of it.

The run of commit dbd6359, whose simulations were the same, took 1,587 s and 164.8 CPU-minutes,
and the run of commit 67fbd7e took 1,632 s and 167.6 CPU-minutes. Since 67fbd7e the trim search's
levels run stops after its two fired codes, the sort margins come from the checkerboard run, which
searches the sort code anyway, the control and offset testbenches take longer steps, and a run that
stops on its time step first tries the other node shunt. The unchanged checkerboard decks took 4 %
more CPU time in this run than in the one before (4,709 against 4,513 s over the five corners),
in the run of dbd6359, which is as much as the changes saved elsewhere; runs of identical decks on
this machine varied by up to a fifth. The settings tried and their outcomes are in the solver note in doc/notes.

| Checker run (commit 816edf9) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| CPU of the 64-cycle simulation | 884 s | 1,101 s | 830 s | 999 s | 846 s |
| CPU a cycle | 13.8 s | 17.2 s | 13.0 s | 15.6 s | 13.2 s |

Every figure below comes from that CI run (`signoff run signoff/sram16x16.toml`), on the
schematic with the word-line bank as extracted from its layout. signoff labels these rows "met on
the schematic", because the other blocks have no layout. Figures of the model are marked so. The
datasheet (doc/datasheet.md) gives the same rows for a user of the macro.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| checkerboard_tt | at least 512 bits | 512 bits | tt | transistors |
| checkerboard | at least 512 bits | 512 bits at every corner | all | transistors |
| access_time | at most 4.0 ns | 1.937 ns (sf 1.524 ns) | ss | transistors |
| read_snm, mean less 3 sigma of 30 samples | at least 40 mV | 155.6 mV (fs 159.4 mV) | ff | transistors |
| write_margin, mean less 3 sigma of 30 samples | at least 40 mV | 137.1 mV (ss 152.9 mV) | sf | transistors |
| trim_span | at least 150 mV | 280.0 mV | tt | transistors |
| trim_monotonic (smallest step) | at least 1 mV | 40.0 mV | tt | transistors |
| supply_current | at most 400 uA | 222.4 uA | tt | transistors |
| trim_search (codes in the window) | at least 1 | 7 codes at ss and sf, 8 at tt, ff and fs | ss | model |
| model_agreement | at most 15 % | 4.21 % (tt 0.56, ff 0.96, sf 2.87, fs 0.54 %) | ss | model against transistors |
| logic_bench | 0 failures | 0 | none | controller and model in Icarus |
| logic_reset | 0 unknown outputs | 0 | none | controller in Icarus |
| flow_violations | 0 | 0 | none | OpenROAD flow |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.305 ns and 0.114 ns (hold) | none | OpenROAD flow, 5 % derate |
| standby_leakage (stretch) | at most 1.5 nA | 3.69 nA, missed | ff | transistors |
| access_time_stretch (stretch) | at most 3.0 ns | 1.937 ns | ss | transistors |

The project adds rows of its own, from the same run.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| sa_offset, sigma of 30 samples | at most 12 mV | 7.95 mV | tt |
| replica_split | at least 100 mV | 117.7 mV (tt 149, ff 203, sf 128, fs 208 mV) | ss |
| replica_split_max | at most 400 mV | 338.6 mV (tt 249, ss 202, ff 315, sf 183 mV) | fs |
| replica_pulse_ratio | at most 0.6 | 0.463 (ss 0.451) | sf |
| replica_pulse_ratio_sort, at 1.08 V and 25 C | at most 0.6 | 0.519 (tt 0.503, ss 0.474, sf 0.481, fs 0.517) | ff |
| replica_flip_ratio | at least 1.6 | 26.2 (ss 28.9) | sf |
| ctrl_set_margin | at least 50 ps | 172 ps (tt 240, ss 386, sf 305, fs 214 ps) | ff |
| ctrl_single_pulse | 0 pulses | 0 at every corner | all |
| startup_word_lines | 0 word lines | 0 at tt, ss and ff | all |
| startup_reads | at least 48 bits | 48 at tt, ss and ff | all |
| sort_read_snm, from the search's sigma, in the checkerboard run | at least 40 mV | 143.6 mV (fs 146.6 mV) | ff |
| sort_write_margin, from the search's sigma, in the checkerboard run | at least 40 mV | 143.5 mV (ss 158.3 mV) | sf |
| model_pulse_ratio, on the model | at most 0.6 | 0.514 | tt |

The four planted faults were each caught by their row: the access-pulse latch set from its own
output (ctrl_single_pulse), the stress cells that never join (model_pulse_ratio, which read 0.982 in a
`signoff sim` run of the patched copy at commit 29c4e4e), the March element that runs up (logic_bench), and in the wl_bank configuration the missing
Via1 on a tap (LVS). At sort (1.08 V, 25 C) the search returned code 4 for every process.

### Bitcell margins after trim

The table gives, at each corner and code, the read margin (SNM less three sigma) and the write
margin (write trip point less three sigma) in mV, as the trim search computes them with the kit's
mismatch switched off and its sigmas taken from the sensitivities. The margin after trim is taken
at the code that the search returns (in bold). It is the read margin at ff and fs, the write margin
at ss and sf, and the smaller of the two at tt.

| Corner | Counts | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 | Window | Code | After trim |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | read and write | 281 / 112 | 263 / 154 | 245 / 196 | 227 / 238 | **209 / 280** | 191 / 323 | 174 / 366 | 156 / 409 | 0 to 7 | 4 | 209 mV |
| ss | write | 304 / 2 | 288 / 41 | 271 / 80 | 254 / 119 | **238 / 158** | 221 / 198 | 205 / 238 | 188 / 279 | 1 to 7 | 4 | 158 mV |
| ff | read | 219 / 234 | 200 / 279 | 182 / 324 | 163 / 370 | **144 / 417** | 125 / 464 | 106 / 512 | 86 / 562 | 0 to 7 | 4 | 144 mV |
| sf | write | 310 / -10 | 294 / 28 | 277 / 66 | 260 / 105 | **244 / 143** | 227 / 182 | 211 / 222 | 195 / 261 | 1 to 7 | 4 | 143 mV |
| fs | read | 222 / 247 | 204 / 292 | 185 / 338 | 166 / 384 | **147 / 431** | 128 / 478 | 108 / 525 | 89 / 574 | 0 to 7 | 4 | 147 mV |

Worst corner after trim: 143 mV at sf, code 4. Best fixed code: 4, worst corner 143 mV at sf.

Generated by `scripts/margin_table.py` from `signoff sim signoff/sram16x16.toml snm --corner X --samples 0` at commit f07bbbc, one run a corner (schematic).

The window counts the search's timing conditions too, which take code 0 out of it at ss. The
search returns code 4 at every corner, and the worst margin after trim is 143 mV (write at sf).
A word line fixed at code 4 would give the same 143 mV at these five corners, so with this cell the
trim buys no margin at the corners themselves. For the first cut (commit 2e1ecaa, the same command
and script) the worst margin after trim was 87 mV (write at sf, code 5), and the best fixed code was
7, with 149 mV (read at fs). The read margin falls by only about 19 mV a code while the write margin
rises by about 39 mV, so a window clipped by reads would leave little read margin at its middle
code, and the cell is sized so that reads pass at every code.

### Model and the trim search on it

The model testbench (`benches/model.py`, bench `model`) writes the parameter file of the
real-number model at each corner and runs the trim-search controller against it. It takes every
parameter from block testbenches through the run's header and netlist, never from the macro run
that the model is compared with:

- the search's characterisation: levels, margins and sigmas, flip times, STRESS pulses and splits,
  and the time constant of VWL from the recovery after the fired pulses at code 0,
- the timing stages and the normal write pulse, from a read and then a write at codes 0 and 7 of
  the whole control, the decoder, the bank, the replica and two columns that hold opposite data,
  so that Q rises in one and falls in the other,
- the sense amplifier's offset sigma, from 30 fixed-seed mismatch samples of the offset
  testbench's circuit, bisected in one ngspice run.

It writes `sram16x16.params` into the run's folder, runs the controller and the model in Icarus,
and prints window_codes, lo, hi and code. With no passing code it prints window_codes = 0 and
fails. It then times a read at that code on the transistors, with the access testbench's program
on an array reduced to the timed column and the two words that are read, and prints the model's
access time beside it. Last it prints the model's sigma of SNM and of the write trip point at the
code beside the sigma of 30 fixed-seed transistor samples, each set taken in one ngspice run with
the kit's mismatch on.

| Corner | Window | Code | Model access | Transistor access | Error | SNM sigma, model / samples | Trip-point sigma, model / samples | Offset sigma | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 to 7 | 4 | 1.184 ns | 1.177 ns | 0.56 % | 14.3 / 9.2 mV | 17.4 / 16.4 mV | 7.7 mV | 156 s |
| ss | 1 to 7 | 4 | 2.018 ns | 1.937 ns | 4.21 % | 13.8 / 9.5 mV | 17.9 / 15.7 mV | 8.0 mV | 163 s |
| ff | 0 to 7 | 4 | 0.832 ns | 0.840 ns | 0.96 % | 14.7 / 9.5 mV | 17.4 / 17.2 mV | 7.2 mV | 142 s |
| sf | 1 to 7 | 4 | 1.569 ns | 1.525 ns | 2.87 % | 14.1 / 9.5 mV | 17.5 / 16.1 mV | 7.9 mV | 157 s |
| fs | 0 to 7 | 4 | 1.011 ns | 1.017 ns | 0.54 % | 14.7 / 9.5 mV | 17.3 / 16.4 mV | 7.5 mV | 162 s |

The figures come from `signoff sim signoff/sram16x16.toml model --corner X` at commit 44c3ab5,
schematic, with the CPU time of each whole run. At sf the write flips stopped on their time step
near the weakest cell at code 1 and were run again at reltol = 1e-3, which gives flip times up to
15 % short. The search's SNM sigma is about 1.5 times that of the samples, because it adds
the shifts of both lobes while a sample takes the smaller lobe. At ss code 0 now fails because
the weakest cell, whose trip point lies 2 mV above zero, does not flip within 10 ns. At sf its
trip point lies below zero, so code 0 failed there already.

## Word-line bank layout

The word-line bank (wl_bank) is the one drawn block. `layout/wl_bank.py` draws it with
klayout.db and the kit's PCells (library SG13_dev), and `make layout` writes
build/gds/wl_bank.gds. The bank measures 71.2 by 67.2 um, and signoff reports 4,784.6 um2 for it.

![wl_bank layout](doc/wl_bank_layout.png)

| Part | Placement |
|---|---|
| 17 driver slices (wl_driver) | One column at the right edge on a 3.5 um pitch, rows 0 to 15 and the replica at the top. SEL enters on Metal2 at the left of each slice and WL leaves on Metal2 at the right |
| Supply straps of the drivers | vss and vdd on vertical Metal3 straps, VWL on a Metal3 strap under a 3 um Metal4 strap |
| rsil string | One row of 32 units of 0.5 by 23.6 um on a 1 um pitch, a dummy at each end (shorted to vss and to vdd), joined end to end |
| Taps 23 to 29 and the top of the string | Leave the string in order on Metal2 and fan out on Metal3 to the eight tap switches |
| Code decoder and tap switches | One row below the string: three trim inverters, eight NAND3 with the tap switch of their code above each, and six trim lines on Metal3 |
| cap_cmim | Four 32 by 32 um plates (6.1 pF) over the drivers, the string and the decoder, and beyond them. The bottom plates (Metal5) are vss, the top plates (TopMetal1) are VWL |

The ports are labelled on metal in the top cell.

| Port | Layer |
|---|---|
| sel0 to sel15, rsel, wl0 to wl15, rwl | Metal2 |
| trim0 to trim2, vss | Metal3 |
| vdd, vwl | Metal4 (vwl also on TopMetal1) |

The bank is signed off by `signoff/wl_bank.toml` (kind analog). It runs the kit's KLayout DRC,
matches the layout extracted by Magic against cells/wl_bank.sp with netgen, and runs the levels
testbench on the extracted netlist at tt, ss and ff. A planted fault (a missing Via1 on tap 26,
`tests/faults/missing_tap_via.patch`) must be caught by LVS. The results below come from
`signoff run signoff/wl_bank.toml -j 2` at commit d24b513, which ended in SIGNOFF PASS after
112 s of wall time and 185 CPU-seconds.

| Check | Result |
|---|---|
| DRC, the kit's main and extra rules | No violation |
| LVS | 164 devices and 40 ports match |
| Extraction (capacitance only) | 409.4 fF of wiring, about 113 fF of it on VWL |
| Planted fault | Caught by LVS (tap 26 open) |

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bank_span, VWL from code 0 to code 7 | at least 150 mV | 280.0 mV | 252.6 mV | 307.7 mV |
| bank_min_step, smallest step between codes | at least 1 mV | 40.0 mV | 36.0 mV | 43.9 mV |

These figures are extracted. The extraction now brings the wire loads of the bank, so its
schematic no longer carries the estimated loads on VWL and on the inner node of each driver.
`make plot` draws the picture above from the GDS.

The models configuration (`signoff/sram16x16.toml`) gives wl_bank its layout with
`parasitics = "c"`, so every whole-macro and bank testbench there simulates the extracted bank.
The two shortest ones were run at commit d24b513.

| Command | Figures (extracted bank) |
|---|---|
| `signoff sim signoff/sram16x16.toml levels --corner tt` | trim_span 280.0 mV, trim_monotonic 40.0 mV, both met |
| `signoff sim signoff/sram16x16.toml wordline --corner ss` | No wrong row. The slowest word line reaches half of VWL 0.440 ns (code 7) and 0.530 ns (code 0) after its enable |

signoff labels the two rows "met on the schematic", because the testbench's loads (sram_cell and
a kit buffer) have no layout. The same wordline run with `--schematic`, on the schematic bank
without its old estimated wire loads, gave 0.432 ns and 0.515 ns.

## Building and testing

The project needs these tools on the PATH:

- `signoff`, the project's sign-off tool. It runs the testbenches at every corner and holds each
  figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models are loaded by `signoff`).
- Python 3 with pytest, and GNU make.
- KLayout 0.30 with `KLAYOUT_PATH` at the kit's libs.tech/klayout (the Makefile sets it from
  `$PDK_ROOT`), and Magic and netgen for the checks of the drawn bank.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model, the controller and their testbenches.
- OpenROAD-flow-scripts at `$FLOW_HOME` with OpenROAD and Yosys (with read_slang) for the flow of
  the controller.
- matplotlib, only for `make plots`.

| Command | What it does |
|---|---|
| `make` | Builds the netlists and the bank's GDS, and runs the checkerboard testbench at tt, printing the result |
| `make layout` | Draws the word-line bank into build/gds/wl_bank.gds |
| `make plot` | Draws doc/wl_bank_layout.png from that GDS |
| `make plots` | Draws the datasheet's plots into doc/ from the logs of a sign-off run (build/signoff/sram16x16 by default) |
| `make crossings` | Runs each block's shortest testbench at the crossing corners (outside CI) |
| `make test` | Builds everything, runs the unit tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` checks the tools, installs pytest and runs `make test`. The open items, each with its
reason, are in `signoff/pending`, and CI prints them.

## Documents

- `doc/datasheet.md`: the datasheet for a user of the macro, with its plots.
- `doc/design_review.rst`: the findings of the review of *sram16x16 architecture* and the test or run that covers each.
- `doc/crossings.md`: each block at the crossing corners.
- `doc/notes/`: the design failures met so far, each with its cause and fix.
- `doc/wl_bank_layout.png`: the drawn word-line bank.
