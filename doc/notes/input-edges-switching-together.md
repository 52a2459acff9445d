# Input edges switching together

The inputs testbench first checked the stated windows of A and D in the same cycle as the WE pulse,
so that WE, two address and two data inputs changed at the same instant. At sf (`signoff sim
signoff/sram16x16.toml inputs --corner sf`, commit 8620915 (not kept; its work is in commit b6baf16), schematic) six edges were sampled
wrongly, all with their level arriving after the edge. WE rose 48.8 ps after the CLK pin, 3 ps
earlier than its stated setup of -52 ps allows, and the write enable came 140 ps late. A0 and D0
rose 51.3 ps after the CLK pin, at their stated setup of -51 ps, and their latches kept 0. The
bisection had found each of these edges right at -54 to -55 ps, with fewer inputs changing near it.

The input latches share the clock nodes ck and ckb2, and the gate capacitance of their input
transfer gates couples each input edge into them. Five edges at once move the latches' closing
enough to shift a setup by several ps at sf.

The window run then gave A and D a read of their own, with CE and WE steady, as in the search. At
sf (commit d77589c (not kept; its work is in commit b6baf16)) A0 and D0 rising 52.5 ps after the CLK pin still kept 0, while A1 and D1 fell at
the same instant, although the search had found the rising edge right at -53.8 ps with the falling
one far from it. The stated figures therefore carry a guard of 5 ps over the measured ones instead
of 2 ps, while the holds are still measured with their lead 2 ps after the measured setup, which is
later than the stated one.

The figures are not measured with all 22 inputs changing at once. The controller's flow takes the
largest setup (-21 ps, at ff) and the largest hold (235 ps, at ss) over every corner, which lie
about 27 ps and 60 ps beyond the sf figures.
