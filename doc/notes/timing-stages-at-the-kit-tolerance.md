# Timing stages at the kit's tolerance

The search's write loop holds no cell and runs at reltol 1e-3, which halves its time. The model's
timing-stage testbench first ran at that tolerance too. It holds one column of cells, and at ss,
code 0, the solver flipped the idle, just-written cell of that column between two accesses, in one
large time step with its word line off. This is the same artefact as in the note on the relaxed
tolerance of the checkerboard. The timing stages now run at the kit's reltol (1e-4).
