* replica bitlines
.include sram_cell.sp
.include col_io.sp
.include sense_amp.sp
.subckt replica rwl stress pre_n rbl_done sense_done vdd vss

* write replica, active cells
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
XC1 rbl vss cap_cmim w=6.5u l=6.5u $ makes the discharge long against the loop delay, so the stress pulse stays under 0.6 of normal at sort on every process

* precharge and detector
XMPP rbl pre_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u $ twice the bitline precharge, so the loaded replica bitline is restored as the bitlines are
XMPD rbl_done rbl vdd vdd sg13_lv_pmos w=3.0u l=0.13u $ threshold skewed high, above the level where idle stress cells start to fight, and drives the 5 um reset gate
XMND rbl_done rbl vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak pull-down keeps the threshold high

* Sense replica, a copy of a data column with eight cells on the replica word line. Its bitline
* falls eight times as fast as a read bitline, so the detector fires early in the read and its
* time still follows the cells at every corner and code.
XSA1 vdd sa1 sbl rwl vdd vss sram_half
XSA2 vdd sa2 sbl rwl vdd vss sram_half
XSA3 vdd sa3 sbl rwl vdd vss sram_half
XSA4 vdd sa4 sbl rwl vdd vss sram_half
XSA5 vdd sa5 sbl rwl vdd vss sram_half
XSA6 vdd sa6 sbl rwl vdd vss sram_half
XSA7 vdd sa7 sbl rwl vdd vss sram_half
XSA8 vdd sa8 sbl rwl vdd vss sram_half

* idle rows of the sense column
XSD1 vss sd1 sbl vss vdd vss sram_half
XSD2 vss sd2 sbl vss vdd vss sram_half
XSD3 vss sd3 sbl vss vdd vss sram_half
XSD4 vss sd4 sbl vss vdd vss sram_half
XSD5 vss sd5 sbl vss vdd vss sram_half
XSD6 vss sd6 sbl vss vdd vss sram_half
XSD7 vss sd7 sbl vss vdd vss sram_half
XSD8 vss sd8 sbl vss vdd vss sram_half

* Hold the sense amplifier's enable low, so that its open isolation devices load sbl as they
* load a data bitline before sense enable.
XSIO sbl sblb pre_n vss vss vss vdd vss col_io
XSSA sbl sblb vss sq vdd vss sense_amp

* bitline wire of a data column
XCWS sbl vss cparasitic c=5.12f $ 25.6 um of bitline, as in the array
XCWSB sblb vss cparasitic c=5.12f $ 25.6 um of bitline, as in the array

* sense detector
XMPS sense_done sbl vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ four times the NMOS, trips early and rises fast where PMOS is slow (fs)
XMNS sense_done sbl vss vss sg13_lv_nmos w=0.6u l=0.13u $ pulls sense_done down once the precharge has restored sbl
.ends replica
