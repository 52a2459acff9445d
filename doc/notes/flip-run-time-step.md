# One-cell flips at ngspice's default time step

The trim search's one-cell write runs used ngspice's default cap on the time step, a fiftieth of
the 10.35 ns run, about 0.2 ns. Near the write cliff the weakest cell's verdict and its flip time
then followed the step sequence rather than the circuit. In a ladder of weakest cells with their
trip points moved by a source in series with the written bitline (tt, 1.08 V, 25 C, code 4, STRESS
driver of commit c2588b9, schematic), the smallest trip point that flipped was 68.5 mV at the default
cap, 71.5 mV at a cap of 0.05 ns, and 72 mV at 0.02 and at 0.01 ns. Near the cliff the flip times
came out up to about 10 % short at the default cap (0.448 against 0.503 ns at 79 mV). Away from
the cliff the cap changes little: the weakest cell's normal flip at ss, code 1, went from 0.3287 to
0.3309 ns, and at sf and sort, code 1, from 0.2287 to 0.2313 ns (`make search-full` at commit
310cd60 and at commit c2588b9, whose normal write feet differ slightly, schematic).

The flip runs now cap the step at 0.02 ns. To keep their cost, they stop 4 ns after the word line
starts to rise instead of 10.35 ns: no cell flipped later than 1.6 ns in any ladder around the
cliff, because the held side's bitline has been discharged by then, and the verdicts in 4 ns and
in 10 ns were the same (tt and sf at 1.08 V and 25 C, ss at 1.08 V and -40 C).
