# Singular first solution of a flip run at -40 C

With the STRESS write feet in col_io, a one-cell flip run of the weakest cell at sf, 1.08 V and
-40 C stopped at its initial solution with "singular matrix" on the noise node of the upper write
device, whose gate (write enable) is low at the start. Gmin stepping completed and the run went on,
but the search's run of the deck treated any singular-matrix message as a failure. The flip runs now
accept a singular matrix that gmin stepping gets past, as the search's write loop and timing stages
already did. Every other ngspice error still fails the run.
