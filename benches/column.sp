* column read and write at 50 MHz
.include ../cells/sram_cell.sp
.include ../cells/col_io.sp
.include ../cells/sense_amp.sp
.include ../cells/replica.sp

.param code=7
.param vwl={vdd*(23+code)/30}
.param tper=20n tr=100p tpre=0.5n tloop=0.3n
.param trbl=6n trbls=6n
.param tpw={trbl+tloop} tpws={trbls+tloop}
.param c0=3n c1={c0+tper} c2={c0+2*tper} c3={c0+3*tper}

* supplies
Vdd vdd 0 {vdd}
Vvwl vwl 0 {vwl}

* column of 16 cells on row 0 to 15
XC0 bl blb wl0 vdd 0 sram_cell
XC1 bl blb wl1 vdd 0 sram_cell
XC2 bl blb wl2 vdd 0 sram_cell
XC3 bl blb wl3 vdd 0 sram_cell
XC4 bl blb wl4 vdd 0 sram_cell
XC5 bl blb wl5 vdd 0 sram_cell
XC6 bl blb wl6 vdd 0 sram_cell
XC7 bl blb wl7 vdd 0 sram_cell
XC8 bl blb wl8 vdd 0 sram_cell
XC9 bl blb wl9 vdd 0 sram_cell
XC10 bl blb wl10 vdd 0 sram_cell
XC11 bl blb wl11 vdd 0 sram_cell
XC12 bl blb wl12 vdd 0 sram_cell
XC13 bl blb wl13 vdd 0 sram_cell
XC14 bl blb wl14 vdd 0 sram_cell
XC15 bl blb wl15 vdd 0 sram_cell

* bitline wire, 16 rows of 2.5 um at 0.2 fF/um
XCWBL bl 0 cparasitic c=8f
XCWBLB blb 0 cparasitic c=8f

* column periphery
XIO bl blb pre_n wen d stress vdd 0 col_io
XSA bl blb sae q vdd 0 sense_amp
XREP rwl stress pre_n rbl_done sense_done vdd 0 replica

* next-stage loads
XLQ qload q vdd 0 sg13g2_inv_1
XCWQ q 0 cparasitic c=10f
XLD doneload rbl_done vdd 0 sg13g2_inv_1

* word lines at the trimmed level
XBW0 wl0 wl0_in vwl 0 sg13g2_buf_2
XBRWL rwl wl0_in vwl 0 sg13g2_buf_2
XBW1 wl1 0 vwl 0 sg13g2_buf_2
XBW2 wl2 0 vwl 0 sg13g2_buf_2
XBW3 wl3 0 vwl 0 sg13g2_buf_2
XBW4 wl4 0 vwl 0 sg13g2_buf_2
XBW5 wl5 0 vwl 0 sg13g2_buf_2
XBW6 wl6 0 vwl 0 sg13g2_buf_2
XBW7 wl7 0 vwl 0 sg13g2_buf_2
XBW8 wl8 0 vwl 0 sg13g2_buf_2
XBW9 wl9 0 vwl 0 sg13g2_buf_2
XBW10 wl10 0 vwl 0 sg13g2_buf_2
XBW11 wl11 0 vwl 0 sg13g2_buf_2
XBW12 wl12 0 vwl 0 sg13g2_buf_2
XBW13 wl13 0 vwl 0 sg13g2_buf_2
XBW14 wl14 0 vwl 0 sg13g2_buf_2
XBW15 wl15 0 vwl 0 sg13g2_buf_2

* word-line wire and the access gates of the other 15 columns
XCWW0 wl0 0 cparasitic c=15f
XCWW1 wl1 0 cparasitic c=15f
XCWW2 wl2 0 cparasitic c=15f
XCWW3 wl3 0 cparasitic c=15f
XCWW4 wl4 0 cparasitic c=15f
XCWW5 wl5 0 cparasitic c=15f
XCWW6 wl6 0 cparasitic c=15f
XCWW7 wl7 0 cparasitic c=15f
XCWW8 wl8 0 cparasitic c=15f
XCWW9 wl9 0 cparasitic c=15f
XCWW10 wl10 0 cparasitic c=15f
XCWW11 wl11 0 cparasitic c=15f
XCWW12 wl12 0 cparasitic c=15f
XCWW13 wl13 0 cparasitic c=15f
XCWW14 wl14 0 cparasitic c=15f
XCWW15 wl15 0 cparasitic c=15f
XCWRWL rwl 0 cparasitic c=5f

* control buffers
XBPRE pre_n pre_in vdd 0 sg13g2_buf_1
XBWEN wen wen_in vdd 0 sg13g2_buf_1
XBD d d_in vdd 0 sg13g2_buf_1
XBSAE sae sae_in vdd 0 sg13g2_buf_1
XBST stress stress_in vdd 0 sg13g2_buf_1

* Write 1 in STRESS, read 1, write 0 in STRESS, read 0. Each pulse ends tloop
* after the replica fires, so trbl and trbls take the delays of a first pass.
Vwl wl0_in 0 PWL(0 0
+ {c0} 0 {c0+tr} {vwl} {c0+tpws} {vwl} {c0+tpws+tr} 0
+ {c1} 0 {c1+tr} {vwl} {c1+tpw} {vwl} {c1+tpw+tr} 0
+ {c2} 0 {c2+tr} {vwl} {c2+tpws} {vwl} {c2+tpws+tr} 0
+ {c3} 0 {c3+tr} {vwl} {c3+tpw} {vwl} {c3+tpw+tr} 0)
Vpre pre_in 0 PWL(0 0
+ {c0} 0 {c0+tr} {vdd} {c0+tpws+tpre} {vdd} {c0+tpws+tpre+tr} 0
+ {c1} 0 {c1+tr} {vdd} {c1+tpw+tpre} {vdd} {c1+tpw+tpre+tr} 0
+ {c2} 0 {c2+tr} {vdd} {c2+tpws+tpre} {vdd} {c2+tpws+tpre+tr} 0
+ {c3} 0 {c3+tr} {vdd} {c3+tpw+tpre} {vdd} {c3+tpw+tpre+tr} 0)
Vwen wen_in 0 PWL(0 0
+ {c0} 0 {c0+tr} {vdd} {c0+tpws} {vdd} {c0+tpws+tr} 0
+ {c2} 0 {c2+tr} {vdd} {c2+tpws} {vdd} {c2+tpws+tr} 0)
Vsae sae_in 0 PWL(0 0
+ {c1+tpw+tloop} 0 {c1+tpw+tloop+tr} {vdd} {c1+tper/2} {vdd} {c1+tper/2+tr} 0
+ {c3+tpw+tloop} 0 {c3+tpw+tloop+tr} {vdd} {c3+tper/2} {vdd} {c3+tper/2+tr} 0)
Vd d_in 0 PWL(0 {vdd} {c2-5n} {vdd} {c2-5n+tr} 0)
Vstress stress_in 0 PWL(0 {vdd}
+ {c1-5n} {vdd} {c1-5n+tr} 0 {c2-5n} 0 {c2-5n+tr} {vdd}
+ {c3-5n} {vdd} {c3-5n+tr} 0)

* accessed cell holds 0, the others a checkerboard, output latch 0
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xsa.qi)=0 v(xsa.qib)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)={vdd} v(xc15.qb)=0

.control
set noaskquit
save v(vdd) v(vwl) v(rwl) v(wl0) v(rbl_done) v(xrep.rbl) v(bl) v(blb) v(sae) v(q) v(xc0.q)
set missed = 0
set errors = 0
set rbl_max = 0
set rbl_stress_max = 0
set ratio_max = 0
set pulse_ratio_max = 0
set split_min = 1e9

foreach code 7 0
  alterparam code = $code
  alterparam trbl = 6n
  alterparam trbls = 6n
  reset

  * time the replica with long pulses
  tran 20p 44n
  let vhalf = v(vdd)[0]/2
  let vwlhalf = v(vwl)[0]/2
  let t_rbl = -1
  let t_rbl_stress = -1
  meas tran t_rbl_stress trig v(rwl) val=$&vwlhalf rise=1 targ v(rbl_done) val=$&vhalf rise=1
  meas tran t_rbl trig v(rwl) val=$&vwlhalf rise=2 targ v(rbl_done) val=$&vhalf rise=2
  meas tran rbl_floor min v(xrep.rbl) from=23n to=26n
  let found = (t_rbl gt 0) and (t_rbl_stress gt 0)
  let rbl_floor_mv = rbl_floor*1000
  set t_rbl_value = $&t_rbl
  set t_rbl_stress_value = $&t_rbl_stress
  set found_value = $&found
  set rbl_floor_value = $&rbl_floor_mv

  * rerun the four cycles with self-timed pulses
  alterparam trbl = $&t_rbl
  alterparam trbls = $&t_rbl_stress
  reset
  tran 20p 84n
  let vhalf = v(vdd)[0]/2
  let vwlhalf = v(vwl)[0]/2
  let t_sae1 = -1
  let t_sae3 = -1
  let t_pulse_stress = -1
  let t_pulse = -1
  meas tran t_sae1 when v(sae)=$&vhalf rise=1
  meas tran t_sae3 when v(sae)=$&vhalf rise=2
  meas tran t_pulse_stress trig v(wl0) val=$&vwlhalf rise=1 targ v(wl0) val=$&vwlhalf fall=1
  meas tran t_pulse trig v(wl0) val=$&vwlhalf rise=2 targ v(wl0) val=$&vwlhalf fall=2
  let found = $found_value and (t_sae1 gt 0) and (t_sae3 gt 0) and (t_pulse_stress gt 0) and (t_pulse gt 0)

  * measure the split at sense enable and the write flip
  meas tran bl1 find v(bl) at=$&t_sae1
  meas tran blb1 find v(blb) at=$&t_sae1
  meas tran bl3 find v(bl) at=$&t_sae3
  meas tran blb3 find v(blb) at=$&t_sae3
  let t_flip = -1
  meas tran t_flip trig v(wl0) val=$&vwlhalf rise=1 targ v(xc0.q) val=$&vhalf rise=1

  * sample the cell and q at the end of each cycle
  meas tran cell_w1 find v(xc0.q) at=22n
  meas tran q_r1 find v(q) at=42n
  meas tran q_w0 find v(q) at=62n
  meas tran cell_w0 find v(xc0.q) at=82n
  meas tran q_r0 find v(q) at=82n
  let wrong = (cell_w1 lt vhalf) + (q_r1 lt vhalf) + (q_w0 lt vhalf) + (cell_w0 gt vhalf) + (q_r0 gt vhalf)

  * print the figures of this code
  let split = abs(bl1 - blb1)*1000
  let split3 = abs(blb3 - bl3)*1000
  if split3 < split
    let split = split3
  end
  let t_rbl_ns = $t_rbl_value*1e9
  let t_rbl_stress_ns = $t_rbl_stress_value*1e9
  let ratio = t_rbl_stress_ns/t_rbl_ns
  let t_pulse_ns = t_pulse*1e9
  let t_pulse_stress_ns = t_pulse_stress*1e9
  let pulse_ratio = t_pulse_stress/t_pulse
  let t_flip_ns = t_flip*1e9
  let vwl_level = v(vwl)[0]
  echo vwl_v_code$code = $&vwl_level
  echo col_errors_code$code = $&wrong
  echo t_rbl_ns_code$code = $&t_rbl_ns
  echo t_rbl_stress_ns_code$code = $&t_rbl_stress_ns
  echo ratio_code$code = $&ratio
  echo t_pulse_ns_code$code = $&t_pulse_ns
  echo t_pulse_stress_ns_code$code = $&t_pulse_stress_ns
  echo pulse_ratio_code$code = $&pulse_ratio
  echo split_mv_code$code = $&split
  echo rbl_floor_mv_code$code = $rbl_floor_value
  if t_flip gt 0
    echo t_write_flip_ns_code$code = $&t_flip_ns
  else
    echo code $code: the write did not flip the cell
  end

  * keep the worst over the codes
  let missed = $missed + 1 - found
  let errors = $errors + wrong
  let rbl_max = max($rbl_max, t_rbl_ns)
  let rbl_stress_max = max($rbl_stress_max, t_rbl_stress_ns)
  let ratio_max = max($ratio_max, ratio)
  let pulse_ratio_max = max($pulse_ratio_max, pulse_ratio)
  let split_min = min($split_min, split)
  set missed = $&missed
  set errors = $&errors
  set rbl_max = $&rbl_max
  set rbl_stress_max = $&rbl_stress_max
  set ratio_max = $&ratio_max
  set pulse_ratio_max = $&pulse_ratio_max
  set split_min = $&split_min
end

echo meas_missed = $missed
echo col_errors = $errors
echo t_rbl_ns = $rbl_max
echo t_rbl_stress_ns = $rbl_stress_max
echo ratio = $ratio_max
echo pulse_ratio = $pulse_ratio_max
echo split_mv = $split_min
.endc
.end
