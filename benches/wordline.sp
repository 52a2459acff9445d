* row decoder and word-line bank
.include ../cells/row_decoder.sp
.include ../cells/wl_bank.sp
.include ../cells/sram_cell.sp

* supplies, 100 ns power-up ramp
Vdd vdd 0 pwl(0 0 100n {vdd})

* trim code 0 for the first pass, code 7 from 666 ns
Vtrim trim_in 0 pwl(0 0 666n 0 666.1n {vdd})
XBT0 trim0 trim_in vdd 0 sg13g2_buf_1
XBT1 trim1 trim_in vdd 0 sg13g2_buf_1
XBT2 trim2 trim_in vdd 0 sg13g2_buf_1

* address steps 0 to 15 every 20 ns from 350 ns, again from 670 ns
Va0 a0_in 0 pulse(0 {vdd} 370n 100p 100p 19.9n 40n)
Va1 a1_in 0 pulse(0 {vdd} 390n 100p 100p 39.9n 80n)
Va2 a2_in 0 pulse(0 {vdd} 430n 100p 100p 79.9n 160n)
Va3 a3_in 0 pulse(0 {vdd} 510n 100p 100p 159.9n 320n)
XBA0 a0 a0_in vdd 0 sg13g2_buf_1
XBA1 a1 a1_in vdd 0 sg13g2_buf_1
XBA2 a2 a2_in vdd 0 sg13g2_buf_1
XBA3 a3 a3_in vdd 0 sg13g2_buf_1

* access pulse, 1.5 ns wide, 5 ns into each cycle
Vwlen wlen_in 0 pwl(0 0 5n 0 5.1n {vdd} 6.5n {vdd} 6.6n 0 25n 0 25.1n {vdd} 26.5n {vdd} 26.6n 0 45n
+ 0 45.1n {vdd} 46.5n {vdd} 46.6n 0 65n 0 65.1n {vdd} 66.5n {vdd} 66.6n 0 85n 0 85.1n {vdd} 86.5n
+ {vdd} 86.6n 0 105n 0 105.1n {vdd} 106.5n {vdd} 106.6n 0 125n 0 125.1n {vdd} 126.5n {vdd} 126.6n 0
+ 145n 0 145.1n {vdd} 146.5n {vdd} 146.6n 0 165n 0 165.1n {vdd} 166.5n {vdd} 166.6n 0 185n 0 185.1n
+ {vdd} 186.5n {vdd} 186.6n 0 205n 0 205.1n {vdd} 206.5n {vdd} 206.6n 0 225n 0 225.1n {vdd} 226.5n
+ {vdd} 226.6n 0 245n 0 245.1n {vdd} 246.5n {vdd} 246.6n 0 265n 0 265.1n {vdd} 266.5n {vdd} 266.6n 0
+ 285n 0 285.1n {vdd} 286.5n {vdd} 286.6n 0 305n 0 305.1n {vdd} 306.5n {vdd} 306.6n 0 320n 0) r=0
+ td=350n
XBW wlen wlen_in vdd 0 sg13g2_buf_2
XBR rsel wlen_in vdd 0 sg13g2_buf_1

* blocks under test
XDEC a0 a1 a2 a3 wlen sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 row_decoder
XBANK trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 rsel
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vwl vdd 0 wl_bank

* word-line loads, 16 cells a row with bitlines at vdd, and the wire
XL0_0 vdd vdd wl0 vdd 0 sram_cell
XL0_1 vdd vdd wl0 vdd 0 sram_cell
XL0_2 vdd vdd wl0 vdd 0 sram_cell
XL0_3 vdd vdd wl0 vdd 0 sram_cell
XL0_4 vdd vdd wl0 vdd 0 sram_cell
XL0_5 vdd vdd wl0 vdd 0 sram_cell
XL0_6 vdd vdd wl0 vdd 0 sram_cell
XL0_7 vdd vdd wl0 vdd 0 sram_cell
XL0_8 vdd vdd wl0 vdd 0 sram_cell
XL0_9 vdd vdd wl0 vdd 0 sram_cell
XL0_10 vdd vdd wl0 vdd 0 sram_cell
XL0_11 vdd vdd wl0 vdd 0 sram_cell
XL0_12 vdd vdd wl0 vdd 0 sram_cell
XL0_13 vdd vdd wl0 vdd 0 sram_cell
XL0_14 vdd vdd wl0 vdd 0 sram_cell
XL0_15 vdd vdd wl0 vdd 0 sram_cell
XCW0 wl0 0 cparasitic c=10f
XL1_0 vdd vdd wl1 vdd 0 sram_cell
XL1_1 vdd vdd wl1 vdd 0 sram_cell
XL1_2 vdd vdd wl1 vdd 0 sram_cell
XL1_3 vdd vdd wl1 vdd 0 sram_cell
XL1_4 vdd vdd wl1 vdd 0 sram_cell
XL1_5 vdd vdd wl1 vdd 0 sram_cell
XL1_6 vdd vdd wl1 vdd 0 sram_cell
XL1_7 vdd vdd wl1 vdd 0 sram_cell
XL1_8 vdd vdd wl1 vdd 0 sram_cell
XL1_9 vdd vdd wl1 vdd 0 sram_cell
XL1_10 vdd vdd wl1 vdd 0 sram_cell
XL1_11 vdd vdd wl1 vdd 0 sram_cell
XL1_12 vdd vdd wl1 vdd 0 sram_cell
XL1_13 vdd vdd wl1 vdd 0 sram_cell
XL1_14 vdd vdd wl1 vdd 0 sram_cell
XL1_15 vdd vdd wl1 vdd 0 sram_cell
XCW1 wl1 0 cparasitic c=10f
XL2_0 vdd vdd wl2 vdd 0 sram_cell
XL2_1 vdd vdd wl2 vdd 0 sram_cell
XL2_2 vdd vdd wl2 vdd 0 sram_cell
XL2_3 vdd vdd wl2 vdd 0 sram_cell
XL2_4 vdd vdd wl2 vdd 0 sram_cell
XL2_5 vdd vdd wl2 vdd 0 sram_cell
XL2_6 vdd vdd wl2 vdd 0 sram_cell
XL2_7 vdd vdd wl2 vdd 0 sram_cell
XL2_8 vdd vdd wl2 vdd 0 sram_cell
XL2_9 vdd vdd wl2 vdd 0 sram_cell
XL2_10 vdd vdd wl2 vdd 0 sram_cell
XL2_11 vdd vdd wl2 vdd 0 sram_cell
XL2_12 vdd vdd wl2 vdd 0 sram_cell
XL2_13 vdd vdd wl2 vdd 0 sram_cell
XL2_14 vdd vdd wl2 vdd 0 sram_cell
XL2_15 vdd vdd wl2 vdd 0 sram_cell
XCW2 wl2 0 cparasitic c=10f
XL3_0 vdd vdd wl3 vdd 0 sram_cell
XL3_1 vdd vdd wl3 vdd 0 sram_cell
XL3_2 vdd vdd wl3 vdd 0 sram_cell
XL3_3 vdd vdd wl3 vdd 0 sram_cell
XL3_4 vdd vdd wl3 vdd 0 sram_cell
XL3_5 vdd vdd wl3 vdd 0 sram_cell
XL3_6 vdd vdd wl3 vdd 0 sram_cell
XL3_7 vdd vdd wl3 vdd 0 sram_cell
XL3_8 vdd vdd wl3 vdd 0 sram_cell
XL3_9 vdd vdd wl3 vdd 0 sram_cell
XL3_10 vdd vdd wl3 vdd 0 sram_cell
XL3_11 vdd vdd wl3 vdd 0 sram_cell
XL3_12 vdd vdd wl3 vdd 0 sram_cell
XL3_13 vdd vdd wl3 vdd 0 sram_cell
XL3_14 vdd vdd wl3 vdd 0 sram_cell
XL3_15 vdd vdd wl3 vdd 0 sram_cell
XCW3 wl3 0 cparasitic c=10f
XL4_0 vdd vdd wl4 vdd 0 sram_cell
XL4_1 vdd vdd wl4 vdd 0 sram_cell
XL4_2 vdd vdd wl4 vdd 0 sram_cell
XL4_3 vdd vdd wl4 vdd 0 sram_cell
XL4_4 vdd vdd wl4 vdd 0 sram_cell
XL4_5 vdd vdd wl4 vdd 0 sram_cell
XL4_6 vdd vdd wl4 vdd 0 sram_cell
XL4_7 vdd vdd wl4 vdd 0 sram_cell
XL4_8 vdd vdd wl4 vdd 0 sram_cell
XL4_9 vdd vdd wl4 vdd 0 sram_cell
XL4_10 vdd vdd wl4 vdd 0 sram_cell
XL4_11 vdd vdd wl4 vdd 0 sram_cell
XL4_12 vdd vdd wl4 vdd 0 sram_cell
XL4_13 vdd vdd wl4 vdd 0 sram_cell
XL4_14 vdd vdd wl4 vdd 0 sram_cell
XL4_15 vdd vdd wl4 vdd 0 sram_cell
XCW4 wl4 0 cparasitic c=10f
XL5_0 vdd vdd wl5 vdd 0 sram_cell
XL5_1 vdd vdd wl5 vdd 0 sram_cell
XL5_2 vdd vdd wl5 vdd 0 sram_cell
XL5_3 vdd vdd wl5 vdd 0 sram_cell
XL5_4 vdd vdd wl5 vdd 0 sram_cell
XL5_5 vdd vdd wl5 vdd 0 sram_cell
XL5_6 vdd vdd wl5 vdd 0 sram_cell
XL5_7 vdd vdd wl5 vdd 0 sram_cell
XL5_8 vdd vdd wl5 vdd 0 sram_cell
XL5_9 vdd vdd wl5 vdd 0 sram_cell
XL5_10 vdd vdd wl5 vdd 0 sram_cell
XL5_11 vdd vdd wl5 vdd 0 sram_cell
XL5_12 vdd vdd wl5 vdd 0 sram_cell
XL5_13 vdd vdd wl5 vdd 0 sram_cell
XL5_14 vdd vdd wl5 vdd 0 sram_cell
XL5_15 vdd vdd wl5 vdd 0 sram_cell
XCW5 wl5 0 cparasitic c=10f
XL6_0 vdd vdd wl6 vdd 0 sram_cell
XL6_1 vdd vdd wl6 vdd 0 sram_cell
XL6_2 vdd vdd wl6 vdd 0 sram_cell
XL6_3 vdd vdd wl6 vdd 0 sram_cell
XL6_4 vdd vdd wl6 vdd 0 sram_cell
XL6_5 vdd vdd wl6 vdd 0 sram_cell
XL6_6 vdd vdd wl6 vdd 0 sram_cell
XL6_7 vdd vdd wl6 vdd 0 sram_cell
XL6_8 vdd vdd wl6 vdd 0 sram_cell
XL6_9 vdd vdd wl6 vdd 0 sram_cell
XL6_10 vdd vdd wl6 vdd 0 sram_cell
XL6_11 vdd vdd wl6 vdd 0 sram_cell
XL6_12 vdd vdd wl6 vdd 0 sram_cell
XL6_13 vdd vdd wl6 vdd 0 sram_cell
XL6_14 vdd vdd wl6 vdd 0 sram_cell
XL6_15 vdd vdd wl6 vdd 0 sram_cell
XCW6 wl6 0 cparasitic c=10f
XL7_0 vdd vdd wl7 vdd 0 sram_cell
XL7_1 vdd vdd wl7 vdd 0 sram_cell
XL7_2 vdd vdd wl7 vdd 0 sram_cell
XL7_3 vdd vdd wl7 vdd 0 sram_cell
XL7_4 vdd vdd wl7 vdd 0 sram_cell
XL7_5 vdd vdd wl7 vdd 0 sram_cell
XL7_6 vdd vdd wl7 vdd 0 sram_cell
XL7_7 vdd vdd wl7 vdd 0 sram_cell
XL7_8 vdd vdd wl7 vdd 0 sram_cell
XL7_9 vdd vdd wl7 vdd 0 sram_cell
XL7_10 vdd vdd wl7 vdd 0 sram_cell
XL7_11 vdd vdd wl7 vdd 0 sram_cell
XL7_12 vdd vdd wl7 vdd 0 sram_cell
XL7_13 vdd vdd wl7 vdd 0 sram_cell
XL7_14 vdd vdd wl7 vdd 0 sram_cell
XL7_15 vdd vdd wl7 vdd 0 sram_cell
XCW7 wl7 0 cparasitic c=10f
XL8_0 vdd vdd wl8 vdd 0 sram_cell
XL8_1 vdd vdd wl8 vdd 0 sram_cell
XL8_2 vdd vdd wl8 vdd 0 sram_cell
XL8_3 vdd vdd wl8 vdd 0 sram_cell
XL8_4 vdd vdd wl8 vdd 0 sram_cell
XL8_5 vdd vdd wl8 vdd 0 sram_cell
XL8_6 vdd vdd wl8 vdd 0 sram_cell
XL8_7 vdd vdd wl8 vdd 0 sram_cell
XL8_8 vdd vdd wl8 vdd 0 sram_cell
XL8_9 vdd vdd wl8 vdd 0 sram_cell
XL8_10 vdd vdd wl8 vdd 0 sram_cell
XL8_11 vdd vdd wl8 vdd 0 sram_cell
XL8_12 vdd vdd wl8 vdd 0 sram_cell
XL8_13 vdd vdd wl8 vdd 0 sram_cell
XL8_14 vdd vdd wl8 vdd 0 sram_cell
XL8_15 vdd vdd wl8 vdd 0 sram_cell
XCW8 wl8 0 cparasitic c=10f
XL9_0 vdd vdd wl9 vdd 0 sram_cell
XL9_1 vdd vdd wl9 vdd 0 sram_cell
XL9_2 vdd vdd wl9 vdd 0 sram_cell
XL9_3 vdd vdd wl9 vdd 0 sram_cell
XL9_4 vdd vdd wl9 vdd 0 sram_cell
XL9_5 vdd vdd wl9 vdd 0 sram_cell
XL9_6 vdd vdd wl9 vdd 0 sram_cell
XL9_7 vdd vdd wl9 vdd 0 sram_cell
XL9_8 vdd vdd wl9 vdd 0 sram_cell
XL9_9 vdd vdd wl9 vdd 0 sram_cell
XL9_10 vdd vdd wl9 vdd 0 sram_cell
XL9_11 vdd vdd wl9 vdd 0 sram_cell
XL9_12 vdd vdd wl9 vdd 0 sram_cell
XL9_13 vdd vdd wl9 vdd 0 sram_cell
XL9_14 vdd vdd wl9 vdd 0 sram_cell
XL9_15 vdd vdd wl9 vdd 0 sram_cell
XCW9 wl9 0 cparasitic c=10f
XL10_0 vdd vdd wl10 vdd 0 sram_cell
XL10_1 vdd vdd wl10 vdd 0 sram_cell
XL10_2 vdd vdd wl10 vdd 0 sram_cell
XL10_3 vdd vdd wl10 vdd 0 sram_cell
XL10_4 vdd vdd wl10 vdd 0 sram_cell
XL10_5 vdd vdd wl10 vdd 0 sram_cell
XL10_6 vdd vdd wl10 vdd 0 sram_cell
XL10_7 vdd vdd wl10 vdd 0 sram_cell
XL10_8 vdd vdd wl10 vdd 0 sram_cell
XL10_9 vdd vdd wl10 vdd 0 sram_cell
XL10_10 vdd vdd wl10 vdd 0 sram_cell
XL10_11 vdd vdd wl10 vdd 0 sram_cell
XL10_12 vdd vdd wl10 vdd 0 sram_cell
XL10_13 vdd vdd wl10 vdd 0 sram_cell
XL10_14 vdd vdd wl10 vdd 0 sram_cell
XL10_15 vdd vdd wl10 vdd 0 sram_cell
XCW10 wl10 0 cparasitic c=10f
XL11_0 vdd vdd wl11 vdd 0 sram_cell
XL11_1 vdd vdd wl11 vdd 0 sram_cell
XL11_2 vdd vdd wl11 vdd 0 sram_cell
XL11_3 vdd vdd wl11 vdd 0 sram_cell
XL11_4 vdd vdd wl11 vdd 0 sram_cell
XL11_5 vdd vdd wl11 vdd 0 sram_cell
XL11_6 vdd vdd wl11 vdd 0 sram_cell
XL11_7 vdd vdd wl11 vdd 0 sram_cell
XL11_8 vdd vdd wl11 vdd 0 sram_cell
XL11_9 vdd vdd wl11 vdd 0 sram_cell
XL11_10 vdd vdd wl11 vdd 0 sram_cell
XL11_11 vdd vdd wl11 vdd 0 sram_cell
XL11_12 vdd vdd wl11 vdd 0 sram_cell
XL11_13 vdd vdd wl11 vdd 0 sram_cell
XL11_14 vdd vdd wl11 vdd 0 sram_cell
XL11_15 vdd vdd wl11 vdd 0 sram_cell
XCW11 wl11 0 cparasitic c=10f
XL12_0 vdd vdd wl12 vdd 0 sram_cell
XL12_1 vdd vdd wl12 vdd 0 sram_cell
XL12_2 vdd vdd wl12 vdd 0 sram_cell
XL12_3 vdd vdd wl12 vdd 0 sram_cell
XL12_4 vdd vdd wl12 vdd 0 sram_cell
XL12_5 vdd vdd wl12 vdd 0 sram_cell
XL12_6 vdd vdd wl12 vdd 0 sram_cell
XL12_7 vdd vdd wl12 vdd 0 sram_cell
XL12_8 vdd vdd wl12 vdd 0 sram_cell
XL12_9 vdd vdd wl12 vdd 0 sram_cell
XL12_10 vdd vdd wl12 vdd 0 sram_cell
XL12_11 vdd vdd wl12 vdd 0 sram_cell
XL12_12 vdd vdd wl12 vdd 0 sram_cell
XL12_13 vdd vdd wl12 vdd 0 sram_cell
XL12_14 vdd vdd wl12 vdd 0 sram_cell
XL12_15 vdd vdd wl12 vdd 0 sram_cell
XCW12 wl12 0 cparasitic c=10f
XL13_0 vdd vdd wl13 vdd 0 sram_cell
XL13_1 vdd vdd wl13 vdd 0 sram_cell
XL13_2 vdd vdd wl13 vdd 0 sram_cell
XL13_3 vdd vdd wl13 vdd 0 sram_cell
XL13_4 vdd vdd wl13 vdd 0 sram_cell
XL13_5 vdd vdd wl13 vdd 0 sram_cell
XL13_6 vdd vdd wl13 vdd 0 sram_cell
XL13_7 vdd vdd wl13 vdd 0 sram_cell
XL13_8 vdd vdd wl13 vdd 0 sram_cell
XL13_9 vdd vdd wl13 vdd 0 sram_cell
XL13_10 vdd vdd wl13 vdd 0 sram_cell
XL13_11 vdd vdd wl13 vdd 0 sram_cell
XL13_12 vdd vdd wl13 vdd 0 sram_cell
XL13_13 vdd vdd wl13 vdd 0 sram_cell
XL13_14 vdd vdd wl13 vdd 0 sram_cell
XL13_15 vdd vdd wl13 vdd 0 sram_cell
XCW13 wl13 0 cparasitic c=10f
XL14_0 vdd vdd wl14 vdd 0 sram_cell
XL14_1 vdd vdd wl14 vdd 0 sram_cell
XL14_2 vdd vdd wl14 vdd 0 sram_cell
XL14_3 vdd vdd wl14 vdd 0 sram_cell
XL14_4 vdd vdd wl14 vdd 0 sram_cell
XL14_5 vdd vdd wl14 vdd 0 sram_cell
XL14_6 vdd vdd wl14 vdd 0 sram_cell
XL14_7 vdd vdd wl14 vdd 0 sram_cell
XL14_8 vdd vdd wl14 vdd 0 sram_cell
XL14_9 vdd vdd wl14 vdd 0 sram_cell
XL14_10 vdd vdd wl14 vdd 0 sram_cell
XL14_11 vdd vdd wl14 vdd 0 sram_cell
XL14_12 vdd vdd wl14 vdd 0 sram_cell
XL14_13 vdd vdd wl14 vdd 0 sram_cell
XL14_14 vdd vdd wl14 vdd 0 sram_cell
XL14_15 vdd vdd wl14 vdd 0 sram_cell
XCW14 wl14 0 cparasitic c=10f
XL15_0 vdd vdd wl15 vdd 0 sram_cell
XL15_1 vdd vdd wl15 vdd 0 sram_cell
XL15_2 vdd vdd wl15 vdd 0 sram_cell
XL15_3 vdd vdd wl15 vdd 0 sram_cell
XL15_4 vdd vdd wl15 vdd 0 sram_cell
XL15_5 vdd vdd wl15 vdd 0 sram_cell
XL15_6 vdd vdd wl15 vdd 0 sram_cell
XL15_7 vdd vdd wl15 vdd 0 sram_cell
XL15_8 vdd vdd wl15 vdd 0 sram_cell
XL15_9 vdd vdd wl15 vdd 0 sram_cell
XL15_10 vdd vdd wl15 vdd 0 sram_cell
XL15_11 vdd vdd wl15 vdd 0 sram_cell
XL15_12 vdd vdd wl15 vdd 0 sram_cell
XL15_13 vdd vdd wl15 vdd 0 sram_cell
XL15_14 vdd vdd wl15 vdd 0 sram_cell
XL15_15 vdd vdd wl15 vdd 0 sram_cell
XCW15 wl15 0 cparasitic c=10f

* replica word line load, four access gates
XR0 vdd rout0 vdd rwl vdd 0 sram_half
XR1 vdd rout1 vdd rwl vdd 0 sram_half
XR2 vdd rout2 vdd rwl vdd 0 sram_half
XR3 vdd rout3 vdd rwl vdd 0 sram_half

* Use KLU because Sparse 1.3 reorders this matrix badly when it starts from 0 V at -40 C
* (about a second a factorisation). reltol=1e-3 keeps the run to a few minutes.
.option reltol=1e-3 klu

.control
save v(vdd) v(wlen) v(vwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 1n 990n 0 5n

* check every row in every cycle of both passes
let wrong_rows = 0
let t_wl_code7_ns = 0
let t_wl_code0_ns = 0
let half_vdd = 0.5 * v(vdd)[length(v(vdd)) - 1]
let low_limit = 0.1 * v(vdd)[length(v(vdd)) - 1]
foreach pass 0 1
  foreach address 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let start = 350e-9 + 320e-9 * $pass + 20e-9 * $address
    let stop = start + 20e-9
    let probe = start + 4e-9

    * take the pulse start and the level for this cycle
    let t_pulse = -1
    meas tran t_pulse when v(wlen)=$&half_vdd rise=1 from=$&start to=$&stop > /dev/null
    let vwl_now = -1
    meas tran vwl_now find v(vwl) at=$&probe > /dev/null
    let half_vwl = 0.5 * vwl_now

    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let peak = -1
      meas tran peak max v(wl$row) from=$&start to=$&stop > /dev/null
      if $row = $address
        let t_wl = -1
        meas tran t_wl when v(wl$row)=$&half_vwl rise=1 from=$&start to=$&stop > /dev/null
        if t_wl < 0 or t_pulse < 0 or vwl_now < 0 or peak < half_vwl
          let wrong_rows = wrong_rows + 1
        else
          let delay_ns = 1e9 * (t_wl - t_pulse)
          if $pass = 0
            if delay_ns > t_wl_code0_ns
              let t_wl_code0_ns = delay_ns
            end
          else
            if delay_ns > t_wl_code7_ns
              let t_wl_code7_ns = delay_ns
            end
          end
        end
      else
        if peak < 0 or peak > low_limit
          let wrong_rows = wrong_rows + 1
        end
      end
    end
  end
end

print wrong_rows t_wl_code7_ns t_wl_code0_ns
.endc
.end
