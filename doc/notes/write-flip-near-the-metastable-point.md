# Write flip near the metastable point

At sf, code 1, the weakest cell's trip point lies only a few millivolts above zero, and the
one-cell write flips it slowly through its metastable point. There the flip testbench of the
search stopped on its time step at the kit's reltol. The search now repeats that run at reltol
1e-3, which gives flip times up to 15 % short, and says so in its log. Code 1 still passes at sf by 0.41 ns against the STRESS pulse.

At ss, code 0, the weakest cell's trip point lies 2.3 mV above zero, and it does not flip within
10 ns. The search therefore fails code 0 at ss, and the window there is codes 1 to 7. The returned
code stays 4.
