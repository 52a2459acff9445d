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

Every code passes the search at every crossing, no word line other than the addressed one rises
(wordline testbench), and the levels settle within 1 mV in under 200 ns after a code change. The
tightest case is ss_bcs at code 0, where the weakest cell keeps 2 mV of write margin. Code 0 is
never returned there, because the window is 0 to 7 and its middle is code 4.
