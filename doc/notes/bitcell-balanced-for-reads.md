# First-cut bitcell balanced for reads

The first cut of sram_half had a pull-down of 0.36 µm, an access device of 0.24 µm and a pull-up
of 0.15/0.13 µm (beta 1.5), the balance of a cell that must read at a full-VDD word line. With the
trimmed word line that balance is wrong. The trim search found no code that fails a read at any
corner. Even fs at code 7 kept 149 mV of SNM less three sigma, so every window was bounded by
writes alone, with codes 0 to 7 passing at tt, ff and fs, 2 to 7 at ss and 3 to 7 at sf. The
middle-code rule then returned code 5 at ss and sf, and the worst margin after trim was the write
trip point at sf and code 5, 153 mV less three times 21.9 mV, or 87 mV. A word line fixed at
code 7 would have left at least 149 mV at every corner, so the trim cost margin instead of adding
it.

The cell was re-balanced toward writes. The access device is now 0.36 µm wide, the pull-down
0.35 µm, and the pull-up 0.15 µm wide and 0.16 µm long. The search now returns code 4 at every
corner, with the window 1 to 7 at sf and 0 to 7 elsewhere. The worst margin after trim is
143 mV (write at sf), with 144 mV of read margin at ff and 147 mV at fs. The README's margin table
lists every code.

The pull-up cannot be made much weaker with the search as it is. The search finds the write trip
point as the minimum of the bitline level while it forces the written node down to 0.60 VDD. A
weaker pull-up lowers that minimum at ff and code 0, where the held half trips latest, and already
in the first cut the worst mismatch step put it one sweep point above the bottom. Trial copies of
the cell run through `trim/search.py` at ff, with the pull-up at 0.15/0.20 µm or 0.15/0.26 µm and
a pull-down of 0.36 µm, failed because the bitline level had no minimum inside the sweep. An access
device wider than the pull-down raises that minimum again, but then costs read margin at ff.

The first cut's figures come from `signoff sim signoff/sram16x16.toml snm --corner X --samples 0`
at commit 2e1ecaa for each corner, and the new ones from the same command at commit b27c0e7. All are schematic
simulations. The trial copies were run outside the repository and are not committed.
