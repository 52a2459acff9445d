# Precharge released before sense enable

The first column testbench let PRE_N fall 0.2 ns after the word line and SAE rise 0.3 ns after
it. The precharge devices had restored both bitlines before the sense amplifier was isolated, so
the split at SAE read 61 mV at tt although the bitline had moved by more than 1 V.

PRE_N must fall only after SAE has risen and the isolation devices are off. The testbench now
lets PRE_N fall 0.5 ns after the word line, 0.2 ns after SAE, which is the order of the access
sequence in the architecture.

The figures in this note come from schematic simulations, in the testbench runs it names.
