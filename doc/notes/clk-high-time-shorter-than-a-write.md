# CLK high time shorter than a write

The README asked for CLK to stay high for at least the access time (4 ns), because the input
latches open again when CLK falls. The timing-stage testbench of the model (a read and then a
normal write of the whole control, decoder, bank, replica and two columns) showed that at ss and
code 0 the normal write's word line falls about 6 ns after the rising edge (write pulse 4.79 ns in
the parameter file of `signoff sim signoff/sram16x16.toml model --corner ss` at commit 50e9704,
schematic with the extracted bank).
In a block testbench with CLK high for only 5 ns, WE changed to read while the write pulse was
still on, and sense enable fired inside the write.

A read ends long before 4 ns, but a write is timed by the write replica, whose discharge is made
long on purpose so that STRESS can shorten it. The README and the datasheet now ask for at least
8 ns of CLK high time, which the 10 ns high phase at 50 MHz and 50 % duty meets. Every testbench
of the whole macro runs at 50 % duty.

The write pulse is now ended straight from the write replica and sized against the trim search's
weakest cell, so the slowest write (ss, code 0) ends its word line 4.6 ns after the rising edge,
and the sense replica, which every access discharges, is restored 4.9 ns after it. A read flag
latched before that would fire sense enable at the end of the write. The README and the datasheet
now ask for at least 6 ns of CLK high time (copy of the checkerboard deck with one write and one
read, run by hand with ngspice at ss and code 0 on commit 2d32638 (not kept; its work is in commit b6baf16), schematic with the extracted
bank).
