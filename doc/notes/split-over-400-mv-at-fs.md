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

## Word-line enable gate on sae_n

The word-line enable gate (XW1) now ends a read's word line from sae_n, which adds about 4 um of
gate to that node. In the CI run of commit b76cc43 (not kept; its work is in commit b6baf16) the largest split at fs, code 7, rose to
400.1 mV and missed the replica_split_max row, while the smallest split at ss was 144 mV. A wider
sense-enable driver PMOS (24 um) loads sae_n further and gave 487 mV at fs. The NMOS of the gate
that drives sae_n (XSS) sets when sense enable fires, and the split follows it steeply
(`signoff sim signoff/sram16x16.toml replica --corner fs,ss` on copies of that commit, schematic
with the extracted bank):

| XSS NMOS | Largest split at fs | Smallest split at ss |
|---|---|---|
| 2.00 um | 400.1 mV (CI run) | 144.3 mV (CI run) |
| 2.30 um | 343.0 mV | 126.2 mV |
| 2.45 um | 317.1 mV | 114.2 mV |
| 3.00 um | 248.8 mV | 73.4 mV |

The gate now has 2.3 um, which leaves 57 mV below the 400 mV bound at fs and 26 mV above the
100 mV bound at ss.
