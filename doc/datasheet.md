# sram16x16 datasheet

sram16x16 is a 16-word by 16-bit single-port 6T SRAM hard macro for the line buffers of an image
sensor's readout chip on IHP SG13G2. It runs at 50 MHz from one supply of 1.08 to 1.32 V between
-40 and 105 C. Its word-line high level (VWL) is set by a 3-bit code that you fuse at wafer sort,
so that a die with fast NMOS reads at a lower word line and a die with slow NMOS writes at a higher
one.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | A rising edge starts an access |
| CE | input | Access enable, sampled at the rising edge of CLK |
| WE | input | 1 writes and 0 reads, sampled at the rising edge |
| A[3:0] | input | Word address, sampled at the rising edge |
| D[15:0] | input | Write data, sampled at the rising edge |
| Q[15:0] | output | Read data, held until the next read |
| TRIM[2:0] | input | Fused word-line code. The level rises with the code, and code 7 is VDD |
| STRESS | input | Test mode that shortens the write pulse, for the trim search at sort |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply VDD | 1.08 | 1.32 | V |
| Junction temperature | -40 | 105 | C |
| Clock frequency | | 50 | MHz |
| CLK high time | 8.0 | | ns |
| Wait after power-up or a change of TRIM, CE low | 10 | | cycles (200 ns at 50 MHz) |
| Input edges | | 0.1 | ns, from a standard cell |
| Load on each Q | | one standard-cell input and 10 fF | |

## Operation

The inputs pass through latches that are transparent while CLK is low and close at its rising edge.
At the rising edge with CE high the macro starts a self-timed access. The addressed word line and the
replica word line rise to VWL.

In a read, a sense replica (eight cells on the replica word line) tells when the bitlines have split
by 100 to 400 mV. Sense enable then fires, the latch sense amplifiers resolve, Q changes and the word
line falls. Q holds its value until the next read. A write leaves Q unchanged.

In a write, the write drivers pull one bitline of each column low while the word line is high. The
write replica ends the pulse once the weakest cell has had at least 1.6 times its flip time.

```
              ______________________                    ______
CLK     _____|                      |__________________|
        ___ ____________________________________________ ___________
CE, WE, ___X____________________________________________X___________
A, D       (stable before the rising edge, held by the latches while CLK is high)
                 _______
WL      ________|       |__________________________________________
                      __
SAE     _____________|  |__________________________________________  (read)
        _______________ ___________________________________________
Q       _______________X___________________________________________  (read)
             |<------->|
              t_access
```

CLK must stay high for at least 8 ns, because the input latches open again when CLK falls. The
longest write pulse, at ss and code 0, ends about 6 ns after the rising edge. With CE
low the macro is idle, and you can keep CLK running or hold it low.

## Trim

### What it does

VWL comes from an rsil resistor string across VDD. The code selects one of its taps through a PMOS
switch, and a MIM capacitor of four 32 by 32 um plates (6.1 pF drawn) holds the tap, which supplies every word-line driver, the replica's
included. The levels are ratiometric to VDD, from 0.77 VDD at code 0 to VDD at code 7. The smallest step
between codes is 40.0 mV at tt, 36.0 mV at ss and 43.9 mV at ff (row bank_min_step of the wl_bank
configuration, extracted, `signoff run signoff/wl_bank.toml` at commit d24b513). A lower level makes reads more stable, and a higher
one makes writes easier.

![VWL against the code](vwl_levels.png)

The plots of this datasheet are drawn by `make plots` (scripts/plots.py) from the logs of the model
testbench in the CI run of commit 67fbd7e (schematic with the extracted bank; the access plot
shows the model beside the transistors). The layout picture is drawn from the GDS by `make plot`.

### How the code is found

The code is searched at wafer sort, at 1.08 V and 25 C, with STRESS high. In STRESS eight more
cells join the write replica, so the write pulse shrinks to at most 0.6 of its normal width, and a
cell that would write only marginally in the field fails on the tester. The procedure, which
`rtl/trim_search.sv` implements against the macro's pins, is:

1. Set STRESS high with CE low.
2. For each code from 0 to 7, set TRIM with CE low, wait 10 cycles, and run March C-
   {any w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; any r0} over the 16 words, with 0 as
   16'h0000 and 1 as 16'hFFFF. The code passes when every read returns its expected data.
3. Take the longest run of passing codes (the lowest one on a tie). Its middle code is the result.
   A run of even length is broken away from its failing side: up when it ends at code 7, down when
   it starts at code 0, and down otherwise.
4. If no code passes, the die fails sort.
5. Set STRESS low and fuse the code onto TRIM.

The controller's outputs are the code, the window (lo and hi) and found. It needs 1,377 cycles
(about 28 us at 50 MHz) for the eight codes, as its testbench in Icarus counts them.

### Fusing the code

TRIM is a plain input. Drive it from fuses, or from any register that holds its value from
power-up, and change it only with CE low. After a change, wait 10 cycles with CE low before the next
access. STRESS must be low in the field.

## Real-number model

`model/sram16x16.sv` is a real-number SystemVerilog model of the macro with the same pins, for chip
simulations. It reads its parameters from a text file given by the plusarg `+params=FILE`. The
`model` testbench writes that file at every corner from block simulations.

| Behaviour | Model |
|---|---|
| VWL | Settles to the code's loaded level with the time constant of the string and the capacitor |
| Cells | 256 cells, each with a fixed-seed offset z, scaled so that the weakest sits at z = 3 |
| Read failure | SNM less z times its sigma below zero (the cell flips), or a split below six sense-amplifier offset sigmas (Q is X) |
| Write failure | Write trip point less z times its sigma below zero, or a flip time longer than the write pulse, which is shorter in STRESS |
| Access time | The sum of the timing stages: CLK to word-line enable, word line, sense, and sense enable to Q |

Illegal use gives X on Q and a message that begins with "sram16x16 model error:". It covers an
access before VWL has settled, a change of TRIM or STRESS while CE is high, an unknown value on any
input at a rising CLK, and VDD or VSS not at 1 and 0.

## What the trim buys

The table gives, for each corner, the margin of the weakest cell (three sigma out) that limits
that corner: the write trip point less three sigma at ss and sf, the SNM less three sigma at ff
and fs, and the smaller of the two at tt. It is taken at each fixed code, at the code that the
search returns at the corner, and at the code that sort (1.08 V, 25 C) returns for the corner's
process and fuses. The margins are the search's, from the block testbenches with the kit's mismatch
switched off and the sigmas taken from the sensitivities (schematic, extracted word-line bank,
`scripts/margin_table.py` on `signoff sim signoff/sram16x16.toml snm --corner X --samples 0` at
commit f07bbbc).

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 | Searched code | Sort code |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 112 | 154 | 196 | 227 | 209 | 191 | 174 | 156 | 4: 209 mV | 4: 209 mV |
| ss | 2 | 41 | 80 | 119 | 158 | 198 | 238 | 279 | 4: 158 mV | 4: 158 mV |
| ff | 219 | 200 | 182 | 163 | 144 | 125 | 106 | 86 | 4: 144 mV | 4: 144 mV |
| sf | -10 | 28 | 66 | 105 | 143 | 182 | 222 | 261 | 4: 143 mV | 4: 143 mV |
| fs | 222 | 204 | 185 | 166 | 147 | 128 | 108 | 89 | 4: 147 mV | 4: 147 mV |
| Worst corner | -10 | 28 | 66 | 105 | 143 | 125 | 106 | 86 | 143 mV | 143 mV |

A word line at VDD (code 7), which is what a macro without the trim would use, leaves 86 mV at ff.
The trim returns code 4 at every corner and at sort, and leaves 143 mV at the worst corner (sf), so
it adds 57 mV over a full-VDD word line. A word line fixed at code 4 would give the same 143 mV at
these five corners. The trim earns its place where the process moves beyond them, because the
search then moves the code with the die.

![Margins against the code](cell_margins.png)

## Results

Every figure comes from the fresh-clone CI run of commit dbd6359 (`signoff run
signoff/sram16x16.toml`), on the transistor schematic with the word-line bank as extracted from its
layout, unless the source says model or flow. The worst corner is named, and the other corners are
in brackets where the row has several.

| Row of the specification | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Checkerboard written and read back at 50 MHz | 512 bits | 512 bits | every corner | extracted bank |
| Read access time, CLK to Q | at most 4.0 ns | 1.94 ns (sf 1.52 ns) | ss | extracted bank |
| Read access time, stretch | at most 3.0 ns | 1.94 ns | ss | extracted bank |
| Read SNM, mean less 3 sigma of 30 samples | at least 40 mV | 155.6 mV (fs 159.4 mV) | ff | schematic |
| Write margin, mean less 3 sigma of 30 samples | at least 40 mV | 137.1 mV (ss 152.9 mV) | sf | schematic |
| Word-line level span over the codes | at least 150 mV | 280.0 mV | tt | extracted bank |
| Smallest step between codes (monotonic) | at least 1 mV | 40.0 mV | tt | extracted bank |
| Average supply current, alternating read and write at 50 MHz | at most 400 uA | 222.4 uA | tt | extracted bank |
| Array standby leakage per bit, stretch | at most 1.5 nA | 3.69 nA, missed | ff | schematic |
| Codes in the trim search's window | at least 1 | 7 (tt, ff, fs 8) | ss, sf | model |
| Model against transistors on read access time | at most 15 % | 4.21 % (tt 0.56, ff 0.96, sf 2.87, fs 0.54 %) | ss | model and extracted bank |
| Controller testbench failures | 0 | 0 | none | controller and model in Icarus |
| Unknown controller outputs after reset | 0 | 0 | none | controller in Icarus |
| Router and DRC violations of the controller | 0 | 0 | none | OpenROAD flow |
| Worst slack at the slow and the fast corner, 5 % derate | at least 0 ns | 0.305 and 0.114 ns | none | OpenROAD flow |

The leakage row is a stretch goal and is missed. The leakage comes from the sg13_lv devices of the
cell at 105 C, and a longer NMOS leaked more, not less (see doc/notes).

The model's access time follows the transistors within 4.2 % at every corner (model testbench of
the same run, transistors on an array reduced to the timed column and the two words read).

![Access time against the corner](access_time.png)

The model's read sigma is about 1.5 times that of 30 transistor samples and its write sigma about
1.1 times, so its margins are pessimistic. The transistor macro was also run in STRESS at the edge
of the window, with a word of cells displaced three sigma towards a failed write. At ss it failed
at code 0 and passed at code 1, as the model does, and at fs, where the model fails no code, it
passed at codes 0 and 7 (doc/window_edge.md).

## Layout

The word-line bank (the level generator and its 17 drivers) is drawn and measures 71.2 by 67.2 um.
The MIM capacitor lies over the drivers and the string. The rest of the macro is a schematic, so no
area is given for the whole macro.

![Word-line bank layout](wl_bank_layout.png)
