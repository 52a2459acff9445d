# First DRC and LVS run of the drawn bank

The first GDS from layout/wl_bank.py broke six rules of the kit's KLayout deck, and LVS refused
the schematic. Each cause and its fix is listed below.

| Rule | Cause | Fix |
|---|---|---|
| pSD.b (17) | In every driver slice the pSD of the output PMOS and of the input PMOS ended 0.21 um apart, against 0.31 um | One pSD rectangle now covers the gap between them |
| EXTB.b (93) | The rsil PCells of the string sit on a 1 um pitch, so their EXTBlock shapes were 0.14 um apart | One EXTBlock rectangle now covers the whole string |
| M1.d (16) | The inner strips of each NAND3 NMOS stack (the series nodes) carried only 0.072 um2 of Metal1 | They are drawn 0.15 um longer, below the active area |
| Gat.a (8) | The gate bar of each tap switch stopped at the left edge of the fourth finger and left a sliver | The bar now covers all four fingers |
| M1.b, M2.b (13) | Via pads 0.52 um long reached a neighbouring strip, or left a 0.015 um notch where they met a narrower wire | The pads lie along the wire, and the gate stubs are as wide as their pads |

LVS stopped on ideal elements in the schematic: the estimated wire loads of VWL (20 fF) and of
each driver's inner node (1 fF) were cparasitic instances, which no layout can hold. The drawn bank
now brings these loads through extraction, so both instances are gone from cells/wl_bank.sp and
cells/wl_driver.sp.

After these fixes `signoff run signoff/wl_bank.toml --only drc,lvs` reported no DRC violation and
164 devices and 40 ports matched (commit ab0393e).
