# Bitline dip as sense enable falls

At the end of a read the precharge turns on before sense enable falls (pre_n falls at about 4.65 ns
and sae at 5.21 ns in the search's read deck at tt). Both bitlines are back at VDD by then. In the
sense amplifier's enable chain of four inverters, the isolation devices reopen about 100 ps after
sae falls, 90 ps before the footer turns off. The fired latch then pulls the bitline that was read
low (blb for a stored 1), which the precharge has just restored, down by about 200 mV. The bitline
is back at VDD about 400 ps later.

## Release order alone

A trial chain released the footer first: isolate_b = NOR(sae, footer), isolate = NOT isolate_b,
hold = NOT isolate, footer = NOR(saeb, hold). It keeps two gates to the isolation and four to the
footer as sae rises, and as sae falls it turns the footer off two gates before the isolation
reopens. The order comes out as intended, but the dip stays at about 180 mV. When the footer turns
off, the losing latch node (slb) and the footer's drain (tail) still sit at 0 V, and only the
bitline can restore them. Reopening the isolation shares the bitline's charge with both nodes, so
turning the footer off first removes only the latch's own current, about 25 mV of the dip.

| Enable chain | Footer below VDD/2 | Isolation below VDD/2 | blb minimum | Dip of blb | Dip of bl |
|---|---|---|---|---|---|
| Four inverters | 194 ps | 103 ps | 0.997 V | 205 mV | 39 mV |
| Footer released first (trial) | 158 ps | 289 ps | 1.021 V | 180 mV | 21 mV |

Times are from the fall of sae through VDD/2, and each dip is taken from the bitline's level at that
moment. The figures are from code 0. At code 7 the times are within 4 ps of them, the dip of blb
within 1 mV and the dip of bl within 4 mV. They come from the search's read deck (trim/timing.py,
read_deck) for codes 0 and 7 at tt, 1.2 V and 25 °C, run with ngspice on the schematic of one
column, with the word-line levels and edges of the tt run of `make search-full` made for commit 2f677da (the word-line circuit has not changed since),
the circuit of commit fc41fcb (and the trial chain on it), and the run extended to 16 ns so that sae
falls in both reads. The load on sae was 1.8 fF a column for the inverters and 3.4 fF for the trial.

The trial also doubled the gate load on sae, to 3.2 fF at ss and 3.6 fF at ff a column (the charge
that a 0-to-VDD ramp draws, schematic). It was not kept.

## Open

The dip is not fixed. To remove it, the latch nodes and tail must be back near VDD before the
isolation reopens, or the bitline must not feed them at all. Changing the release order alone is
not enough.
