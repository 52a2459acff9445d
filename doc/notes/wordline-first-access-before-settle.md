# Word line slow on accesses right after power-up

The first version of the wordline testbench started its code 0 pass 50 ns after the supply ramp
ended. At ss, VWL was still at 0.68 V instead of 0.83 V, and the word line took 0.88 ns from wlen
to half of VWL, over the 0.70 ns that the access budget allows for decode and word line.

VWL needs about 130 ns after the ramp to come within 1 mV of its level at ss (levels testbench,
ss, schematic), because the tap switch conducts only once VDD is well above its threshold and
the hold capacitor then charges through the tap resistance. This is inside the 10-cycle settle
that the macro requires after power-up, so the circuit is unchanged. The testbench now starts its
first pass 250 ns after the ramp, and the delay at ss and code 0 is 0.52 ns.
