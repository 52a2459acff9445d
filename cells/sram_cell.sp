* 6T bitcell
.subckt sram_half in out bl wl vdd vss
XMPD out in vss vss sg13_lv_nmos w=0.30u l=0.13u $ first cut, 1.5 times the access device
XMPU out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum width, weak load eases writes
XMPG bl wl out vss sg13_lv_nmos w=0.20u l=0.13u $ first cut
.ends sram_half

.subckt sram_cell bl blb wl vdd vss
X1 qb q bl wl vdd vss sram_half
X2 q qb blb wl vdd vss sram_half
.ends sram_cell
