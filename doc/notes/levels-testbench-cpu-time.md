# Levels testbench over its CPU target

The levels testbench takes about 28 s of CPU at tt, against a target of about 10 s, and it runs
inside every trim search.

The first version took 75 s for the first 400 ns, because a 20 ps print step also capped the
internal time step. With a 1 ns print step, a 5 ns maximum step, the ten pulses of each code
written as one repeating PWL slot (no idle clock edges) and reltol at 1e-3 in this deck alone, it
takes 28 s for the full 2.82 us. The levels at reltol 1e-3 agree with a run at 1e-4 within 0.1 mV
(tt, schematic).

What remains is set by the testbench itself. Eighty pulses (ten at each of eight codes) cost about
45 time points each, and every Newton iteration evaluates about 240 PSP devices (the bank, the
16-cell word-line load and the input buffers) at about 1.7 ms. KLU instead of Sparse gave no gain
here. Reaching 10 s needs fewer pulses per code or a lighter word-line load, and either changes
what the testbench measures, so neither was done.
