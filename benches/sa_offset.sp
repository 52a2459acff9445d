* sense amplifier offset at the latch nodes
.include ../cells/sense_amp.sp

* The bitlines move as in a read of a 1: bl holds, blb falls at slope V/s from tramp. The search's
* read of code 4 at tt has blb falling at 2.3 V/ns between sense enable and the isolation's
* closing, and a bitline split of 57 mV as sae crosses VDD/2; tramp puts the same 57 mV here at tt
* (schematic, commit 438712a). A source of shift in series with bl lowers it, and the bisection on
* shift finds where q flips. The offset is the latch split (sl less slb) as the footer gate
* crosses VDD/2 at that point.
.param shift=0 slope=2.3e9 tsae=0.5n tr=100p tramp=0.588n

* supply
Vdd vdd 0 {vdd}

* bitlines
Vbl bl 0 {vdd-shift}
Vblb blb 0 PWL(0 {vdd} {tramp} {vdd} {tramp+vdd/slope} 0)

* sense amplifier and its loads
XSA bl blb sae q vdd 0 sense_amp
XLQ qload q vdd 0 sg13g2_inv_1
XCWQ q 0 cparasitic c=10f

* sense enable
XBSAE sae sae_in vdd 0 sg13g2_buf_1
Vsae sae_in 0 PWL(0 0 {tsae} 0 {tsae+tr} {vdd})

* output latch starts at 0
.ic v(xsa.qi)=0 v(xsa.qib)={vdd}

.control
set noaskquit
save v(vdd) v(q) v(sae) v(bl) v(blb) v(xsa.sl) v(xsa.slb) v(xsa.footer)

* Carry figures from one run to the next in string variables: a vector stays behind in the plot of
* the run that made it.

* read without shift: q must read 1, and its latch split centres the bracket
alterparam shift = 0
reset
tran 5p 2.2n 0 20p
let vhalf = v(vdd)[0]/2
let latch = v(xsa.sl) - v(xsa.slb)
let bitline = v(bl) - v(blb)
meas tran split_sae find bitline when v(sae)=vhalf rise=1
meas tran split_latch find latch when v(xsa.footer)=vhalf rise=1
let q_read = v(q)[length(v(q)) - 1]
let read_ok = q_read gt vhalf
set read_ok = $&read_ok
set centre = $&split_latch
let split_sae_mv = split_sae*1000
let split_latch_mv = split_latch*1000
echo split_sae_mv = $&split_sae_mv
echo split_latch_mv = $&split_latch_mv

* check that the bracket, 60 mV of latch split either side, decides both ways
let trial = $centre - 0.06
alterparam shift = $&trial
reset
tran 5p 2.2n 0 20p
let vhalf = v(vdd)[0]/2
let q_high = v(q)[length(v(q)) - 1]
let high_ok = q_high gt vhalf
set high_ok = $&high_ok
let trial = $centre + 0.06
alterparam shift = $&trial
reset
tran 5p 2.2n 0 20p
let vhalf = v(vdd)[0]/2
let q_low = v(q)[length(v(q)) - 1]
let low_ok = q_low lt vhalf
set low_ok = $&low_ok

* bisect the shift at which q flips, keeping the latch split of the last trial on each side
let bound = $centre - 0.06
set low = $&bound
let bound = $centre + 0.06
set high = $&bound
set latch_high = 0.06
set latch_low = -0.06
repeat 10
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam shift = $middle
  reset
  tran 5p 2.2n 0 20p
  let vhalf = v(vdd)[0]/2
  let latch = v(xsa.sl) - v(xsa.slb)
  meas tran latch_end find latch when v(xsa.footer)=vhalf rise=1
  let q_end = v(q)[length(v(q)) - 1]
  if q_end gt vhalf
    set low = $middle
    set latch_high = $&latch_end
  else
    set high = $middle
    set latch_low = $&latch_end
  end
end

let offset_mv = ($latch_high + $latch_low)/2*1000
echo read_one = $read_ok
echo bracket_high = $high_ok
echo bracket_low = $low_ok
if $read_ok and $high_ok and $low_ok
  echo offset_mv = $&offset_mv
else
  echo offset outside the bracket, no figure
end
.endc
.end
