Design review
=============

The plan, *sram16x16 architecture*, was reviewed before any design work, by reading and arithmetic, against the specification and
the locked limits. Each finding below was shown with a failing case. The plan carries every fix, and no
limit was eased. The last column names the test or run of this project that covers the finding, or says
plainly that none does yet.

A second reading of the plan and the specification added the cases S1 to S3. They were found by reading
alone, and each is listed with the run that checks it. The review of the first cut added the
findings R1 to R6, the review of the closed corners R7 to R12, and the review of the plan beyond the
specification the findings whose IDs begin with B.

The figures in the rows R1 to R3, which concern the access control and the self-timing, come from
the schematic, in `signoff sim` runs of commit aabe7e0 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - At sf, 1.08 V, a stress window of codes {6, 7} broken towards the lower code returns 6, next to the
       failing code 5, which leaves about 29 mV of write margin against the 40 mV required.
     - Blocks the margin rows
     - Ties are broken away from the failing side, the window must span at least 3 codes at every corner,
       and the margin rows are judged at the returned code.
     - The oracle windows of ``tests/test_search.py`` ({6, 7}, {7}, {0}, {0, 1, 2}, {0, 1}, one with a
       hole, none), and the read_snm and write_margin rows at the returned code.
   * - DR2
     - A search per mismatch sample characterises each sample's own draw, so the code jitters between
       samples and a weak draw can empty a narrow window.
     - Wrong statistic
     - The trim search characterises with the kit's mismatch switched off, so every sample of a corner
       gets that corner's code. A search that finds no code exits non-zero, and no testbench falls back
       to a default.
     - The two-seed test in ``tests/test_search.py`` and the no-code test of the search.
   * - DR3
     - With five replica cells the replica bitline falls in about 0.1 ns against 0.35 to 0.4 ns of fixed
       loop delay, so the split stops tracking the code and STRESS barely shortens the pulse.
     - Costs margin
     - One or two replica cells with extra bitline load, discharge at least twice the fixed loop delay,
       stress pulse at most 0.6 of normal.
     - The replica testbench and its rows replica_pulse_ratio and replica_split.
   * - DR4
     - Word line and replica word line draw about 55 fF of charge from VWL together, so a 4 pF capacitor
       droops by half a code step, and a write margin taken at the DC tap is optimistic.
     - Wrong measurement
     - At least 6 pF on VWL, and the write-margin testbench and the search use the loaded level.
     - The levels testbench prints the DC level and the level during the tenth pulse of ten at
       50 MHz for every code. The wm testbench takes its loaded level from the levels run inside its
       own trim search, which fires three pulses at codes 0 and 7 and interpolates the droop between
       them; the levels testbench prints the fourth and the tenth pulse's levels side by side, and
       they agree within 0.05 mV at tt, and the third pulse's level lies within 0.15 mV of the
       fourth's (ss, code 0; search runs by hand at commit 0746602). The interpolated levels agree
       with levels fired at every code within 0.2 mV (tt, extracted bank, run by hand at commit
       309bcdf).
   * - DR5
     - A sigma from the threshold term alone is about 25 % low for the small pull-up, so the weakest
       cell of the model sits near 2.1 sigma instead of 3.
     - Costs margin
     - Sensitivities to all four mismatch terms of every cell device, simulated at codes 0, 4 and 7
       and interpolated between them. At tt the interpolated sigmas agree with sigmas simulated at
       every code within 0.02 mV (run by hand at commit 0945128).
     - The model testbench prints the model's sigma of SNM and of the write trip point at the
       searched code beside the sigma of 30 fixed-seed transistor samples at the same corner and
       code. In ``signoff sim`` runs of the model testbench at commit 50e9704 (schematic, extracted
       bank, code 4) the write trip point's sigma was 17.41 against 16.37 mV at tt, 17.86 against
       15.73 mV at ss and 17.25 against 16.35 mV at fs, so the model's weakest write sits at about
       3.2 to 3.4 sigma of the samples. The SNM sigma was 14.25 against 9.19 mV at tt, 13.78
       against 9.48 mV at ss and 14.65 against 9.45 mV at fs, because the model combines the shifts of
       both lobes, while a sample's SNM is the smaller of its two lobes, which spreads less. The
       model's read sigma is about 1.5 times the samples', so its read margin is pessimistic.
   * - DR6
     - With a search per bench and sample costing minutes, CI takes 70 to 120 minutes on 8 cores.
     - Breaks CI
     - One search under 30 s of CPU, CI under 150 CPU-minutes.
     - The wall and CPU time printed by ``.ci/run``. The fresh-clone CI run of commit 816edf9 took
       1,475 s of wall time and 157.4 CPU-minutes on 8 cores, over the 150 CPU-minutes of the plan
       (Budgets, Simulation time). The runs of commits 8507783, 976cd8c and 1bce616 (not kept; their work is in commit b6baf16) took 145.2,
       128.4 and 121.1 CPU-minutes, inside the 150, and the run of commit 2f677da 106.4. One full
       search's decks take 11 to 12 CPU-seconds, and the cheap decision 5 to 6 s, 12 s at ss at sort
       (``make search-full`` at commit 5c2f793, schematic with the extracted bank), inside the 30 s
       of the plan.
   * - DR7
     - The checkerboard run, with ten settle cycles and 64 accesses, nears signoff's time-out.
     - Breaks sign-off
     - CLK held low through a 200 ns settle, the checker bench given a time-out of its own, its CPU time
       recorded.
     - The checker bench prints ``cpu_s`` and ``cpu_per_cycle_s`` at every corner. In the CI run of
       commit dbd6359 its 64-cycle simulation took 877, 1,140, 807, 1,041 and 844 CPU-seconds at
       tt, ss, ff, sf and fs (12.6 to 17.8 s a cycle), under the 25 minutes allowed for one run but
       over the 15-minute aim of the plan at ss and sf. The bench has a time-out of 60 minutes.
   * - S1
     - The code is fused once at sort, but every testbench searches again at its own supply and
       temperature, so no run holds one code while the supply and temperature move.
     - Could hide a field failure
     - Sort is defined at 1.08 V and 25 C. The search can run at the sort condition with the corner's
       process.
     - The rows sort_read_snm (ff, fs) and sort_write_margin (ss, sf) take the code searched at
       sort and judge the margins at the corner's supply and temperature, from the search's
       sensitivities. The checker testbench runs the checkerboard at the code that sort returns
       for the corner's process, and also at the corner's own code where the two differ.
   * - S2
     - A decoder that ignores three address bits still passes a checkerboard, because a word's data
       depends only on A[0].
     - Could hide a wiring fault
     - In every checker access exactly the addressed word line must rise above half of VWL. Any other
       word line, or a missing one, sets bits_ok to 0.
     - The checker bench (``wl_wrong``) and its scoring test in ``tests/test_benches.py``.
   * - S3
     - A model that fails a code at 40 mV of margin picks a narrower window than the tester, which sees
       only wrong data, so the tester fuses another code than the one the margins were judged at.
     - Margins judged at the wrong code
     - The search fails a code only at zero margin for the weakest cell (z = 3). The 40 mV limits apply
       only in the read_snm and write_margin rows, at the returned code.
     - The read_snm and write_margin rows.
   * - R1
     - At fs the access-pulse latch was set by a five-inverter pulse of about 147 ps, and act_n crossed
       half of VDD after the set input had returned. With 2 fF more on act (3 fF at ff) the latch fell
       back, the word line saw a runt of about 110 ps, and sense enable never fired. The ctrl testbench
       with 5 fF added on act, run by hand with the first-cut ctrl at fs, gives no word-line enable
       pulse at all.
     - Drops an access
     - The set input is released through a gate that waits for the buffered copy of act, so the latch
       holds before its set ends. act drives only the latch, a buffer drives the five loads, and every
       net of ctrl carries an estimated wire load.
     - Row ctrl_set_margin (ctrl testbench, 5 fF added on act, at least 50 ps, every corner):
       240, 386, 172, 305 and 214 ps at tt, ss, ff, sf and fs (CI run of commit dbd6359).
   * - R2
     - Sense enable came four gates after the detector that ends the write pulse. At ss the split at
       sense enable was 1,044 mV and the access 3.16 ns, over the 3.0 ns stretch row, and every read
       swung its bitlines rail to rail.
     - Costs access time and margin
     - A sense replica (a copy of a data column with eight cells on the replica word line) fires sense
       enable two gates after its detector, and sense enable ends the read's pulse. Writes keep the
       write replica. The word line still falls about 1 ns after sense enable at ss, so a read still
       swings one bitline of each column by most of VDD; that part is not fixed.
     - Rows replica_split (at least 100 mV) and replica_split_max (at most 400 mV) at every corner, over
       the searched code and both edge codes of the window (replica testbench at commit dd0d726):
       157 to 256 mV at tt, 119 to 209 mV at ss, 204 to 319 mV at ff, 130 to 189 mV at sf and 211 to
       348 mV at fs. Row replica_flip_ratio (at least 1.6) at ss and sf: 27.4 and 24.9. Row
       access_time (access testbench at commit c1e43fd): 1.95 ns at ss and 1.53 ns at sf, inside
       the 3.0 ns of the stretch row.
   * - R3
     - STRESS is used at sort (1.08 V, 25 C), where the stress pulse ratio was 0.580 for tt and 0.610
       for ff, but the ratio was judged only at ss and sf.
     - Weak screen at sort
     - The write replica's bitline load was raised from a 6 by 6 um to a 9 by 9 um MIM capacitor, so
       its discharge outweighs the fixed loop delay, and the ratio is taken on the write pulse.
     - Row replica_pulse_ratio_sort (at most 0.6, at 1.08 V and 25 C on every process), from the
       replica_writes testbench: 0.507 for tt and 0.531 for ff at commit aabe7e0, and 0.478 for ss,
       0.484 for sf and 0.528 for fs at commit da946f0. Row replica_pulse_ratio at ss and sf: 0.460
       and 0.465 (replica testbench at commit dd0d726).
   * - R4
     - A fresh-clone CI run took 2,933 s of wall time and 247 CPU-minutes on 8 cores, the
       checkerboard alone 1,876 to 2,134 CPU-seconds a corner. On a 2-core CI machine the run
       passes the 120-minute limit.
     - Nothing lands on a 2-core CI machine
     - Trapezoidal integration at the kit's tolerances (a quarter fewer iterations than gear), a
       2.5 ns maximum time step, a levels run of the trim search that fires only the two end codes,
       and sense enable from a sense replica, which ends a read early.
     - The CPU and wall time printed by ``.ci/run`` and recorded in the README, and the checker's
       ``cpu_s`` at every corner. The whole-macro testbenches now run trapezoidal at trtol 25
       with a 1 Tohm node shunt (about 45 % fewer iterations than gear, access time within 1 %),
       and the checker, access and power testbenches start from a supply ramp instead of an
       operating point (solver note in doc/notes). The fresh-clone CI run of commit 67fbd7e took
       1,632 s of wall time and 167.6 CPU-minutes on 8 cores. After it, the search's levels run
       stopped after its two fired codes, the sort margins moved into the checkerboard run, the
       control and offset testbenches took longer steps, and a stopped run first tries the other
       node shunt; faster solver settings were tried and dropped, the fastest because it read wrong
       bits at ss (solver note). The fresh-clone CI run of commit dbd6359 took 1,587 s and 164.8
       CPU-minutes, with the checkerboard at 807 to 1,140 CPU-seconds a corner, 4 % more than the
       same decks took in the run before; the run of commit 816edf9, with the same simulations, took
       1,475 s and 157.4 CPU-minutes, over the 150. With the changes of finding R8 the fresh-clone
       runs of commits 8507783, 976cd8c and 1bce616 (not kept; their work is in commit b6baf16) took 145.2, 128.4 and 121.1 CPU-minutes and 19
       to 22 minutes of wall time, with no run above 991 CPU-seconds, so the 150 CPU-minutes, the 40
       minutes and the 25 CPU-minutes of one run of this finding are met. The run of commit 2f677da
       took 986 s and 106.4 CPU-minutes; the tighter budget of R8 is met but for its 100
       CPU-minutes.
   * - R5
     - The first cut never fails a read at any corner (149 mV of SNM less three sigma at fs and
       code 7), so every window is bounded by writes. The search returns code 5 at ss and sf, and the worst
       margin after trim is 87 mV (write at sf, code 5), against 149 mV for a word line fixed at
       code 7.
     - The trim costs margin
     - The cell is balanced toward writes: access device 0.36 µm, pull-down 0.35 µm, pull-up
       0.15/0.16 µm. The search returns code 5 at sf and code 4 at the other corners, and the worst
       margin after trim is 144 mV (read at ff), against 143 mV for a word line fixed at code 4.
       The pull-up stays short so that the search's write fold keeps its minimum inside the sweep
       at ff.
     - The margin table in the README, from ``signoff sim signoff/sram16x16.toml snm --corner X
       --samples 0`` at commit b76cc43 (not kept; its work is in commit b6baf16) at each corner (schematic), and the rows read_snm,
       write_margin, sort_read_snm and sort_write_margin.
   * - R6
     - In the 64-cycle checkerboard at reltol 1e-3, abstol 1e-10 A and vntol 10 uV the idle cells of
       twelve rows flip in one 141 ps step with their word lines off, and 384 of 512 bits read right.
     - A solver artefact that can corrupt any testbench that holds state
     - No testbench that holds state uses a relaxed abstol. The whole-macro testbenches run at the
       kit's tolerances, trapezoidal first and gear where it stops.
     - The checkerboard rows at every corner over the full 64 cycles, and the corrected note on the
       relaxed tolerance in doc/notes.
   * - R7
     - A fresh clone on a machine where nothing was installed by hand stops in the plots' unit tests
       with ``ModuleNotFoundError: matplotlib``, because CI installed pytest only.
     - Nothing lands from a new machine
     - ``requirements.txt`` lists every package that the tests and scripts import, and ``.ci/run``
       installs it. A unit test fails when a script imports a package that the file does not list.
     - ``tests/test_requirements.py``, and the fresh-clone CI run recorded in the README, made after
       matplotlib, pytest and their dependencies had been removed from the machine.
   * - R8
     - The CI of commit a37c5b8 took 230 CPU-minutes on another machine of the same kind (157 on this
       one), past the 120 minutes of a 2-core machine. The 120 mismatch samples of snm and wm each
       repeat the corner's whole trim search, and the checkerboard is half of the total.
     - Nothing lands on a 2-core machine
     - A write pulse sized from the weakest cell's flip time and a word line that falls from the
       replicas two gates ahead of the pulse latch, a two-stage precharge delay in place of ten
       inverters, one checkerboard a corner at the code fused at sort, a trim decision that
       simulates the weakest cell's flip only where a write margin lies below 40 mV and the write
       loop and the read split only where that cell then flips (held to the full search by the row
       screen_mismatch at every corner), a checkerboard run that takes only the levels and static
       margins at its corner, and trapezoidal integration at trtol 35 in the whole-macro testbenches.
     - The CPU and wall time of the fresh-clone CI run and the time of each testbench in the README
       (``scripts/cpu_table.py``). The fresh-clone run of commit 2f677da, made after pytest,
       matplotlib and their dependencies had been removed from the machine, took 986 s and 106.4
       CPU-minutes, with no run above 762 s (checkerboard at ss) and none stopped on its time step.
       The 30 minutes of wall time, the 15 CPU-minutes of one run and the 120 CPU-minutes of
       *sram16x16 architecture* (Simulation budget) are met; its 100 CPU-minutes before the drawn
       blocks are not, after three attempts (signoff/pending). Not met. The runs of the work in
       commit b6baf16 took 121.1 to 145.2 CPU-minutes (commits 1bce616, 976cd8c, 8507783 and
       af52432, not kept; their work is in commit b6baf16). The fresh-clone runs of commits f897b00 and
       6178614, after the latch, STRESS and model repairs, took 1,428 s and 1,316 s and 142.1 and
       131.9 CPU-minutes, with the checkerboard at ss at 1,148 s and 1,046 s, so the 15 and the 120 CPU-minutes are not met now either
       (signoff/pending).
   * - R9
     - At ss, code 0, the bitlines have split by 120 mV when sense enable crosses half of VDD, but the
       latch nodes by only 39 mV, and the offset testbench cannot see it.
     - The sense margin is about a third of what the rows claim
     - The amplifier closes its isolation devices two gates after sense enable and turns on its
       footer two gates later, with isolation devices twice as wide. The split is judged at the latch
       nodes (sl less slb) as the footer gate crosses half of VDD, in the search's read, the timing
       stages, the replica testbench and the model. The offset testbench ramps blb at the read's
       2.3 V/ns with every amplifier device in mismatch and takes its offset in the same quantity.
       Before the change the latch split was 18 to 50 mV at every corner, code and sort condition;
       after it, 117 mV or more at every code of every window (`make search-full` at commit 438712a,
       doc/notes, latch split behind the bitline split).
     - sa_offset (sigma of 30 samples at most 12 mV, now on the latch) and replica_split (at least
       100 mV, now on the latch, at the searched code and both edges of the window) at every corner
       in CI, and the search's criterion of six times 12 mV at every code. ``tests/test_latch.py``.
   * - R10
     - At sort the STRESS timing criterion changes no window, because halving the pulse moves the
       screen by under 4 mV of trip point against the 31 mV that -40 C moves it.
     - The screen screens nothing
     - In STRESS each write stack of col_io keeps only its weak foot (0.40/0.30 um), so the bitline
       stays some tens of mV above ground against the cell. A STRESS write then needs 39 to 62 mV more
       trip point than a normal one at every code and process at 1.08 V and 25 C, against a cold shift
       of 31 to 37 mV (cliffs testbench at commit 5ffe9b8, doc/notes, a STRESS write harder than the
       cold corner, which also compares a lower write level). The search's weakest cell must pass a
       STRESS write with the new driver. Reads at 105 C are not screened; the datasheet states the
       fall of the weakest cell's read margin from 25 C to 105 C and the row that covers it.
     - stress_screen_cold at sort on every process (screen testbench in CI), with -27.9 to -33.1 mV
       on the old driver and 10.9 to 25.7 mV on the new one at commit 1fe1402. The specification's
       STRESS pulse rows are kept. ``tests/test_stress_screen.py``.
   * - R11
     - The model scales its largest draw to exactly three sigma, so its agreement with the closed
       form cannot fail.
     - Hides a failure
     - Each die draws its own read, write and sense-amplifier offsets from its own seed, unscaled.
       The plusarg ``+pinned`` keeps the closed form's cells (weakest reader and writer at exactly
       three sigma, largest amplifier offset at six) for the model testbench's search.
     - The model testbench's search on 100 unpinned dies at every corner in CI (dies_code0 to
       dies_code7, dies_no_code), ``make die-yield`` over 1,000 dies a process (datasheet, What the trim
       buys), and ``tests/test_dies.py``.
   * - R12
     - At ss and 25 C, WE rising 27 or 55 ps after the CLK pin crosses half of VDD turns a read into a
       write, and no setup or hold time is stated.
     - A read turned into a write by clock skew
     - The setup and hold of CE, WE, A and D are measured by bisection on the access control with kit
       buffers at every corner (``make inputs``), stated in ``benches/input_timing.toml`` and the
       datasheet, and given to the controller's flow as output delays.
     - The rows inputs_wrong_at_stated and inputs_right_when_shorter at every corner (the stated
       windows sample correctly, and 30 % shorter they do not), ``tests/test_inputs.py``, and the
       flow's slack rows with the new output delays.
   * - B1
     - A screen row bounded at 0 mV would already be met by the inert screen (-0.8 mV).
     - The screen row would pass with the screen still inert
     - The row's bound is the smallest trip point that a normal write at -40 C flips within the
       normal pulse at the sort code (22.5 to 34.5 mV at commit 1fe1402), not 0 mV.
     - stress_screen_cold at sort on every process.
   * - B2
     - The model's flip time is linear in z, while the transistors' has a cliff near 26 mV of trip
       point, and the sense check is one flag per code for every die.
     - The model over dies passes dies that fail
     - A cell's flip time is a + c / (trip point less cliff), fitted through the nominal and the
       weakest cell's flips, and infinite at or below the cliff. A STRESS write has its own cliff. The
       cliffs are bisected on the weakest cell in the one-cell write of the trim search. A die holds 16
       amplifier offsets, and a column whose offset opposes the stored bit by more than the latch
       split reads wrong. Each die is searched at sort and run at its own process's corner only.
     - ``tests/test_dies.py`` (a cell 0.3 mV either side of its cliff, STRESS against normal, the flip
       time within 2 %, a column wrong in one polarity) and ``make die-yield``.
   * - B3
     - The ss checkerboard took 1,101 CPU-seconds, over the 15 minutes of one run, and a corner whose
       own code differs from the sort code ran 64 cycles twice.
     - Breaks CI
     - One checkerboard a corner at the code fused at sort. The corner's own code runs in
       ``make checker-own``, outside CI.
     - The checkerboard's CPU time a cycle in the README: 11.6 s at ss in the CI run of commit
       2f677da, and 12.1, 14.9, 13.6 and 12.6 s in the CI runs of commits b76cc43, 8507783, 976cd8c
       and 1bce616 (not kept; their work is in commit b6baf16), against 17.2 s at commit 816edf9. Only the
       fused code runs in CI. At sf, when its own code (5) differed from the fused one, ``make
       checker-own`` read 512 of 512 bits at code 5 (commit 8507783 (not kept; its work is in commit
       b6baf16)). Now ss is the one corner whose own code (5) differs from the fused one (4), and
       ``make checker-own`` has not been run there (signoff/pending).
   * - B4
     - replica_flip_ratio timed a nominal cell (0.13 ns at ss), while the weakest cell at ss, code 1
       needs 0.32 ns.
     - Costs margin, moves windows
     - The normal pulse is sized from the trim search's flip time of the weakest cell (z = 3) at the
       lowest code of the window, and replica_flip_ratio divides the normal pulse at the searched
       code by that flip time.
     - replica_flip_ratio at ss and sf: 11.07 and 11.29 in the CI run of commit f897b00 (schematic
       with the extracted bank), with the
       weakest cell's flip at the window's lowest code, code 2 (ss, 0.182 ns) and code 3 (sf,
       0.138 ns), and normal pulses at code 5 of 2.017 ns (ss) and 1.562 ns (sf).
   * - B5
     - The two planned work orders each held several re-timings of every whole-macro row besides the
       drawing of blocks, and neither fitted one session.
     - Neither fits one session
     - CI and the input timing came first, with no block drawn, and the margin repairs (R9 to R11,
       B1, B2) second. The array, the periphery and replica, and last the views and modes follow.
     - The order of the work. The CI run recorded in the README is the one before any further
       drawing.
