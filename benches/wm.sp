* write trip point of one bitcell
.include ../cells/sram_cell.sp
.param vwl_load={vdd}
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Vwl wl 0 {vwl_load}
Vs s 0 0

* one sweep writes both sides of the same cell
* s from 0 to 1 pulls bl down, 1 to 2 restores it, 2 to 3 pulls blb down.
Bbl bl 0 V={vdd}*(1-min(max(v(s),0),1)+min(max(v(s)-1,0),1))
Bblb blb 0 V={vdd}*(1-min(max(v(s)-2,0),1))
X1 bl blb wl vdd 0 sram_cell
.nodeset v(x1.q)={vdd} v(x1.qb)=0

.control
save x1.q x1.qb
dc Vs 0 3 0.001
let gap = v(x1.q) - v(x1.qb)
let start_gap = gap[0]
meas dc s_bl when gap=0 cross=1
meas dc s_blb when gap=0 cross=2
let wtp_bl = vdd * (1 - s_bl)
let wtp_blb = vdd * (3 - s_blb)
let wm = min(wtp_bl, wtp_blb)
print start_gap wtp_bl wtp_blb wm
.endc
.end
