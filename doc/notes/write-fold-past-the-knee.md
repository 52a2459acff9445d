# Write fold sweep runs past the knee at sf

At sf, 1.08 V and -40 C the write deck of the trim search took 7 minutes. Its forced node was
swept down to 0.45 VDD, below the point (about 0.52 VDD there) at which no bitline level can hold
it, so every cell's bitline jumped to the bound of its source and each jump sent ngspice into gmin
stepping. The minimum of the bitline level, which is the trip point, lies between 0.66 and 0.76
VDD at every corner. The sweep now stops at 0.60 VDD, and the search fails if the minimum is not
inside the sweep.

The figures in this note come from schematic simulations, in the testbench runs it names.
