# Latch split behind the bitline split

The sense amplifier's footer was gated by sae itself, as were the isolation devices. When the
footer turned on, the isolation devices were still closing, and the latch nodes (sl, slb) lagged
the bitlines, which fall at 1 to 3 mV/ps in a read. The latch therefore resolved far less than the
split at the bitlines. The trim search, the replica testbench and the offset testbench all took the
split at the bitlines, so none of them saw it.

| Corner | Code 0, bitline at sae | Code 0, latch | Code 4, bitline | Code 4, latch | Code 7, bitline | Code 7, latch |
|---|---|---|---|---|---|---|
| tt | 130 mV | 32 mV | 193 mV | 38 mV | 223 mV | 40 mV |
| ss | 105 mV | 30 mV | 156 mV | 27 mV | 205 mV | 31 mV |
| sf | 115 mV | 47 mV | 147 mV | 37 mV | 183 mV | 39 mV |
| fs | 164 mV | 36 mV | 225 mV | 41 mV | 277 mV | 50 mV |
| ff | 163 mV | 44 mV | 211 mV | 50 mV | 239 mV | 51 mV |

The figures come from the search's read deck (trim/timing.py, read_deck) with the latch nodes
saved, run by hand with ngspice on the circuit of commit 310cd60 (schematic with the extracted
bank), with the word-line levels and edges of each corner's own search. The latch split is taken
as the footer gate crosses VDD/2. At the sort condition (1.08 V, 25 °C) the latch split was 18 to
45 mV on every process.

## Fix

Sense enable now reaches the isolation devices through two inverters of the amplifier and the
footer through two more. The latch nodes follow the bitlines for two gate delays after sae, and
they are cut off before the latch fires. The isolation devices are 1.2 µm wide instead of 0.6 µm,
which halves the lag of a latch node behind its bitline. The amplifier's pins are unchanged.

The options were compared in the same way, at the worst code of each condition, with the old
sense-enable load of 10.3 fF a column:

| Circuit | ss, code 0 | ss at sort, code 0 | fs at sort, code 0 |
|---|---|---|---|
| Footer two gates after sae, isolation 2.4 µm on sae | 87 mV | 66 mV | 70 mV |
| Isolation two gates after sae, footer two more, 0.6 µm | 128 mV | 133 mV | 157 mV |
| Isolation two gates after sae, footer two more, 1.2 µm | 174 mV | 144 mV | 192 mV |

Closing the isolation on sae itself leaves too little margin at sort. The chosen circuit loads sae
with one small inverter, 1.8 fF instead of 10.3 fF a column (the charge of a 0-to-VDD ramp at ss and
ff, schematic), so sense enable rises earlier than before, and the search's read deck now uses the
lighter load.

## Results

The two runs of `make search-full` (its `signoff sim` commands at commit 438712a, schematic with the
extracted bank) return the same code and window as before at all ten conditions. Its latch split, interpolated between codes 0 and 7, is at
least 117 mV at any code of any window:

| Condition | Window | Latch split at lo | At the code | At hi |
|---|---|---|---|---|
| tt | 0 to 7, code 4 | 142.8 mV | 198.8 mV | 240.9 mV |
| ss | 1 to 7, code 4 | 134.7 mV | 179.6 mV | 224.5 mV |
| ff | 0 to 7, code 4 | 163.9 mV | 204.7 mV | 235.3 mV |
| sf | 2 to 7, code 5 | 153.4 mV | 198.8 mV | 229.1 mV |
| fs | 0 to 7, code 4 | 165.0 mV | 209.2 mV | 242.3 mV |
| ss at sort | 0 to 7, code 4 | 117.1 mV | 181.4 mV | 229.6 mV |
| sf at sort | 1 to 7, code 4 | 139.2 mV | 181.7 mV | 224.2 mV |
| tt at sort | 0 to 7, code 4 | 120.5 mV | 178.2 mV | 221.4 mV |
| ff at sort | 0 to 7, code 4 | 129.9 mV | 183.9 mV | 224.4 mV |
| fs at sort | 0 to 7, code 4 | 126.4 mV | 169.2 mV | 201.3 mV |

The replica testbench (`signoff sim signoff/sram16x16.toml replica --corner ss`, then fs, at commit
438712a, schematic with the extracted bank) gives a smallest latch split of 134.6 mV at ss (145.2 mV at the code, 134.6 at lo, 216.0 at
hi) and 195.3 mV at fs (231.1, 195.3 and 275.7 mV). The largest bitline split at sense enable is
82.7 mV at ss and 121.4 mV at fs. The access time at ss rises from 1.955 to 2.123 ns
(`signoff sim ... access --corner ss`).

## Offset at the latch

The offset testbench lets blb fall at 2.3 V/ns, the slope of blb between sense enable and the
closing of the isolation devices in the search's read deck at tt, code 4 (commit 438712a). It lowers
bl by a bisected shift and takes the latch split as the footer turns on, at the shift where Q
flips. Every device of the amplifier has its own mismatch.

| Corner | Sigma of 30 samples | Mean |
|---|---|---|
| tt | 7.06 mV | 0.11 mV |
| ss | 6.87 mV | 0.27 mV |
| sf | 6.90 mV | 0.25 mV |

(`signoff sim signoff/sram16x16.toml sa_offset --corner tt`, and the same at ss and sf, this
branch, schematic.) The model's offset run (trim/samples.py, seed 7) gives 5.73 mV at tt.

The offset at the latch leaves out what the amplifier's mismatch does to its own latch split
before the footer turns on. In 30 samples at ss without shift, with sense enable from an ideal
source, the latch split varied by 10.5 mV (one sigma) on 233 mV. With mismatch in the enable
chain alone it varied by 8.5 mV, with the isolation devices alone by 1.7 mV and with the latch
devices alone by 1.1 mV (runs by hand with the model's offset deck cut to one trial, commit 438712a, schematic).
The chain sets when the isolation closes, so its part scales the split by about 4 % and does not
add to the offset. The other two add about 2 mV in quadrature to 6.9 mV.
