* replica bitline
.include sram_cell.sp
.subckt replica rwl stress pre_n rbl_done vdd vss

* active cells
XA1 vdd ra1 rbl rwl vdd vss sram_half
XA2 vdd ra2 rbl rwl vdd vss sram_half

* Eight stress cells, so that the stress pulse stays under 0.6 of the normal one at ss with the
* macro's fixed loop delay of about 0.7 ns; six gave 0.62.
XS1 stress rs1 rbl rwl vdd vss sram_half
XS2 stress rs2 rbl rwl vdd vss sram_half
XS3 stress rs3 rbl rwl vdd vss sram_half
XS4 stress rs4 rbl rwl vdd vss sram_half
XS5 stress rs5 rbl rwl vdd vss sram_half
XS6 stress rs6 rbl rwl vdd vss sram_half
XS7 stress rs7 rbl rwl vdd vss sram_half
XS8 stress rs8 rbl rwl vdd vss sram_half

* dummy rows
XD1 vss rd1 rbl vss vdd vss sram_half
XD2 vss rd2 rbl vss vdd vss sram_half
XD3 vss rd3 rbl vss vdd vss sram_half
XD4 vss rd4 rbl vss vdd vss sram_half
XD5 vss rd5 rbl vss vdd vss sram_half
XD6 vss rd6 rbl vss vdd vss sram_half
XD7 vss rd7 rbl vss vdd vss sram_half
XD8 vss rd8 rbl vss vdd vss sram_half

* wire and extra load
XCW1 rbl vss cparasitic c=8f $ 16 rows of bitline wire, as on a data column
XC1 rbl vss cap_cmim w=6u l=6u $ makes the discharge long against the fixed loop delay, so the stress pulse stays under 0.6 of normal at ss and sf

* precharge and detector
XMPP rbl pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ same strength as the bitline precharge
XMPD rbl_done rbl vdd vdd sg13_lv_pmos w=2.0u l=0.13u $ threshold skewed high, above the level where idle stress cells start to fight
XMND rbl_done rbl vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak pull-down keeps the threshold high
.ends replica
