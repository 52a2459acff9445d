# Write flip near the metastable point

At sf, code 1, the weakest cell's trip point less three sigma is 28 mV, and in the one-cell write
of the search it hangs near q = 0.74 V instead of flipping. The flip testbench drove the precharge
and write enable of every cell from ideal sources with 50 ps edges. These edges coupled the
floating bitline blb, which no driver holds in a write of 0, to 1.20 V, 120 mV above VDD. The
accessed cell then discharges blb, and as blb falls the cell's low side is pulled back down, so
the write loses its fight. At the kit's tolerance the run stopped on its time step at 2.12 ns, and
ngspice named xwweak1.xmpd_gate, the gate of the written half's pull-down behind its mismatch
shift, which is the cell's low node.

The search then ran the deck again at reltol 1e-3. There the weak cell drifted through its
metastable point and flipped in 0.82 ns, within the STRESS pulse of 1.29 ns, so code 1 passed and
sf got window 1 to 7 and code 4. Three changed decks at the kit's tolerance ran through, and none
flipped the cell within 10 ns: one without the shift sources under 1 uV, one with 100 ps edges and
one with kit buffers on the two enables. At reltol 3e-5 the deck stopped at 1.02 ns with q still
at 0.74 V. The looser tolerance had not only shortened the flip time, it had changed the verdict.

Each cell of the flip testbench now takes its precharge and write enable from two sg13g2_buf_1 of
its own, as the macro's testbenches drive their pins, which gives 128 ps edges and lifts blb to
1.15 V. No flip deck stopped at the kit's tolerance since, in any run listed below. At sf code 1
now fails, the window is 2 to 7 and the search returns code 5 (`signoff sim
signoff/sram16x16.toml wm --corner sf --samples 0` at commit 2f4e5dc (not kept; its work is in commit b6baf16), schematic with the extracted
bank, and `signoff sim signoff/sram16x16.toml model --corner sf` at commit 00dddf4 (not kept; its work is in commit b6baf16), where the
controller on the model gave the same window). The weak flip times at the other codes grew by
about 0.01 ns (code 2 at sf went from 0.190 to 0.199 ns).

The macro's transistors agree. The edge testbench at sf (`signoff sim benches/edge.toml edge
--corner sf` at commit bec0284 (not kept; its work is in commit b6baf16), 132 s of CPU, schematic with the extracted bank) wrote a word of
sixteen weakest cells in STRESS. At code 1 none of them flipped and 16 of 32 bits read right, and
at code 2 all 32 read right.

The flip testbench ran at its first setting in the full search at tt, ss, ff, sf and fs and at the
sort condition (1.08 V, 25 C) on ff, ss and sf, with the nominal cells in the deck too, as the
model testbench runs it (run by hand at commit 00dddf4 (not kept; its work is in commit b6baf16) on the headers and netlists of those
`signoff sim` runs). The retry at
reltol 1e-3 and 3e-4 stays as a fallback, and its figures must be checked before they are used.

At ss, code 0, the weakest cell's trip point lies 2.5 mV above zero, and it does not flip within
10 ns. The search therefore fails code 0 at ss, and the window there is codes 1 to 7. The returned
code stays 4.
