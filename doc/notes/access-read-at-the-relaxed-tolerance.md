# Access testbench read nothing at sf at the relaxed tolerance

With the new self-timing the access testbench at sf (commit da946f0, `signoff sim`, schematic)
stopped with both of its measures failed: Q of bit 15 neither rose in the read of 0xFFFF nor fell
in the read of 0x0000 that followed. The testbench ran at reltol 1e-3, abstol 1e-10 A and vntol
10 uV, and it repeats a run at the kit's tolerances only when ngspice stops on its time step, so
the failed measures ended the run.

The same deck at the kit's tolerances (reltol 1e-4, abstol 1 pA, vntol 1 uV, run by hand,
schematic) read both values, with sense enable 1.06 ns after CLK at a split of 165 mV, sense enable
high for 1.58 ns, Q at 1.42 and 1.53 ns. The circuit is not marginal there, so the failure came
from the loose abstol, as in the checkerboard runs of finding R6. The access testbench now runs at
the kit's tolerances alone, like the checker and replica testbenches.
