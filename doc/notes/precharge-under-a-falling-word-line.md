# Precharge under a falling word line

The ten-inverter delay that held precharge off after the access pulse was replaced by two
inverters of longer channel, so that each access has eight fewer gate transitions in series. With
a channel length of 0.26 um the two stages were too short once the word-line enable ended straight
from the write replica. In a write at ss and code 4, precharge started 3.39 ns after the clock
edge while the row's word line was still at 0.44 V, half of its high level, and the bitlines were
pulled up under an open row.

The stages now have a channel length of 0.39 um. In the same write the word line is at 0.04 to
0.06 V when precharge starts, and in a read it is below 0.01 V. The precharge delay still tracks
the decoder and the word-line driver only through the process, because the control has no input
from the replica word line and its ports stay as they are.

The figures come from a copy of the checkerboard testbench's deck cut to four writes and four
reads, run by hand with ngspice at ss and code 4 (schematic with the extracted word-line bank),
first with the shorter stages and then at commit 2d32638 (not kept; its work is in commit b6baf16).
