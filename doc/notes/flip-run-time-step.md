# One-cell flips at ngspice's default time step

The trim search's one-cell write runs used ngspice's default cap on the time step, a fiftieth of
the 10.35 ns run, about 0.2 ns. Near the write cliff the weakest cell's verdict and its flip time
then followed the step sequence rather than the circuit. In a ladder of weakest cells with their
trip points moved by a source in series with the written bitline (tt, 1.08 V, 25 C, code 4, STRESS
driver of this branch, schematic), the smallest trip point that flipped was 68.5 mV at the default
cap, 71.5 mV at a cap of 0.05 ns, and 72 mV at 0.02 and at 0.01 ns. Flip times away from the cliff
came out about 10 % short at the default cap (0.448 against 0.503 ns at 79 mV). The same effect
explains why the full search found no flip of the weakest cell at sf, code 1 (28.3 mV of write
margin), where a capped run flips it in 0.97 ns.

The flip runs now cap the step at 0.02 ns. To keep their cost, they stop 4 ns after the word line
starts to rise instead of 10.35 ns: no cell flipped later than 1.6 ns in any ladder around the
cliff, because the held side's bitline has been discharged by then, and the verdicts in 4 ns and
in 10 ns were the same (tt and sf at 1.08 V and 25 C, ss at 1.08 V and -40 C).

Because the normal flip of the weakest cell came out about 10 % short, the replica_flip_ratio row,
which divides the normal pulse by that flip, read about 10 % high before this change.
