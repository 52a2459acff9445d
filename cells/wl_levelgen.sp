* word-line level generator
.subckt wl_levelgen trim0 trim1 trim2 vwl vdd vss

* trim complements
XMN0 trim0b trim0 vss vss sg13_lv_nmos w=0.30u l=0.13u $ small, the code is static
XMP0 trim0b trim0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ twice the NMOS
XMN1 trim1b trim1 vss vss sg13_lv_nmos w=0.30u l=0.13u $ small, the code is static
XMP1 trim1b trim1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ twice the NMOS
XMN2 trim2b trim2 vss vss sg13_lv_nmos w=0.30u l=0.13u $ small, the code is static
XMP2 trim2b trim2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ twice the NMOS

* code decoder, one NAND3 per code, output low selects
XD0 trim2b trim1b trim0b on0_n vdd vss levelgen_nand3
XD1 trim2b trim1b trim0 on1_n vdd vss levelgen_nand3
XD2 trim2b trim1 trim0b on2_n vdd vss levelgen_nand3
XD3 trim2b trim1 trim0 on3_n vdd vss levelgen_nand3
XD4 trim2 trim1b trim0b on4_n vdd vss levelgen_nand3
XD5 trim2 trim1b trim0 on5_n vdd vss levelgen_nand3
XD6 trim2 trim1 trim0b on6_n vdd vss levelgen_nand3
XD7 trim2 trim1 trim0 on7_n vdd vss levelgen_nand3

* resistor string, tap k sits k units above vss
XR1 tap1 vss vss rsil w=0.5u l=23.6u $ 333 Ohm unit, 30 units keep the string near 120 uA
XR2 tap2 tap1 vss rsil w=0.5u l=23.6u $ unit
XR3 tap3 tap2 vss rsil w=0.5u l=23.6u $ unit
XR4 tap4 tap3 vss rsil w=0.5u l=23.6u $ unit
XR5 tap5 tap4 vss rsil w=0.5u l=23.6u $ unit
XR6 tap6 tap5 vss rsil w=0.5u l=23.6u $ unit
XR7 tap7 tap6 vss rsil w=0.5u l=23.6u $ unit
XR8 tap8 tap7 vss rsil w=0.5u l=23.6u $ unit
XR9 tap9 tap8 vss rsil w=0.5u l=23.6u $ unit
XR10 tap10 tap9 vss rsil w=0.5u l=23.6u $ unit
XR11 tap11 tap10 vss rsil w=0.5u l=23.6u $ unit
XR12 tap12 tap11 vss rsil w=0.5u l=23.6u $ unit
XR13 tap13 tap12 vss rsil w=0.5u l=23.6u $ unit
XR14 tap14 tap13 vss rsil w=0.5u l=23.6u $ unit
XR15 tap15 tap14 vss rsil w=0.5u l=23.6u $ unit
XR16 tap16 tap15 vss rsil w=0.5u l=23.6u $ unit
XR17 tap17 tap16 vss rsil w=0.5u l=23.6u $ unit
XR18 tap18 tap17 vss rsil w=0.5u l=23.6u $ unit
XR19 tap19 tap18 vss rsil w=0.5u l=23.6u $ unit
XR20 tap20 tap19 vss rsil w=0.5u l=23.6u $ unit
XR21 tap21 tap20 vss rsil w=0.5u l=23.6u $ unit
XR22 tap22 tap21 vss rsil w=0.5u l=23.6u $ unit
XR23 tap23 tap22 vss rsil w=0.5u l=23.6u $ unit
XR24 tap24 tap23 vss rsil w=0.5u l=23.6u $ unit
XR25 tap25 tap24 vss rsil w=0.5u l=23.6u $ unit
XR26 tap26 tap25 vss rsil w=0.5u l=23.6u $ unit
XR27 tap27 tap26 vss rsil w=0.5u l=23.6u $ unit
XR28 tap28 tap27 vss rsil w=0.5u l=23.6u $ unit
XR29 tap29 tap28 vss rsil w=0.5u l=23.6u $ unit
XR30 vdd tap29 vss rsil w=0.5u l=23.6u $ unit

* tap switches, n-well on vdd
XMS0 vwl on0_n tap23 vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ about 700 Ohm at ss and code 0, the least overdrive
XMS1 vwl on1_n tap24 vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ same as code 0
XMS2 vwl on2_n tap25 vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ same as code 0
XMS3 vwl on3_n tap26 vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ same as code 0
XMS4 vwl on4_n tap27 vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ same as code 0
XMS5 vwl on5_n tap28 vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ same as code 0
XMS6 vwl on6_n tap29 vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ same as code 0
XMS7 vwl on7_n vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ same as code 0

* hold capacitor, 6.1 pF in four equal plates
XC1 vwl vss cap_cmim w=32u l=32u $ four plates give 6.1 pF, droop near a third of a step
XC2 vwl vss cap_cmim w=32u l=32u $ plate
XC3 vwl vss cap_cmim w=32u l=32u $ plate
XC4 vwl vss cap_cmim w=32u l=32u $ plate
.ends wl_levelgen

.subckt levelgen_nand3 a b c y vdd vss
XMN1 y a n1 vss sg13_lv_nmos w=0.45u l=0.13u $ three in series, the code is static
XMN2 n1 b n2 vss sg13_lv_nmos w=0.45u l=0.13u $ stack
XMN3 n2 c vss vss sg13_lv_nmos w=0.45u l=0.13u $ stack
XMP1 y a vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ small, a slow release only delays the code change
XMP2 y b vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ parallel
XMP3 y c vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ parallel
.ends levelgen_nand3
