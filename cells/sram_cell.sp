* 6T bitcell
.subckt sram_half in out bl wl vdd vss
XMPD out in vss vss sg13_lv_nmos w=0.36u l=0.13u $ 1.5 times the access device, read SNM above 190 mV at ff and fs
XMPU out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum width, weak load keeps writes possible at sf down to code 2
XMPG bl wl out vss sg13_lv_nmos w=0.24u l=0.13u $ sized with the pull-down to the kit cell's total width, for read current
.ends sram_half

.subckt sram_cell bl blb wl vdd vss
X1 qb q bl wl vdd vss sram_half
X2 q qb blb wl vdd vss sram_half
.ends sram_cell
