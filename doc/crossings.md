# Crossing corners

The sign-off corners pair slow transistors with the low supply and cold, and fast ones with the high
supply and hot. The operating range also allows the crossings, so each block's shortest testbench
was run once at each of them, outside CI, with `make crossings` (configuration
benches/crossings.toml). All figures are from the schematic, with the word-line bank as extracted
from its layout.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hv_hot | ss | 1.32 V | 105 C | wcs |
| ff_lv_hot | ff | 1.08 V | 105 C | bcs |
| fs_lv_hot | fs | 1.08 V | 105 C | bcs |
| sf_hv_cold | sf | 1.32 V | -40 C | wcs |
| ss_hv_cold | ss | 1.32 V | -40 C | wcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs (against slow transistors) |
| ff_wcs | ff | 1.32 V | 105 C | wcs (against fast transistors) |

## Bitcell, word-line bank and sense amplifier

These runs were made at commit bd4394f (the re-balanced cell, the extracted bank). The trim search
inside the snm and wm testbenches switched to interpolated sensitivities (commit 0945128) while the
run went on, which moves its sigmas by under 0.05 mV. The read and write margins are the search's,
SNM and write trip point less three sigma of the weakest cell, at the returned code. The worst over
all codes is given beside them because a die fused at another corner may use any code.

| Corner | Window | Code | Read margin | Write margin | Worst read, any code | Worst write, any code | Span | Smallest step | Settle | Word line, code 0 | Sense amplifier |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hv_hot | 0 to 7 | 4 | 211 mV | 354 mV | 152 mV | 167 mV | 308.8 mV | 44.0 mV | 128 ns | 0.318 ns | resolves both ways |
| ff_lv_hot | 0 to 7 | 4 | 142 mV | 286 mV | 95 mV | 137 mV | 251.7 mV | 35.9 mV | 73 ns | 0.309 ns | resolves both ways |
| fs_lv_hot | 0 to 7 | 4 | 140 mV | 305 mV | 93 mV | 153 mV | 252.0 mV | 36.0 mV | 95 ns | 0.402 ns | resolves both ways |
| sf_hv_cold | 0 to 7 | 4 | 268 mV | 270 mV | 209 mV | 87 mV | 308.0 mV | 44.0 mV | 80 ns | 0.241 ns | resolves both ways |
| ss_hv_cold | 0 to 7 | 4 | 268 mV | 281 mV | 208 mV | 94 mV | 308.0 mV | 44.0 mV | 97 ns | 0.297 ns | resolves both ways |
| ss_bcs | 0 to 7 | 4 | 238 mV | 158 mV | 188 mV | 2 mV | 252.0 mV | 36.0 mV | 89 ns | 0.527 ns | resolves both ways |
| ff_wcs | 0 to 7 | 4 | 144 mV | 418 mV | 86 mV | 234 mV | 307.9 mV | 43.9 mV | 113 ns | 0.217 ns | resolves both ways |

Every code passed the search at every crossing in those runs, no word line other than the addressed
one rises (wordline testbench), and the levels settle within 1 mV in under 200 ns after a code
change. The tightest case is ss_bcs at code 0, where the weakest cell keeps 2 mV of write margin.
Since the search's flip testbench drives precharge and write enable through kit buffers, that cell
does not flip within 10 ns there, and the window at ss_bcs is 1 to 7, still with code 4 (snm and wm
testbenches of `make crossings` at commit 03dbe67 (not kept; its work is in commit b6baf16)). Every other crossing keeps the window 0 to 7.

## Control, column and replica

These runs were made at commit 03dbe67 (not kept; its work is in commit b6baf16) (`make crossings`, schematic with the extracted bank), after
the write pulse was sized from the weakest cell, the word line was made to fall with the replicas
and the precharge delay was cut to two slow stages. The replica testbench reads at the searched code
and at both ends of the window, and writes in normal mode and in STRESS. Its flip ratio divides the
normal write pulse by the search's flip time of the weakest cell at the lowest code of the window.
The column testbench writes and reads one column at codes 7 and 0 and counts wrong values. The
control testbench carries 5 fF more on the latch node act.

| Corner | Split, smallest | Split, largest | Stress pulse ratio | Flip ratio | Set margin | Column errors, codes 7 and 0 | Write flip, code 0 |
|---|---|---|---|---|---|---|---|
| ss_hv_hot | 173.2 mV | 281.4 mV | 0.558 | 10.9 | 269 ps | 0 and 0 | 0.188 ns |
| ff_lv_hot | 155.8 mV | 239.6 mV | 0.564 | 9.09 | 247 ps | 0 and 0 | 0.188 ns |
| fs_lv_hot | 152.9 mV | 259.2 mV | 0.558 | 12.0 | 318 ps | 0 and 0 | 0.208 ns |
| sf_hv_cold | 160.2 mV | 246.8 mV | 0.545 | 6.15 | 198 ps | 0 and 0 | 0.168 ns |
| ss_hv_cold | 163.1 mV | 265.7 mV | 0.534 | 7.85 | 240 ps | 0 and 0 | 0.189 ns |
| ss_bcs | 131.2 mV | 212.9 mV | 0.519 | 5.73 | 391 ps | 0 and 0 | 0.467 ns |
| ff_wcs | 195.6 mV | 299.8 mV | 0.567 | 9.39 | 181 ps | 0 and 0 | 0.133 ns |

Every block works at every crossing and meets the limits of its rows there (split 100 to 400 mV,
stress pulse ratio at most 0.6, flip ratio at least 1.6, set margin at least 50 ps). No case had to
be mended, so no crossing is kept as a row of a configuration of its own. The tightest case is
again ss_bcs, where the smallest split is 131 mV against the 100 mV that six sense-amplifier offset
sigmas need.
