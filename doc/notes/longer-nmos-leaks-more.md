# Longer NMOS channels leak more

The array misses the stretch row on standby leakage at ff, 1.32 V and 105 C. The leak testbench
gave 3.71 nA per bit for the first cut (sign-off run of commit 0f1fa00) and 3.69 nA per bit for the
re-balanced cell (`signoff sim signoff/sram16x16.toml leak --corner ff` at commit b27c0e7), against
at most 1.5 nA.

Longer channels do not help the NMOS devices, which carry most of the current. A one-cell
transient at ff was run on a cell of nearly the chosen sizes (pull-down 0.34 µm, access device
0.36 µm, pull-up 0.15/0.16 µm), holding q high with the word line low and the bitlines at VDD. The
cell's supply current was 2.4 nA with the pull-down 0.13 µm long, 3.1 nA at 0.15 µm, 4.4 nA at
0.18 µm and 9.7 nA at 0.30 µm. The bitline current rose from 1.2 to 3.2 nA when the access device
went from 0.13 to 0.18 µm long. In this model the off-state current of sg13_lv_nmos rises with the
channel length. A longer pull-up does help, and going from 0.16 to 0.26 µm cut the supply current
from 2.4 to 1.8 nA. But the pull-up cannot grow much past 0.16 µm without breaking the trim search
at ff (see the note on the first-cut bitcell), and it carries the smaller share.

The NMOS devices therefore stay at the minimum length, and the row stays missed. The one-cell
transients were run outside the repository and are not committed. All figures come from schematic
simulations.
