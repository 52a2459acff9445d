# Split over 400 mV at fs

With a detector of 1.2/0.6 um and a sense-enable driver of 6/12 um, the replica testbench gave a
split of 425 mV at fs, code 7, the top of the window, against 145 mV at ss, code 0 (`signoff sim`
of the replica testbench at commit ef57547, schematic). At fs the cells are fast and the PMOS
devices slow, and the two rising edges between the sense replica and sense enable (the detector
output and sense enable itself) are pulled up by PMOS devices. The read bitline therefore moves
further before sense enable at fs than at the other corners.

The detector PMOS was widened to 2.4 um, which also raises its threshold, and the sense-enable
driver PMOS to 18 um. In single-read decks run by hand (reduced replica deck, schematic) the split
then fell to 343 mV at fs, code 7, while it fell only to 142 mV at sf, code 1, and 130 mV at ss,
code 0. Twelve sense cells instead, tried the same way, still gave 382 mV at fs, code 7, because
they shorten the part of the delay that tracks the cells and leave the PMOS edges as they are.
The replica testbench with every column's periphery then gives 211 to 348 mV at fs and 119 to
209 mV at ss (`signoff sim` at commit dd0d726, schematic).
