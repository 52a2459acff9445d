* read SNM of one bitcell
.include ../cells/sram_cell.sp
.param vwl={vdd}
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Vwl wl 0 {vwl}
Vu u 0 0

* two halves, bitlines held at vdd
X1 in1 out1 vdd wl vdd 0 sram_half
X2 in2 out2 vdd wl vdd 0 sram_half

* turn the butterfly by 45 degrees
E1 in1 d1 out1 0 1
E1u d1 0 u 0 1.41421356
E2 in2 d2 out2 0 1
E2u 0 d2 u 0 1.41421356

.control
save in1 out1 in2 out2
dc Vu -0.95 0.95 0.002

* keep only points whose inputs lie between the rails
* Outside them the curves run on past the box and the sweep ends would pass for lobes.
let inside = (v(in1) ge 0) * (v(in1) le vdd) * (v(in2) ge 0) * (v(in2) le vdd)
let d = (v(in1) + v(out1) - v(in2) - v(out2)) / 2
let upper = vecmax(d * inside - 10 * (1 - inside))
let lower = -vecmin(d * inside + 10 * (1 - inside))
let points_inside = mean(inside) * length(inside)
let snm = min(upper, lower)
print upper lower points_inside snm
.endc
.end
