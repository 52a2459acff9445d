* 6T bitcell
.subckt sram_half in out bl wl vdd vss
XMPD out in vss vss sg13_lv_nmos w=0.35u l=0.13u $ about as wide as the access device, read SNM less 3 sigma about 145 mV at ff and fs, code 4
XMPU out in vdd vdd sg13_lv_pmos w=0.15u l=0.16u $ lengthened to ease writes at sf, no further so that the write fold stays inside the search's sweep at ff
XMPG bl wl out vss sg13_lv_nmos w=0.36u l=0.13u $ wide access device for write margin at ss and sf, and for less mismatch of the trip point
.ends sram_half

.subckt sram_cell bl blb wl vdd vss
X1 qb q bl wl vdd vss sram_half
X2 q qb blb wl vdd vss sram_half
.ends sram_cell
