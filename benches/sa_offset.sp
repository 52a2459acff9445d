* sense amplifier input offset
.include ../cells/sense_amp.sp

.param split=0 drop=50m tr=100p tsae=2n

* supply
Vdd vdd 0 {vdd}

* bitlines held at the trial split around vdd less drop
Vbl blsrc 0 {vdd-drop+split/2}
Vblb blbsrc 0 {vdd-drop-split/2}
Rbl blsrc bl 2k
Rblb blbsrc blb 2k
XCBL bl 0 cparasitic c=40f
XCBLB blb 0 cparasitic c=40f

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
save v(vdd) v(q)

* Each run takes steps of up to 50 ps: the 30 offsets at tt moved by under 0.13 mV (the bisection's
* resolution) against 5 ps steps, at under half the CPU time (signoff sim on commit 0746602, schematic).

* check that the bracket decides both ways
alterparam split = 60m
reset
tran 5p 5n 0 50p
let vhalf = v(vdd)[0]/2
meas tran q_high find v(q) at=5n
let high_ok = q_high gt vhalf
set high_ok = $&high_ok
alterparam split = -60m
reset
tran 5p 5n 0 50p
let vhalf = v(vdd)[0]/2
meas tran q_low find v(q) at=5n
let low_ok = q_low lt vhalf
set low_ok = $&low_ok

* bisect the split at which q flips
set low = -0.06
set high = 0.06
let step = 0
repeat 10
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam split = $middle
  reset
  tran 5p 5n 0 50p
  let vhalf = v(vdd)[0]/2
  meas tran q_end find v(q) at=5n
  if q_end gt vhalf
    set high = $middle
  else
    set low = $middle
  end
end

let offset_mv = ($low + $high)/2*1000
echo bracket_high = $high_ok
echo bracket_low = $low_ok
if $high_ok and $low_ok
  echo offset_mv = $&offset_mv
else
  echo offset outside +-60 mV, no figure
end
.endc
.end
