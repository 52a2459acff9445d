* read static noise margin
.include ../cells/sram_cell.sp
.param vwl=vdd
Vdd vdd 0 {vdd}
Vwl wl 0 {vwl}
Vu u 0 0
X1 in1 out1 vdd wl vdd 0 sram_half
X2 in2 out2 vdd wl vdd 0 sram_half
E1 in1 d1 out1 0 1
E1u d1 0 u 0 1.41421356
E2 in2 d2 out2 0 1
E2u 0 d2 u 0 1.41421356
Xdummy bx bxb wl vdd 0 sram_cell
Vbx bx 0 {vdd}
Vbxb bxb 0 {vdd}
.control
dc vu -0.95 0.95 0.002
let d = (v(in1) + v(out1) - v(in2) - v(out2)) / 2
meas dc dmax max d
meas dc dmin min d
let snm = 1000 * min(dmax, -dmin)
print snm
.endc
.end
