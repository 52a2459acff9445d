* trimmed word-line levels
.include ../cells/wl_bank.sp
.include ../cells/sram_cell.sp

* supplies, 100 ns power-up ramp
Vdd vdd 0 pwl(0 0 100n {vdd})
Vbank vdd_bank 0 pwl(0 0 100n {vdd})

* trim code, one 340 ns slot per code from 100 ns: 0 7 6 5 4 3 2 1
Vt0 trim0_in 0 pwl(0 0 440n 0 440.1n {vdd} 780n {vdd} 780.1n 0 1120n 0 1120.1n {vdd} 1460n {vdd}
+ 1460.1n 0 1800n 0 1800.1n {vdd} 2140n {vdd} 2140.1n 0 2480n 0 2480.1n {vdd})
Vt1 trim1_in 0 pwl(0 0 440n 0 440.1n {vdd} 1120n {vdd} 1120.1n 0 1800n 0 1800.1n {vdd} 2480n {vdd}
+ 2480.1n 0)
Vt2 trim2_in 0 pwl(0 0 440n 0 440.1n {vdd} 1800n {vdd} 1800.1n 0)
XBT0 trim0 trim0_in vdd 0 sg13g2_buf_1
XBT1 trim1 trim1_in vdd 0 sg13g2_buf_1
XBT2 trim2 trim2_in vdd 0 sg13g2_buf_1

* up to ten 1.2 ns pulses at 50 MHz, the first 150 ns into each slot; pulses past the parameter fires
* have no height, so that the trim search can take fewer
.param fires=10
Vfire fire 0 pwl(0 0 150n 0 150.1n {vdd*(fires>=1)} 151.2n {vdd*(fires>=1)} 151.3n 0
+ 170n 0 170.1n {vdd*(fires>=2)} 171.2n {vdd*(fires>=2)} 171.3n 0
+ 190n 0 190.1n {vdd*(fires>=3)} 191.2n {vdd*(fires>=3)} 191.3n 0
+ 210n 0 210.1n {vdd*(fires>=4)} 211.2n {vdd*(fires>=4)} 211.3n 0
+ 230n 0 230.1n {vdd*(fires>=5)} 231.2n {vdd*(fires>=5)} 231.3n 0
+ 250n 0 250.1n {vdd*(fires>=6)} 251.2n {vdd*(fires>=6)} 251.3n 0
+ 270n 0 270.1n {vdd*(fires>=7)} 271.2n {vdd*(fires>=7)} 271.3n 0
+ 290n 0 290.1n {vdd*(fires>=8)} 291.2n {vdd*(fires>=8)} 291.3n 0
+ 310n 0 310.1n {vdd*(fires>=9)} 311.2n {vdd*(fires>=9)} 311.3n 0
+ 330n 0 330.1n {vdd*(fires>=10)} 331.2n {vdd*(fires>=10)} 331.3n 0 340n 0) r=0 td=100n
XBS0 sel0 fire vdd 0 sg13g2_buf_1
XBS1 rsel fire vdd 0 sg13g2_buf_1

* bank under test, rows 1 to 15 idle
XBANK trim0 trim1 trim2 sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsel
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vwl vdd_bank 0 wl_bank

* word line 0 load, 16 cells with bitlines at vdd and the wire
XL0 vdd vdd wl0 vdd 0 sram_cell
XL1 vdd vdd wl0 vdd 0 sram_cell
XL2 vdd vdd wl0 vdd 0 sram_cell
XL3 vdd vdd wl0 vdd 0 sram_cell
XL4 vdd vdd wl0 vdd 0 sram_cell
XL5 vdd vdd wl0 vdd 0 sram_cell
XL6 vdd vdd wl0 vdd 0 sram_cell
XL7 vdd vdd wl0 vdd 0 sram_cell
XL8 vdd vdd wl0 vdd 0 sram_cell
XL9 vdd vdd wl0 vdd 0 sram_cell
XL10 vdd vdd wl0 vdd 0 sram_cell
XL11 vdd vdd wl0 vdd 0 sram_cell
XL12 vdd vdd wl0 vdd 0 sram_cell
XL13 vdd vdd wl0 vdd 0 sram_cell
XL14 vdd vdd wl0 vdd 0 sram_cell
XL15 vdd vdd wl0 vdd 0 sram_cell
XCW0 wl0 0 cparasitic c=10f

* replica word line load, four access gates
XR0 vdd rout0 vdd rwl vdd 0 sram_half
XR1 vdd rout1 vdd rwl vdd 0 sram_half
XR2 vdd rout2 vdd rwl vdd 0 sram_half
XR3 vdd rout3 vdd rwl vdd 0 sram_half

* Loosen reltol to halve the run time inside every trim search. The levels agree with a
* run at 1e-4 within 0.1 mV.
.option reltol=1e-3

* lowest level during the last pulse of each slot, and during the fourth
.meas tran vwl_load0 min v(vwl) from={250n+(fires-1)*20n} to={253n+(fires-1)*20n}
.meas tran vwl_load7 min v(vwl) from={590n+(fires-1)*20n} to={593n+(fires-1)*20n}
.meas tran vwl_load6 min v(vwl) from={930n+(fires-1)*20n} to={933n+(fires-1)*20n}
.meas tran vwl_load5 min v(vwl) from={1270n+(fires-1)*20n} to={1273n+(fires-1)*20n}
.meas tran vwl_load4 min v(vwl) from={1610n+(fires-1)*20n} to={1613n+(fires-1)*20n}
.meas tran vwl_load3 min v(vwl) from={1950n+(fires-1)*20n} to={1953n+(fires-1)*20n}
.meas tran vwl_load2 min v(vwl) from={2290n+(fires-1)*20n} to={2293n+(fires-1)*20n}
.meas tran vwl_load1 min v(vwl) from={2630n+(fires-1)*20n} to={2633n+(fires-1)*20n}
.meas tran vwl_fourth0 min v(vwl) from=310n to=313n
.meas tran vwl_fourth7 min v(vwl) from=650n to=653n
.meas tran vwl_fourth6 min v(vwl) from=990n to=993n
.meas tran vwl_fourth5 min v(vwl) from=1330n to=1333n
.meas tran vwl_fourth4 min v(vwl) from=1670n to=1673n
.meas tran vwl_fourth3 min v(vwl) from=2010n to=2013n
.meas tran vwl_fourth2 min v(vwl) from=2350n to=2353n
.meas tran vwl_fourth1 min v(vwl) from=2690n to=2693n

.control
save v(vwl) i(vbank)
tran 1n 2820n 0 5n

* take the DC level 5 ns before the first pulse of each slot
meas tran vwl_dc0 find v(vwl) at=245n
meas tran vwl_dc7 find v(vwl) at=585n
meas tran vwl_dc6 find v(vwl) at=925n
meas tran vwl_dc5 find v(vwl) at=1265n
meas tran vwl_dc4 find v(vwl) at=1605n
meas tran vwl_dc3 find v(vwl) at=1945n
meas tran vwl_dc2 find v(vwl) at=2285n
meas tran vwl_dc1 find v(vwl) at=2625n

* string current, idle at code 0
meas tran ibank avg i(vbank) from=200n to=245n
let istring_ua = -1e6 * ibank

* span and smallest step
compose dc values $&vwl_dc0 $&vwl_dc1 $&vwl_dc2 $&vwl_dc3 $&vwl_dc4 $&vwl_dc5 $&vwl_dc6 $&vwl_dc7
let steps = dc[1,7] - dc[0,6]
let span_mv = 1000 * (vwl_dc7 - vwl_dc0)
let min_step_mv = 1000 * vecmin(steps)

* settle within 1 mV, after the ramp ends and after the code change from 0 to 7
let low_edge0 = vwl_dc0 - 1e-3
let low_edge7 = vwl_dc7 - 1e-3
meas tran t_power when v(vwl)=$&low_edge0 cross=last from=100n to=245n
meas tran t_code when v(vwl)=$&low_edge7 cross=last from=440n to=585n
let settle_power_ns = 1e9 * (t_power - 100e-9)
let settle_code_ns = 1e9 * (t_code - 440e-9)
compose settles values $&settle_power_ns $&settle_code_ns
let settle_ns = vecmax(settles)

print istring_ua span_mv min_step_mv settle_power_ns settle_code_ns settle_ns
.endc
.end
