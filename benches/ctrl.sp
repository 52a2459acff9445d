* access control block bench
.include ../cells/ctrl.sp
.param tck=20n
Vdd vdd 0 {vdd}
Vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p {tck/2-100p} {tck})
Vce ce_s 0 pwl(0 0 29n 0 29.1n {vdd} 69n {vdd} 69.1n 0)
Vwe we_s 0 pwl(0 0 49n 0 49.1n {vdd})
Xbclk clk clk_s vdd 0 sg13g2_buf_1
Xbce ce ce_s vdd 0 sg13g2_buf_1
Xbwe we we_s vdd 0 sg13g2_buf_1
Xdut clk ce we 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl_done sense_done aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen pre_n wen sae vdd 0 ctrl
* stand-ins for the replicas: word-line enable through two delay gates to the sense
* replica and three to the write replica
Xl1 r1 wlen vdd 0 sg13g2_dlygate4sd3_1
Xl2 sense_done r1 vdd 0 sg13g2_dlygate4sd3_1
Xl3 rbl_done sense_done vdd 0 sg13g2_dlygate4sd3_1

* Load act with 5 fF beyond its wire, so the set must hold with margin against a heavier latch node.
Cact xdut.act 0 5f
Cwl wlen 0 30f
.nodeset v(xdut.act)=0 v(rbl_done)=0
Cpre pre_n 0 60f
Cwen wen 0 40f
Csae sae 0 80f
.save clk wlen pre_n wen sae rbl_done xdut.act_n xdut.set_n
* steps of up to 100 ps: every delay moved by under 1.4 % against 10 ps steps, at half the CPU time
* (signoff sim of this bench at the five corners on commit 0746602, schematic)
.tran 10p 90n 0 100p
.meas tran t_clk trig v(clk) val='vdd/2' rise=2 targ v(wlen) val='vdd/2' rise=1
.meas tran pulse_ns trig v(wlen) val='vdd/2' rise=1 targ v(wlen) val='vdd/2' fall=1
.meas tran pulse_write_ns trig v(wlen) val='vdd/2' rise=2 targ v(wlen) val='vdd/2' fall=2
.meas tran wen_w trig v(wen) val='vdd/2' rise=1 targ v(wen) val='vdd/2' fall=1
.meas tran sae_t trig v(clk) val='vdd/2' rise=2 targ v(sae) val='vdd/2' rise=1
.meas tran pre_rise trig v(clk) val='vdd/2' rise=2 targ v(pre_n) val='vdd/2' rise=1
.meas tran pre_fall trig v(wlen) val='vdd/2' fall=1 targ v(pre_n) val='vdd/2' fall=1
.meas tran set_read trig v(xdut.act_n) val='vdd/2' fall=1 targ v(xdut.set_n) val='vdd/2' rise=1
.meas tran set_write trig v(xdut.act_n) val='vdd/2' fall=2 targ v(xdut.set_n) val='vdd/2' rise=2
.meas tran set_margin_ps param='min(set_read, set_write)*1e12'
.meas tran wlen_count integ v(wlen) from=0 to=90n

* count word-line enables outside the two accesses, which must not re-trigger within their cycle
.meas tran stray_read max v(wlen) from=35n to=49n
.meas tran stray_write max v(wlen) from=55n to=90n
.meas tran stray_pulses param='(stray_read > vdd/2) + (stray_write > vdd/2)'
.meas tran sae_max max v(sae) from=0 to=25n
.meas tran wen_max1 max v(wen) from=25n to=45n
.end
