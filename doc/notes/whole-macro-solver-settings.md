# Solver settings of the whole-macro testbenches

The checkerboard is the longest run of the project, and its cost is almost all device evaluation of
about 2,500 PSP transistors. The settings below were compared on an 8-cycle copy of the checker
testbench (four writes and four reads after the 200 ns settle, first cut of commit 2e1ecaa,
schematic), run by hand with ngspice's `acct` option. Iterations are given because the CPU seconds
of that study were taken on a loaded machine.

| Setting | Corner | Transient iterations | Reads | Access time of the three reads |
|---|---|---|---|---|
| gear, reltol 1e-4 | tt | 11,649 | 64 of 64 bits | 1.709, 1.800, 1.709 ns |
| trapezoidal, reltol 1e-4 | tt | 8,694 | 64 of 64 bits | 1.714, 1.802, 1.715 ns |
| gear, reltol 1e-3 | tt | 5,889 | 64 of 64 bits | 1.727, 1.821, 1.728 ns |
| trapezoidal, reltol 1e-3 | tt | 4,151 | 64 of 64 bits | 1.751, 1.862, 1.723 ns |
| trapezoidal, reltol 3e-4 | tt | 6,643 | 64 of 64 bits | 1.694, 1.784, 1.694 ns |
| gear, reltol 1e-3, trtol 20 | tt | 2,844 | 32 of 64 bits | wrong reads |
| gear, reltol 1e-4 | ss | 12,681 | 64 of 64 bits | 2.993, 3.145, 2.996 ns |
| trapezoidal, reltol 1e-4 | ss | 9,806 | 64 of 64 bits | 3.021, 3.165, 3.017 ns |
| gear, reltol 1e-3 | ss | stopped at 222 ns | | time step too small in a kit input buffer |
| trapezoidal, reltol 3e-4 | ss | stopped at 322 ns | | time step too small in a kit input buffer |

abstol (1 pA) and vntol (1 uV) were kept at the kit's values in every case, because a looser abstol
lets idle cells flip (see the note on the relaxed tolerance). A vntol of 10 uV saved under 5 % of
the iterations and left the access times unchanged.

Trapezoidal integration at reltol 1e-4 is the only faster setting that runs through at ss. It
needs about a quarter fewer iterations than gear, and it moves the access time by 0.1 to 0.4 % at
tt and by 0.6 to 0.9 % at ss, within the 2 % allowed. Every looser reltol either stopped at ss or
moved the access time by more than 2 % (2.5 % and 3.5 % at reltol 1e-3). The whole-macro
testbenches therefore run trapezoidal at reltol 1e-4, and repeat a run with gear where it stops on
its time step. The full 64-cycle checkerboard at ss with this setting read 512 of 512 bits in
69,833 transient iterations (2,173 CPU-seconds on the loaded machine, schematic, first cut).

The maximum time step of these testbenches is now 2.5 ns. Between the clock edges ngspice otherwise
takes one point a nanosecond, about a tenth of the points of a cycle.

## Truncation-error factor and node shunt

A second study used the same 8-cycle copy with the re-balanced cell and the retimed read (commit
2a52d71, schematic, code 4), run through `signoff sim` with ngspice's `acct` option. The reference is
gear at the kit's tolerances. The access times are those of the three reads of each run, of which the
table gives the first (the other two move alike).

| Setting | Corner | Transient iterations | Reads | First access time | Against gear |
|---|---|---|---|---|---|
| gear, reltol 1e-4 | tt | 11,471 | 64 of 64 bits | 1.1708 ns | |
| gear, reltol 1e-4 | ss | 12,801 | 64 of 64 bits | 1.9501 ns | |
| trapezoidal, reltol 1e-4 | tt | 8,538 | 64 of 64 bits | 1.1678 ns | -0.3 % |
| trapezoidal, reltol 1e-4 | ss | 9,668 | 64 of 64 bits | 1.9452 ns | -0.3 % |
| trapezoidal, trtol 14 | tt | 6,719 | 64 of 64 bits | 1.1715 ns | +0.1 % |
| trapezoidal, trtol 14 | ss | 8,070 | 64 of 64 bits | 1.9499 ns | 0.0 % |
| trapezoidal, trtol 25 | tt | 5,920 | 64 of 64 bits | 1.1749 ns | +0.4 % |
| trapezoidal, trtol 25 | ss | 7,095 | 64 of 64 bits | 1.9359 ns | -0.7 % |
| trapezoidal, trtol 25 | ff | 5,592 | 64 of 64 bits | 0.8378 ns | |
| trapezoidal, trtol 25 | fs | 5,619 | 64 of 64 bits | 1.0152 ns | |
| trapezoidal, trtol 40 | tt | 5,274 | 64 of 64 bits | 1.1850 ns | +1.2 % |
| trapezoidal, reltol 2e-4, trtol 14 | ss | stopped | | | time step too small |
| trapezoidal, chgtol 1e-13 | tt | stopped | | | time step too small |

Every setting not listed as stopped kept reltol 1e-4, abstol 1 pA and vntol 1 uV. A larger itl4 (40)
changed nothing, so the rejected points are rejected for their truncation error, not for Newton.

At trtol 25 two runs at ss still stopped on their time step, both in the kit's CLK input buffer
(node xb_clk.net1) about 2.6 ns after a rising edge, while its input was flat: a 4-cycle copy after
the 200 ns settle (trapezoidal) and the 8-cycle copy (gear, trtol 25). The node sits at a rail with
both of its transistors far from conduction, and Newton found no solution there. With a 1 Tohm shunt
on every node (`rshunt=1e12`) both runs went through, and the 4-cycle copy read 32 of 32 bits with an
access time of 1.9371 ns (-0.7 % against gear). The shunt draws 1 pA at 1 V, far below the current of
any device that holds a node.

The whole-macro testbenches now run trapezoidal at trtol 25 with the shunt, and repeat a run that
stops with gear at the default trtol. Against gear at the kit's tolerances this needs about 45 %
fewer iterations and moves the access time by under 1 %. The full 64-cycle checkerboard with this
setting is recorded in the README's results.

## Operating point

The checker and access testbenches start from a supply ramp of 100 ns with no node preset, as the
startup run does, instead of an operating point of the whole macro, which needs gmin stepping
(about 35 s of CPU). On the 4-cycle copy at ss after a 200 ns settle the ramp cut the analysis from
111.0 to 87.2 s (trapezoidal, loaded machine). Each cell then powers up in a state of its own, and
the checkerboard's complement pass still flips every cell.

## Input timing

The inputs of the whole-macro testbenches change as CLK falls, and that edge takes about a fifth of
a cycle's time points. On the 8-cycle copy at tt (commit 4f8d512, trtol 25, from a supply ramp)
the inputs were moved to 1 ns after the previous rising edge, where the latches are closed and the
access is busy anyway. The run needed 6,739 transient iterations against 6,429, and read 64 of 64
bits with the same access times, so the inputs stay where they are: the latches still pass the new
values, and their transitions still follow CLK's fall.

## Settings tried against the CPU budget

A third study used the 8-cycle copy again (commit 0746602, code 4, from a supply ramp, schematic
with the extracted bank), run by hand with `acct`, and full runs through `signoff sim` where marked.

| Setting | Corner | Transient iterations | Outcome |
|---|---|---|---|
| trapezoidal, trtol 25 (adopted) | tt | 6,429 | reference |
| trapezoidal, trtol 25 (adopted) | ss | 8,446 | reference |
| reltol 2e-4, trtol 12.5 | tt | 6,323 | no gain |
| reltol 2e-4, trtol 25 | tt, ss | | stopped on its time step (nodes a2, xb_ce.net1) |
| itl4 25 | tt, ss | 6,429, 8,446 | no change |
| trtol 40 | tt | 5,508 | stopped at ss (xb_clk.net1) |
| maximum step 10 ns | tt, ss | 6,458, 8,340 | no gain |
| maximum step 5 ns | tt | | stopped during the supply ramp (node clk) |
| trtol 40, xmu 0.4 | tt, ss | 6,180, 7,128 | |
| trtol 60, xmu 0.4 | tt, ss | 5,717, 6,333 | full runs: the checkerboard at ss read 280 of 512 bits; tt, sf and the power run stopped on their time step |
| trtol 60, xmu 0.3 | ss | | stopped (xb_clk.net1) |

So the setting stays at trtol 25, and no faster one is adopted: the only one that saved more than
a tenth read wrong bits over the full run. Eight copies of a 4-cycle run on the 8 cores took 64 to
67 CPU-seconds each against 68 alone, so running the CI's benches side by side does not inflate
their CPU time.

The kit's CLK buffer still stops some trapezoidal runs on its time step, and where it does follows
the step sequence. The startup run at ss stops at 342.6 ns (node xb_clk.net1) and was repeated
with gear at about 1.5 times the cost. On that deck a shunt of 100 Gohm on every node
(`rshunt=1e11`, 10 pA at 1 V) and xmu 0.49 each ran through, while gmin 1e-11, trtol 20 and vntol
0.1 uV stopped at the same point. A checkerboard run that also carried the startup run's mode
changes between its first writes and their reads (to save the startup run) read 512 of 512 bits and
256 of 256 after the mode changes at tt, ff, sf and fs, but stopped at ss with the 1 Tohm shunt; with
100 Gohm it stopped at ff instead. So the checkerboard keeps its program, the startup run stays, and
a run that stops is repeated first with the other shunt, then with gear. The shunts of all nodes of
the macro draw about 30 nA together at 100 Gohm, against the 222 uA supply current.

The model testbench's timing stages were also tried at the whole-macro setting (trapezoidal, trtol
25) instead of gear: 1,958 against 3,518 Newton iterations at tt, with stage delays within 2 %. But
in the model testbench at ss (`signoff sim signoff/sram16x16.toml model --corner ss` on commit 049e48b
with the flip retry added, schematic with the extracted bank) the model's access time then came out
7.15 % above the transistors' instead of 4.21 %, so the stages stay at gear.

The control testbench's run now takes steps of up to 100 ps instead of 10 ps (every delay within
1.4 %, half the CPU time), and the offset testbench's runs steps of up to 50 ps instead of 5 ps (the
30 offsets at tt within the bisection's 0.13 mV). The one-cell write run of the model testbench at
ss stopped on its time step at reltol 1e-4 and at 1e-3 once the search's levels run changed, and now
gets a third try at reltol 3e-4, which ran through.

## Trapezoidal ringing in the kit's input buffers

The startup run at ss stopped on its time step at 342.6 ns, 2.6 ns after a rising edge of CLK,
with ngspice naming the inner node of the kit's CLK buffer (xb_clk.net1). A copy of its deck cut at
360 ns, run by hand with that node saved (commit 112f90e (not kept; its work is in commit b6baf16), schematic with the extracted bank), shows
what happens there. From 340.5 ns on, while the buffer's input sat flat at VDD, net1 alternated from
one time point to the next between +503 and -376 uV, decaying to +-155 uV and no further. This is
the undamped point-to-point ringing of the trapezoidal rule on a node whose time constant (a few
picoseconds, the on NMOS into the next stage's gate) lies far below the step. The node rings across
0 V, so the drain voltage of its on NMOS changes sign at every point, and the run stopped where
Newton found no solution at one of them.

`xmu` below 0.5 mixes backward Euler into the trapezoidal rule and damps the ringing. It moved the
stops but did not end them:

| Deck (commit) | xmu | Outcome |
|---|---|---|
| startup at ss, 1 Tohm (112f90e) | 0.5 | stopped at 342.6 ns (xb_clk.net1) |
| startup at ss, 1 Tohm (112f90e) | 0.49 | ran through, 125 CPU-seconds, measures within 26 mV of the 100 Gohm run |
| 8-cycle checkerboard at ss, 1 Tohm (112f90e) | 0.49 | 8,349 iterations against 8,446 at 0.5, 64 of 64 bits |
| checkerboard at tt, 1 Tohm (3e5c5ba, `make`; not kept, its work is in commit b6baf16) | 0.49 | stopped at 521.7 ns (xb_clk.net1), where net1 still rang at +-20 uV |
| the same deck cut at 540 ns | 0.45 | stopped at 361.7 ns (xb_clk.net1) |
| the same deck cut at 540 ns | 0.40 | ran through to 540 ns |

The checkerboard at tt had run through at xmu 0.5 in every CI run, so a setting that ends every
stop has not been found. The gear runs of the earlier study stopped at the same node, and so did
runs with gmin 1e-11, so the damping alone is not the cure. xmu 0.4 was not tried on the full runs
at every corner, which a tolerance needs before it is adopted (finding R6). The whole-macro
testbenches keep xmu 0.5 and the retry with the other shunt and with gear, and a repeated run now
keeps the stopped run's deck and log beside its own (NAME_retry1.sp), so that CI's logs show each
one.

## Truncation-error factor 35

A fourth study compared settings on full runs through `signoff sim` (commit b6baf16 with ngspice's
`acct` option added, schematic with the extracted bank). The reference for the access time is gear
at the kit's tolerances.

| Setting | Access time at tt | At ss | Iterations of the access run, tt and ss |
|---|---|---|---|
| gear, reltol 1e-4 | 1.1840 ns | 1.9686 ns | 7,618 and 8,211 |
| trapezoidal, trtol 25 (the setting before) | 1.1875 ns (+0.30 %) | 1.9600 ns (-0.44 %) | 4,012 and 4,480 |
| trapezoidal, trtol 35 | 1.1923 ns (+0.70 %) | 1.9555 ns (-0.67 %) | 3,677 and 4,307 |
| trapezoidal, trtol 40 | 1.1954 ns (+0.96 %) | 1.9611 ns (-0.38 %) | 3,597 and 4,406 |
| trapezoidal, trtol 40, xmu 0.4 | 1.1729 ns (-0.94 %) | 1.9056 ns (-3.20 %) | 3,400 and 4,112 |

(`signoff sim signoff/sram16x16.toml access --corner tt,ss`.) The full checkerboard at ss took 47,485
transient iterations (10,354 time points) at trtol 25 and 41,476 (7,909) at trtol 40 with xmu 0.4,
and with the latter all five corners read 512 of 512 bits with no stop. That setting moves the
access time at ss by 3.2 %, over the 2 % allowed, and is not used.

trtol 35 moves the access time by under 1 % at both corners. The full checkerboard with it (and the
changed trim decision) read 512 of 512 bits at all five corners, with no run stopped on its time step
(`signoff sim signoff/sram16x16.toml checker --corner tt,ss,ff,sf,fs`, on the work of commit 5c2f793
before its flip deck went back to all codes, schematic with the extracted bank, five runs side by side). Its ngspice
runs took 666, 741, 628, 683 and 621 CPU-seconds at tt, ss, ff, sf and fs, against 821 s at ss with
trtol 25 on the same machine in the same hour. The whole-macro testbenches now run trapezoidal at
trtol 35. trtol 40 alone stopped at ss in the third study and was not tried on full runs again.
