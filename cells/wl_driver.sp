* word-line driver
.subckt wl_driver in wl vwl vdd vss

* input inverter on vdd
XMN1 inb in vss vss sg13_lv_nmos w=0.80u l=0.13u $ the output PMOS only conducts once inb is well below vwl, so pull it down hard
XMP1 inb in vdd vdd sg13_lv_pmos w=1.60u l=0.13u $ twice the NMOS, ends the pulse as fast as it starts

* output inverter on the trimmed level
* The PMOS n-well stays on vdd while its source sits on vwl, so the gate at vdd holds it off
* at every code.
XMN2 wl inb vss vss sg13_lv_nmos w=1.00u l=0.13u $ word line low within 0.2 ns so the pulse ends cleanly
XMP2 wl inb vwl vdd sg13_lv_pmos w=6.00u l=0.13u $ word line to half of vwl in 0.24 ns at ss and code 0, the least overdrive
.ends wl_driver
