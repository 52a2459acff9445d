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

The solver alone does not bring the checkerboard under 25 CPU-minutes a corner. The rest has to
come from the circuit, by fewer gate transitions in series on each clock edge.
