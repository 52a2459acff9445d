# Read bitline swings to the rail after sense enable

The read word line stayed high about 1.1 ns after sense enable at ss, so that one bitline of each
column was discharged to ground in every read. The word-line enable is now ended by sae_n, the
gate that drives sense enable, instead of through the access-pulse latch. The word line then
falls 0.72 ns after sense enable at ss and code 4, but the bitline still reaches ground (its
lowest level is about -0.01 V).

A read bitline moves about 1.5 mV/ps at ss, from 0.96 to 0.42 V in the 0.3 ns after sense enable,
and the row decoder and the word-line driver take about 0.56 ns from the fall of wlen to the fall
of the word line. Nothing in the control can end the word line sooner. A read that stops short of
the rail needs a faster release of the row in the decoder or the bank.

The figures come from a copy of the checkerboard testbench's deck cut to four writes and four
reads, run by hand with ngspice at ss and code 4, at commit 2d32638 (not kept; its work is in commit b6baf16) (schematic with the extracted
word-line bank).
