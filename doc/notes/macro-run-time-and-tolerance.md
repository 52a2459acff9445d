# Whole-macro runs too slow, then unstable at a coarser tolerance

The first read-access run of the whole macro (5 cycles after a 40 ns settle) took 491 s of CPU at
tt, because the 20 ps print step also capped the internal step, and the same at a 1 ns print step
still took 169 s. Almost all of it (156 s) was device evaluation of about 2,400 PSP transistors.
KLU in place of Sparse cut the operating point from 1,574 to 323 iterations. At reltol 1e-3 the run
took 94 s, with access times within 1.5 % of the run at 1e-4.

The checkerboard at reltol 1e-3 then stopped 0.5 ns after the first clock edge that followed the
200 ns settle, with "timestep too small" in a kit buffer. Relaxing abstol to 1e-10 A and vntol to
10 uV as well made it run through (44.7 s for the first 230 ns, where reltol 1e-4 took 73.8 s). The
whole-macro testbenches now set these three options after the kit's header. The checkerboard takes
851 s at tt, 874 s at ff and 1,094 s at ss (checker testbench, schematic), the last over the
15 minutes of *sram16x16 architecture* (Budgets, Simulation time).

In a later sign-off run the checkerboard at ss stopped the same way at 581.8 ns, with abstol and
vntol relaxed as well. The whole-macro testbenches now repeat a run that stops on its time step at
the kit's tolerances (reltol 1e-4), and take nothing from the stopped run. The checker testbench is
given 90 minutes, because a repeated run at ss costs the time of both.
