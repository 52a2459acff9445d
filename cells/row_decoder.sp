* row decoder
.subckt row_decoder a0 a1 a2 a3 wlen sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 vdd vss

* address complements
XMN0 a0b a0 vss vss sg13_lv_nmos w=0.50u l=0.13u $ drives two predecode inputs
XMP0 a0b a0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u $ twice the NMOS
XMN1 a1b a1 vss vss sg13_lv_nmos w=0.50u l=0.13u $ drives two predecode inputs
XMP1 a1b a1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u $ twice the NMOS
XMN2 a2b a2 vss vss sg13_lv_nmos w=0.50u l=0.13u $ drives two predecode inputs
XMP2 a2b a2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u $ twice the NMOS
XMN3 a3b a3 vss vss sg13_lv_nmos w=0.50u l=0.13u $ drives two predecode inputs
XMP3 a3b a3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u $ twice the NMOS

* predecode of a1:a0, gated by wlen
XPL0 wlen a1b a0b low0_n vdd vss decoder_nand3
XPL1 wlen a1b a0 low1_n vdd vss decoder_nand3
XPL2 wlen a1 a0b low2_n vdd vss decoder_nand3
XPL3 wlen a1 a0 low3_n vdd vss decoder_nand3

* predecode of a3:a2, gated by wlen
XPH0 wlen a3b a2b high0_n vdd vss decoder_nand3
XPH1 wlen a3b a2 high1_n vdd vss decoder_nand3
XPH2 wlen a3 a2b high2_n vdd vss decoder_nand3
XPH3 wlen a3 a2 high3_n vdd vss decoder_nand3

* row select
XS0 low0_n high0_n sel0 vdd vss decoder_nor2
XS1 low1_n high0_n sel1 vdd vss decoder_nor2
XS2 low2_n high0_n sel2 vdd vss decoder_nor2
XS3 low3_n high0_n sel3 vdd vss decoder_nor2
XS4 low0_n high1_n sel4 vdd vss decoder_nor2
XS5 low1_n high1_n sel5 vdd vss decoder_nor2
XS6 low2_n high1_n sel6 vdd vss decoder_nor2
XS7 low3_n high1_n sel7 vdd vss decoder_nor2
XS8 low0_n high2_n sel8 vdd vss decoder_nor2
XS9 low1_n high2_n sel9 vdd vss decoder_nor2
XS10 low2_n high2_n sel10 vdd vss decoder_nor2
XS11 low3_n high2_n sel11 vdd vss decoder_nor2
XS12 low0_n high3_n sel12 vdd vss decoder_nor2
XS13 low1_n high3_n sel13 vdd vss decoder_nor2
XS14 low2_n high3_n sel14 vdd vss decoder_nor2
XS15 low3_n high3_n sel15 vdd vss decoder_nor2

* wire loads
XCW1 wlen vss cparasitic c=8f
XCW2 low0_n vss cparasitic c=6f
XCW3 low1_n vss cparasitic c=6f
XCW4 low2_n vss cparasitic c=6f
XCW5 low3_n vss cparasitic c=6f
XCW6 high0_n vss cparasitic c=6f
XCW7 high1_n vss cparasitic c=6f
XCW8 high2_n vss cparasitic c=6f
XCW9 high3_n vss cparasitic c=6f
.ends row_decoder

.subckt decoder_nand3 a b c y vdd vss
XMN1 y a n1 vss sg13_lv_nmos w=1.60u l=0.13u $ three in series, the wlen edge reaches four row gates fast
XMN2 n1 b n2 vss sg13_lv_nmos w=1.60u l=0.13u $ stack
XMN3 n2 c vss vss sg13_lv_nmos w=1.60u l=0.13u $ stack
XMP1 y a vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ release at the pulse end is not critical
XMP2 y b vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ parallel
XMP3 y c vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ parallel
.ends decoder_nand3

.subckt decoder_nor2 a b y vdd vss
XMP1 n1 a vdd vdd sg13_lv_pmos w=1.60u l=0.13u $ two in series raise sel into the driver input
XMP2 y b n1 vdd sg13_lv_pmos w=1.60u l=0.13u $ stack
XMN1 y a vss vss sg13_lv_nmos w=0.40u l=0.13u $ pulls sel down at the pulse end
XMN2 y b vss vss sg13_lv_nmos w=0.40u l=0.13u $ parallel
.ends decoder_nor2
