# Checkerboard CPU time a cycle

The checkerboard at ss took 1,101 CPU-seconds, 17.2 s a cycle, in the CI run of commit 816edf9,
and the aim was at least 40 % less a cycle. The control and the replica were changed in three
ways: the word-line enable now ends straight from the replicas, precharge is held off by two slow
stages in place of ten inverters, and the write replica's capacitor is 6.5 by 6.5 um instead of
9 by 9 um, so the normal write pulse at ss and code 4 is 2.1 ns instead of 3.0 ns. The full
checkerboard at ss then read 512 of 512 bits in 776 CPU-seconds, 12.1 s a cycle, or 30 % less
(`signoff sim signoff/sram16x16.toml checker --corner ss` at commit db6482f (not kept; its work is in commit b6baf16), schematic with the
extracted bank, on a machine shared with other runs). The aim is not met.

The runs below used a copy of the checkerboard testbench's deck cut to four writes and four reads
after the power-up, run by hand with ngspice's `acct` option at ss and code 4 (schematic with the
extracted bank). Time points are counted from the rising edge of each cycle.

| Deck | Transient iterations | Time points | Rejected | Accepted a cycle |
|---|---|---|---|---|
| commit a37c5b8 | 8,446 | 1,571 | 379 | 127 |
| commit a37c5b8 with the 6.5 um capacitor only | 7,458 | | | |
| commit 2d32638 (not kept; its work is in commit b6baf16) | 6,657 | 1,444 | 315 | 120 |

The iterations fell by 21 % but the accepted time points by only 5 %, and the smaller capacitor
alone saved 12 % of the iterations. So the slow fall of the replica bitline, which the ratioed
detector follows through its high-gain region for most of the pulse, costs few time points but
many iterations. The capacitor cannot shrink much further,
because the STRESS pulse ratio at sort is already 0.552 at ff and fs against the limit of 0.6.
Starting the word-line enable and the precharge release from the latch node two gates earlier
changed nothing (6,682 iterations), and was not kept.

About 48 of the 120 accepted points of a cycle fall in the 0.4 ns after the rising edge of CLK
(the clock buffers and the input latches closing) and in the half period after its falling edge
(the latches opening and the inputs changing). Neither can be moved by the access path, so the
remaining gain must come from the replicas and the decoder. A faster release of the row in the
decoder and the word-line bank would shorten both the write loop and the read's bitline swing.
