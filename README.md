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
edge, so the sampled values are kept while CLK is high. CE, WE, A and D must therefore be steady
from their setup time before the rising edge of CLK to their hold time after it. The hold time is
96 to 235 ps over the corners, and every setup time is negative, so an input may still settle up to
21 ps after the edge. The datasheet gives both at every corner (section Timing), and the
trim-search controller's flow is constrained by them. At the rising edge the access-pulse latch
is set. Its set input is released only once the latch has regenerated, so a late CE or extra load
on the latch cannot leave a runt pulse. Precharge is released, and the addressed word line and the
replica word line rise to VWL.

The replica word line also drives the sense replica, a copy of a data column in which eight cells
discharge the bitline at once. In a read its detector fires early, and two gates later sense enable
rises. Because the sense replica's cells are the array's cell on a word line at the trimmed level,
the timing follows the code and the corner. Each sense amplifier closes its isolation devices two
gates after sense enable and turns on its footer two gates later, so its latch nodes keep following
the bitlines until they are cut off and the latch resolves the split that it then holds. Q follows.
The gate that drives sense enable also ends the word-line enable directly, so the word line falls
about 0.7 ns after sense enable at ss. The split at the latch nodes as the footer turns on is at
least 100 mV, and the bitline split at sense enable at most 400 mV, at every corner and at every
code of the trim window, so a read does not wait for the write pulse. When the footer and the
isolation devices fired together on sense enable, the latch saw about a third of the bitline split
(doc/notes, latch split behind the bitline split). A read bitline moves about 1.5 mV/ps at ss, and the decoder and the
word-line driver take about 0.55 ns to release the row, so one bitline of each column still swings
by most of VDD in a read.

In a write, the write drivers pull one bitline of each column low. The write replica, two cells on
a loaded bitline, ends the word-line enable once its detector fires, ahead of the access-pulse
latch, which it resets at the same time. The pulse is sized against the trim search's weakest cell
(three sigma out) at the lowest code of the window, and it gives that cell at least 1.6 times its
flip time at ss and sf. In STRESS, eight more cells join the write replica and shorten the write
pulse to at most 0.6 of its normal width, and each write stack of col_io pulls through its weak
foot (0.40/0.30 um) alone, which leaves the bitline some tens of mV above ground against the cell.
A cell then needs 39 to 62 mV more trip point to write in STRESS than in a normal write, more than
it loses from 25 C to -40 C, so a die that passes sort also writes when cold (doc/notes, a STRESS
write harder than the cold corner, and the row stress_screen_cold).

Precharge returns two slow gate stages after the pulse ends, which is about as long as the decoder
and the driver take to pull the row's word line low. CLK must stay high for at least 6 ns, because
the latches open again when CLK falls. The slowest write (ss, code 0) ends its word line 4.6 ns
after the rising edge, and the sense replica, which any access discharges, is restored 4.9 ns after
it. A read flag latched before then would fire sense enable at the end of the write. These edge
times come from copies of the checkerboard testbench's deck, cut to four writes and four reads at
code 4 and to one write and one read at code 0, run by hand with ngspice at ss on commit 2d32638 (not kept; its work is in commit b6baf16)
(schematic with the extracted bank).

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

- The weakest cell for a write must flip in a STRESS write within the STRESS pulse. Its devices
  are moved three sigma along the gradient of the write trip point, and a one-cell write (word line
  ramped to the loaded level, bitline pulled by col_io in STRESS, whose precharge and write enable
  come through kit buffers) times its flip at every code. A cell whose trip point is below zero
  never flips, and one whose trip point is less than the bitline's floor in STRESS never flips
  either. The
  STRESS pulse comes from a write loop of the control, the decoder, the bank and the replica at
  codes 0 and 7, measured as the replica testbench measures it.
- The latch split (sl less slb of the sense amplifier) as its footer turns on in a read must be at
  least six offset sigmas of the amplifier, taken in the same quantity. The search takes the
  project's bound of 12 mV (the sa_offset row), so the limit is 72 mV. The split comes from a read of one column with the sense replica and the control's
  sense-enable gates at codes 0 and 7, whose word lines copy the edges measured in the write loop.

The STRESS pulse and the split are interpolated between codes 0 and 7. The search returns the
middle of the longest run of passing codes. A run of even length is broken away from its failing
side. With no passing code the search and every testbench that asked for it fail. The
specification's 40 mV margins are then judged at the returned code.

The testbenches that need the code take it from this closed form. The model testbench writes the
same characterisation into the model's parameter file and runs the controller (`rtl/trim_search.sv`)
against the model in Icarus, and it prints both sets of pass flags. They agreed at every corner in
its runs, so the closed form stands in for the controller inside the other testbenches, where an
Icarus run would need the model's timing stages as well. The controller's testbench checks it
against the same rule on typed-in windows.

Every testbench that needs only the code (snm, wm and the whole-macro testbenches through
`macro.trim_code` and `macro.sort_code`) takes it from a cheaper decision, `search.decided`, which
returns the same code and window. It runs the levels and the static margins at every code, as the
full search does. Only where a code passes the static margins with a write margin (trip point less
three sigma) below 90 mV does it run the weakest cell's flips, in a normal and in a STRESS write,
and then at every code in one deck, as the full search does: near its trip point the cell's verdict
depends on the rest of the deck (doc/notes, write flip verdict that depends on the deck). The write
loop and the read split run only where such a code's weakest cell flips in STRESS. A cell that never
flips fails whatever the pulse. In the full search at the five corners and at sort on every
process, STRESS failed only codes with write margins of 66.3 mV or less, every weakest cell above
74 mV flipped within 0.67 of the STRESS pulse (`make search-full` at commit 1fe1402), and no latch
split at any code fell below 117 mV against the 72 mV needed (`make search-full` at commit
438712a), so above 90 mV the timing criteria are taken as met. The rows of a decision hold nan
where a figure was not simulated. The checkerboard testbench runs the levels and the static margins
at its corner, which is all that it reads there, and takes its code from the decision at sort.
`python3 trim/search.py --full` runs the full search, and `make search-full` runs it with the cheap
decision beside it at the five corners and at sort.

The decision runs with the kit's mismatch switched off, so it is the same for every mismatch sample
of a corner and for every testbench at the same corner, supply and temperature. The first run that
needs it computes it and stores it under build/trim_decisions, keyed by a digest of the header (less
its comments and mismatch seed), the netlist, the supply and temperature and the search's sources.
The other runs wait for it and read it back, and say so in their logs.

The model testbench keeps the full characterisation and also applies the cheap decision to the
same figures. It prints the number of differences in code, lo and hi as screen_mismatch, which the
project's row of that name holds at 0 at every corner.

The next table is from commit 5c2f793, before the STRESS feet and the 90 mV threshold, and has not been
run again since (the windows of the current circuit are in the datasheet).

| Search condition | Passing codes below 40 mV of write margin | Flip deck | Loop and split | Cheap decision | Full search | CPU, full | CPU, cheap |
|---|---|---|---|---|---|---|---|
| tt | none | skipped | skipped | 4 (0 to 7) | 4 (0 to 7) | 12.2 s | 5.1 s |
| ss | code 0 (2.5 mV), never flips | run | skipped | 4 (1 to 7) | 4 (1 to 7) | 12.3 s | 6.0 s |
| ff | none | skipped | skipped | 4 (0 to 7) | 4 (0 to 7) | 11.0 s | 5.0 s |
| sf | code 1 (28.3 mV), never flips | run | skipped | 5 (2 to 7) | 5 (2 to 7) | 11.8 s | 5.8 s |
| fs | none | skipped | skipped | 4 (0 to 7) | 4 (0 to 7) | 11.6 s | 4.7 s |
| tt at sort | none | skipped | skipped | 4 (0 to 7) | 4 (0 to 7) | 11.4 s | 5.0 s |
| ss at sort | code 0 (36.1 mV), flips in 0.41 ns | run | run | 4 (0 to 7) | 4 (0 to 7) | 12.0 s | 12.0 s |
| ff at sort | none | skipped | skipped | 4 (0 to 7) | 4 (0 to 7) | 11.5 s | 4.7 s |
| sf at sort | code 0 (21.6 mV), never flips | run | skipped | 4 (1 to 7) | 4 (1 to 7) | 12.3 s | 5.7 s |
| fs at sort | none | skipped | skipped | 4 (0 to 7) | 4 (0 to 7) | 11.8 s | 4.9 s |

The table comes from `make search-full` at commit 5c2f793 (schematic with the extracted bank, ten
runs of each search side by side on 8 cores). The CPU seconds are the `search_cpu_s` that each
search prints, the time of its decks alone; the full search includes the nominal cells' flips, as
in the model testbench. The two returned the same code, lo and hi at all ten conditions.

## Results

Two fresh-clone `.ci/run`s on 8 cores with an empty HOME passed, and in each both configurations
ended SIGNOFF PASS. pytest and matplotlib were not installed on the machine before either
(`python3 -m pip list`, and `python3 -m pip uninstall` after the first), so CI installed them from
`requirements.txt`. The run of commit f897b00, whose circuits, testbenches and scripts are those of
commit e397abe, made every figure of the tables below. It ran in a clone outside the project's
folder, where signoff had no lock to compare. The run of commit 6178614, which changes documents
alone, ran in a clone beside the project, where signoff compared the lock and passed it, and it
printed the same figure for every row at every corner (its values.csv equals the first's).

| CI run | Wall time | CPU-minutes | User | System | Checkerboard at ss |
|---|---|---|---|---|---|
| commit f897b00 | 1,428 s | 142.1 | 141.0 | 1.1 | 1,148 s |
| commit 6178614 | 1,316 s | 131.9 | 131.0 | 1.0 | 1,046 s |

The 30 minutes of wall time are met. Not met in either run: the 120 CPU-minutes of *sram16x16
architecture* (Simulation budget) on this machine, the 15 CPU-minutes of one run (the checkerboard
at ss) and the 100 CPU-minutes before the drawn blocks (signoff/pending). The fresh-clone run of
commit e397abe, with the same circuits, took 1,155 s and 116.8 CPU-minutes on an earlier day, with
the checkerboard at ss at 930 s (13.7 CPU-seconds a cycle, against 17.4 s and 15.9 s in the two
runs here).

The time of each testbench, summed over corners and samples, comes from `scripts/cpu_table.py`,
which .ci/run prints. It is the time from the start of each tool that signoff runs to the last
write of its log, searches included. Each run takes one thread, so it is about the run's CPU time.

| Testbench | Runs | Seconds, run of f897b00 | Largest run | Seconds, run of 6178614 | Largest run |
|---|---|---|---|---|---|
| checker | 5 | 4,866 | 1,148 s (ss) | 4,468 | 1,046 s (ss) |
| model | 5 | 1,097 | 236 s (sf) | 1,039 | 225 s (sf) |
| startup | 3 | 394 | 151 s (ss) | 379 | 150 s (ss) |
| replica | 5 | 383 | 86 s (ss) | 347 | 82 s (sf) |
| access | 2 | 264 | 150 s (ss) | 209 | 114 s (ss) |
| fault stress_cells_never_join (model) | 1 | 189 | 189 s (tt) | 182 | 182 s (tt) |
| inputs | 5 | 162 | 35 s (ss) | 174 | 36 s (ff) |
| power | 1 | 160 | 160 s (tt) | 160 | 160 s (tt) |
| screen | 5 | 157 | 39 s (ss, at 1.08 V and 25 C) | 163 | 42 s (ss, at 1.08 V and 25 C) |
| replica_writes | 5 | 153 | 38 s (ss, at 1.08 V and 25 C) | 161 | 41 s (ss, at 1.08 V and 25 C) |
| flow | 1 | 147 | 147 s | 119 | 119 s |
| sa_offset | 30 | 95 | 5 s (tt, a sample) | 87 | 5 s (tt, a sample) |
| fault set_from_latch_output (ctrl) | 5 | 90 | 21 s (ff) | 98 | 21 s (fs) |
| wm | 60 | 82 | 20 s (ss, a sample) | 60 | 17 s (ss, a sample) |
| ctrl | 5 | 53 | 12 s (ss) | 60 | 14 s (tt) |
| snm | 60 | 39 | 7 s (fs, a sample) | 34 | 6 s (fs, a sample) |
| levels | 1 | 37 | 37 s (tt) | 22 | 22 s (tt) |
| leak | 1 | 24 | 24 s (ff) | 22 | 22 s (ff) |
| logic, reset and the March fault | 3 | 4 | 2 s | 3 | 1 s |
| wl_bank: levels on the extracted bank | 3 | 63 | 22 s (ss) | 64 | 24 s (ss) |
| all | 206 | 8,460 (141.0 min) |  | 7,851 (130.9 min) |  |

The checkerboard is 57 to 58 % of the total. In both runs its first run at ss stopped on its time
step at 302 ns (node a0) and was repeated with the other node shunt, which cost the 75 s and 49 s of
the first run. Next come the model testbench, which keeps the full search and the transistor access
run at every corner, and the startup and replica testbenches. Of the 120 mismatch samples, one run
of each corner computes the trim decision and the others read it back, so all of them took 121 s
and 94 s.

The best figure against the 100 CPU-minutes is the fresh-clone run of commit 2f677da, before the
latch, STRESS and model repairs: 986 s and 106.4 CPU-minutes, with no run above 762 s (the
checkerboard at ss). Against the runs of the work in commit b6baf16 (121.1 to 145.2 CPU-minutes,
on the machines of those days) three changes made the difference. The whole-macro testbenches run
trapezoidal at trtol 35 instead of 25, which moves the access time by under 1 % against gear
(solver note in doc/notes) and cut the checkerboard's iterations by about a tenth. The trim decision
simulates the weakest cell's flip only where a write margin lies below 40 mV (90 mV since the
STRESS feet), and the write loop and the read split only where that cell then flips, so the mismatch
samples at ss no longer repeat them. And the checkerboard run takes only the levels and static
margins at its corner.

| Checker run | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| CPU of the ngspice run, commit f897b00 | 923 s | 1,111 s | 917 s | 934 s | 864 s |
| CPU a cycle, commit f897b00 | 14.4 s | 17.4 s | 14.3 s | 14.6 s | 13.5 s |
| CPU a cycle, commit 6178614 | 13.2 s | 15.9 s | 12.9 s | 14.1 s | 12.2 s |
| CPU of the ngspice run, commit 2f677da | 658 s | 743 s | 629 s | 687 s | 624 s |
| CPU a cycle, commit 2f677da | 10.3 s | 11.6 s | 9.8 s | 10.7 s | 9.7 s |
| CPU a cycle, commit 1bce616 (not kept; its work is in commit b6baf16) | 11.6 s | 12.6 s | 10.7 s | 12.1 s | 11.2 s |
| CPU a cycle, commit 816edf9 (before the pulse change) | 13.8 s | 17.2 s | 13.0 s | 15.6 s | 13.2 s |

The CPU a cycle is the checker's `cpu_per_cycle_s`, the CPU time of its ngspice run (power-up
included, and at ss the stopped first run too) over its 64 cycles. On an 8-cycle copy at ss run by
hand the pulse change cut the Newton iterations by 21 % (8,446 to 6,657) and the time points by 8 %
(doc/notes, checkerboard CPU a cycle). The rows come from runs on different days, not on one
machine, and the row of commit f897b00 also carries the sense amplifier's enable chain and col_io's
STRESS feet.

Every figure below comes from the CI run of commit f897b00 (`signoff run signoff/sram16x16.toml`),
on the schematic with the word-line bank as extracted from its layout. signoff labels these rows
"met on the schematic", because the other blocks have no layout. Figures of the model are marked
so. The datasheet (doc/datasheet.md) gives the same rows for a user of the macro.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| checkerboard_tt | at least 512 bits | 512 bits | tt | transistors |
| checkerboard | at least 512 bits | 512 bits at every corner | all | transistors |
| access_time | at most 4.0 ns | 2.102 ns (sf 1.673 ns) | ss | transistors |
| read_snm, mean less 3 sigma of 30 samples | at least 40 mV | 155.6 mV (fs 159.4 mV) | ff | transistors |
| write_margin, mean less 3 sigma of 30 samples | at least 40 mV | 176.6 mV (ss 192.7 mV) | sf | transistors |
| trim_span | at least 150 mV | 280.0 mV | tt | transistors |
| trim_monotonic (smallest step) | at least 1 mV | 40.0 mV | tt | transistors |
| supply_current | at most 400 uA | 233.7 uA | tt | transistors |
| trim_search (codes in the window) | at least 1 | 5 codes at sf, 6 at ss, 8 at tt, ff and fs | sf | model |
| model_agreement | at most 15 % | 2.84 % (tt 0.44, ff 0.80, sf 2.55, fs 0.73 %) | ss | model against transistors |
| logic_bench | 0 failures | 0 | none | controller and model in Icarus |
| logic_reset | 0 unknown outputs | 0 | none | controller in Icarus |
| flow_violations | 0 | 0 | none | OpenROAD flow |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.3046 ns and 0.1135 ns (both hold) | none | OpenROAD flow, 5 % derate, outputs constrained by the macro's setup and hold |
| standby_leakage (stretch) | at most 1.5 nA | 3.69 nA, missed | ff | transistors |
| access_time_stretch (stretch) | at most 3.0 ns | 2.102 ns | ss | transistors |

The project adds rows of its own, from the same run.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| sa_offset, sigma of 30 samples, at the latch | at most 12 mV | 7.06 mV | tt |
| replica_split, at the latch | at least 100 mV | 148.1 mV (tt 153.2, ff 187.8, sf 164.9, fs 195.3 mV) | ss |
| replica_split_max, at the bitlines | at most 400 mV | 135.9 mV (tt 93.5, ss 82.7, sf 86.7, fs 121.4 mV) | ff |
| replica_pulse_ratio | at most 0.6 | 0.503 (ss 0.489) | sf |
| replica_pulse_ratio_sort, at 1.08 V and 25 C | at most 0.6 | 0.5508 (tt 0.5340, ss 0.4983, ff 0.5507, sf 0.5170) | fs |
| replica_flip_ratio, on the weakest cell at the window's lowest code | at least 1.6 | 11.07 (sf 11.29) | ss |
| ctrl_set_margin | at least 50 ps | 178 ps (tt 248, ss 398, sf 314, fs 221 ps) | ff |
| ctrl_single_pulse | 0 pulses | 0 at every corner | all |
| inputs_wrong_at_stated | 0 edges | 0 at every corner | all |
| inputs_right_when_shorter | 0 figures | 0 at every corner | all |
| startup_word_lines | 0 word lines | 0 at tt, ss and ff | all |
| startup_reads | at least 48 bits | 48 at tt, ss and ff | all |
| sort_read_snm, from the search's sigma, in the checkerboard run | at least 40 mV | 143.6 mV (fs 146.6 mV) | ff |
| sort_write_margin, from the search's sigma, in the checkerboard run | at least 40 mV | 158.3 mV (sf 182.4 mV) | ss |
| model_pulse_ratio, on the model | at most 0.6 | 0.536 | tt |
| screen_mismatch, cheap decision against the full search | 0 codes | 0 at every corner | all |
| stress_screen_cold, at 1.08 V and 25 C | at least 0 mV | 10.9 mV (tt 12.9, ff 23.1, sf 25.7, fs 11.1 mV) | ss |

The three planted faults of sram16x16 were each caught by their row: the access-pulse latch set
from its own output (ctrl_single_pulse, 2 stray pulses at every corner), the stress cells that
never join (model_pulse_ratio, 0.996), and the March element that runs up (logic_bench, 12
failures); in the wl_bank configuration the missing Via1 on a tap was caught by LVS. The
checkerboard ran the code fused at sort, which is 5 on sf and 4 on the other processes. The
corner's own code is 5 at ss and sf and 4 at tt, ff and fs, so ss is the one corner whose own code
differs from the fused one. `make checker-own` runs the checkerboard at the own code at every
corner. It has not been run at ss with code 5 on these circuits. Its last run, at sf with code 5
when the fused code there was 4, read 512 of 512 bits with no wrong word line, in 824 CPU-seconds
(`signoff sim benches/checker_own.toml checker_own --corner sf` at commit 8507783 (not kept; its
work is in commit b6baf16)).

### Bitcell margins after trim

The table gives, at each corner and code, the read margin (SNM less three sigma) and the write
margin (write trip point less three sigma) in mV, as the trim search computes them with the kit's
mismatch switched off and its sigmas taken from the sensitivities. The margin after trim is taken
at the code that the search returns (in bold). It is the read margin at ff and fs, the write margin
at ss and sf, and the smaller of the two at tt.

| Corner | Counts | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 | Window | Code | After trim |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | read and write | 281 / 112 | 263 / 154 | 245 / 196 | 227 / 238 | **209 / 280** | 191 / 323 | 174 / 366 | 156 / 409 | 0 to 7 | 4 | 209 mV |
| ss | write | 304 / 2 | 288 / 41 | 271 / 80 | 254 / 119 | 238 / 158 | **221 / 198** | 205 / 238 | 188 / 279 | 2 to 7 | 5 | 198 mV |
| ff | read | 219 / 234 | 200 / 279 | 182 / 324 | 163 / 370 | **144 / 417** | 125 / 464 | 106 / 512 | 86 / 562 | 0 to 7 | 4 | 144 mV |
| sf | write | 310 / -10 | 294 / 28 | 277 / 66 | 260 / 105 | 244 / 143 | **227 / 182** | 211 / 222 | 195 / 261 | 3 to 7 | 5 | 182 mV |
| fs | read | 222 / 247 | 204 / 292 | 185 / 338 | 166 / 384 | **147 / 431** | 128 / 478 | 108 / 525 | 89 / 574 | 0 to 7 | 4 | 147 mV |

Worst corner after trim: 144 mV at ff, code 4. Best fixed code: 4, worst corner 143 mV at sf.

Generated by `scripts/margin_table.py` from the model testbench's full search in the fresh-clone CI run of commit f897b00, one run a corner (schematic with the extracted bank).

The window counts the search's timing conditions too. At ss they take out code 0, whose weakest
cell (z = 3) does not flip in a normal write, and code 1, whose weakest cell flips in a normal write
in 0.33 ns but not in a STRESS write, as its trip point less three sigma (41 mV) lies below the
smallest trip point that a STRESS write flips at that code (55.5 mV). At sf they take out code 0,
whose trip point lies below zero, and codes 1 and 2, whose weakest cells (28 and 66 mV) lie below
that STRESS cliff (72.3 and 71.0 mV); flip times and cliffs from the model testbench of the same
run. The search therefore returns code 5 at ss and sf and code 4
at the other corners, and the worst margin after trim is 144 mV (read at ff). A word line fixed at
code 4 would give 143 mV (write at sf), so with this cell the trim buys about 1 mV at the corners
themselves. For the first cut (commit 2e1ecaa, the same command and script) the worst margin after
trim was 87 mV (write at sf, code 5), and the best fixed code was 7, with 149 mV (read at fs). The
read margin falls by only about 19 mV a code while the write margin rises by about 39 mV, so a
window clipped by reads would leave little read margin at its middle code, and the cell is sized so
that reads pass at every code.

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
- the write cliffs of the weakest cell, the smallest trip point that a normal and a STRESS write
  flip, bisected with a source in series with its written bitline at codes 0, 4 and 7 and
  interpolated between them (every code in `make die-yield`),
- the sense amplifier's offset sigma at the latch, from 30 fixed-seed mismatch samples of the
  offset testbench's circuit, bisected in one ngspice run.

It writes `sram16x16.params` into the run's folder, runs the controller and the model in Icarus
with `+pinned`, which puts the weakest reader and writer at exactly three sigma and the largest
amplifier offset at six, so that its flags can be held to the closed form, and prints window_codes,
lo, hi and code. It then runs the same search on 100 unpinned dies in one Icarus run and prints
the spread of their codes (dies_code0 to dies_code7 and dies_no_code). With no passing code it prints window_codes = 0 and
fails. It then times a read at that code on the transistors, with the access testbench's program
on an array reduced to the timed column and the two words that are read, and prints the model's
access time beside it. Last it prints the model's sigma of SNM and of the write trip point at the
code beside the sigma of 30 fixed-seed transistor samples, each set taken in one ngspice run with
the kit's mismatch on.

| Corner | Window | Code | Model access | Transistor access | Error | SNM sigma, model / samples | Trip-point sigma, model / samples | Offset sigma | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 to 7 | 4 | 1.3140 ns | 1.3082 ns | 0.44 % | 14.25 / 9.19 mV | 17.41 / 16.13 mV | 5.65 mV | 204 s |
| ss | 2 to 7 | 5 | 2.1620 ns | 2.1024 ns | 2.84 % | 13.78 / 9.47 mV | 18.00 / 16.01 mV | 5.28 mV | 217 s |
| ff | 0 to 7 | 4 | 0.9330 ns | 0.9405 ns | 0.80 % | 14.65 / 9.50 mV | 17.43 / 17.02 mV | 6.15 mV | 205 s |
| sf | 3 to 7 | 5 | 1.7140 ns | 1.6714 ns | 2.55 % | 14.11 / 9.49 mV | 17.65 / 16.35 mV | 5.43 mV | 234 s |
| fs | 0 to 7 | 4 | 1.1300 ns | 1.1383 ns | 0.73 % | 14.65 / 9.45 mV | 17.25 / 16.36 mV | 6.01 mV | 226 s |

The figures come from the model testbench in the CI run of commit f897b00, schematic with the
extracted bank, with the CPU time of each run's simulations as the testbench prints it
(model_cpu_s). The offset sigma is the amplifier's at its latch nodes, from the testbench's own 30
samples at the corner. The search's SNM sigma is 1.46 to 1.55 times that of the samples, because it
adds the shifts of both lobes while a sample takes the smaller lobe. The codes that each window
leaves out are those of the margin table above, for the reasons given beneath it. All 100 unpinned
dies of each corner took the corner's code. The model testbench also applies the cheap decision of
the other testbenches to its full figures and prints screen_mismatch, which was 0 at every corner.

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
- Python 3 with the packages in `requirements.txt` (pytest, and matplotlib for `make plots`), and
  GNU make. `.ci/run` installs the packages, and a unit test fails when a script imports a package
  that the file does not list.
- KLayout 0.30 with `KLAYOUT_PATH` at the kit's libs.tech/klayout (the Makefile sets it from
  `$PDK_ROOT`), and Magic and netgen for the checks of the drawn bank.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model, the controller and their testbenches.
- OpenROAD-flow-scripts at `$FLOW_HOME` with OpenROAD and Yosys (with read_slang) for the flow of
  the controller.

| Command | What it does |
|---|---|
| `make` | Builds the netlists and the bank's GDS, and runs the checkerboard testbench at tt |
| `make layout` | Draws the word-line bank into build/gds/wl_bank.gds |
| `make plot` | Draws doc/wl_bank_layout.png from that GDS |
| `make plots` | Draws the datasheet's plots into doc/ from the logs of a sign-off run (build/signoff/sram16x16 by default) |
| `make crossings` | Runs each block's shortest testbench at the crossing corners (outside CI) |
| `make checker-own` | Runs the checkerboard at each corner's own code instead of the code fused at sort (outside CI) |
| `make inputs` | Measures the inputs' setup and hold by bisection at every corner (outside CI) |
| `make search-full` | Runs the full trim search and the cheap decision at the five corners and at sort (outside CI). The cliffs testbench of the same file (`signoff sim benches/full_search.toml cliffs`) gives every code's write cliffs at sort and at -40 C |
| `make die-yield` | Writes the model's parameter files at sort and at each process's corner, then runs the trim search and March C- on 1,000 dies a process (outside CI) |
| `make test` | Builds everything, runs the unit tests, then `signoff run` on each configuration in `signoff/` |

`make` first says what it runs and about how long it takes, then prints the trim searches' decks
and each of the checkerboard's 64 cycles as it completes, with the minutes since the start. It
ends with the figures, the verdict on the two checkerboard rows and the folder of the logs
(build/checker/spec/checker/tt). The checkerboard run at tt took 923 CPU-seconds of ngspice and
about 17 s of trim search in the CI run of commit f897b00, about 16 minutes of one core, while
`make` announces about 11 minutes, the figure of the runs of commit 2f677da.

`.ci/run` checks the tools, installs the Python packages and runs `make test`. Then it prints
ngspice's elapsed time by testbench (`scripts/cpu_table.py`), and its own wall and CPU time. The
open items, each with its reason, are in `signoff/pending`, and CI prints them.

## Documents

- `doc/datasheet.md`: the datasheet for a user of the macro, with its plots.
- `doc/design_review.rst`: the findings of the review of *sram16x16 architecture* and the test or run that covers each.
- `doc/crossings.md`: each block at the crossing corners.
- `doc/notes/`: the design failures met so far, each with its cause and fix.
- `doc/wl_bank_layout.png`: the drawn word-line bank.
