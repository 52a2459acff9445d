* access control
.subckt ctrl_inv a y vdd vss wn=0.30u wp=0.60u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u $ width set per instance
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ twice the NMOS for equal edges
.ends ctrl_inv

.subckt ctrl_nand2 a b y vdd vss wn=0.60u wp=0.60u
XMNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u $ series pair, twice the inverter
XMNB n1 b vss vss sg13_lv_nmos w={wn} l=0.13u $ series pair, twice the inverter
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ parallel pair
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u $ parallel pair
.ends ctrl_nand2

.subckt ctrl_nand3 a b c y vdd vss wn=0.90u wp=0.60u
XMNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u $ stack of three, three times the inverter
XMNB n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u $ stack of three
XMNC n2 c vss vss sg13_lv_nmos w={wn} l=0.13u $ stack of three
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ parallel
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u $ parallel
XMPC y c vdd vdd sg13_lv_pmos w={wp} l=0.13u $ parallel
.ends ctrl_nand3

.subckt ctrl_slow_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.30u l=0.39u $ three times the length, so one stage gives the delay of several inverters
XMP y a vdd vdd sg13_lv_pmos w=0.60u l=0.39u $ twice the NMOS for equal edges
.ends ctrl_slow_inv

.subckt ctrl_nor2 a b y vdd vss wn=0.30u wp=1.20u
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u $ parallel pair
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u $ parallel pair
XMPA n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ series pair, twice the inverter PMOS
XMPB y b n1 vdd sg13_lv_pmos w={wp} l=0.13u $ series pair
.ends ctrl_nor2

* Latch transparent while ck is low, so its output holds from the rising edge to the falling one.
.subckt ctrl_latch d q ck ckb vdd vss
XMTN d ckb x vss sg13_lv_nmos w=0.30u l=0.13u $ input gate, on while ck is low
XMTP d ck x vdd sg13_lv_pmos w=0.30u l=0.13u $ input gate
XI1 x xb vdd vss ctrl_inv
XI2 xb fb vdd vss ctrl_inv wn=0.15u wp=0.15u $ weak keeper, overridden by the input gate
XMFN fb ck x vss sg13_lv_nmos w=0.15u l=0.13u $ keeper gate, on while ck is high
XMFP fb ckb x vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper gate
XI3 xb q vdd vss ctrl_inv wn=0.50u wp=1.00u $ drives the decoder or one column's write data
.ends ctrl_latch

.subckt ctrl clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ rbl_done sense_done aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen pre_n wen sae vdd vss

* clock buffer
XCK1 clk ckb vdd vss ctrl_inv wn=0.60u wp=1.20u $ one kit buffer's load on the CLK pin
XCK2 ckb ck vdd vss ctrl_inv wn=1.50u wp=3.00u $ drives 22 latches and the set gate
XCK3 ck ckb2 vdd vss ctrl_inv wn=1.50u wp=3.00u $ drives the 22 latches' inverted clock and the re-arm gate

* input latches
XLCE ce ce_q ck ckb2 vdd vss ctrl_latch
XLWE we we_q ck ckb2 vdd vss ctrl_latch
XLA0 a0 aq0 ck ckb2 vdd vss ctrl_latch
XLA1 a1 aq1 ck ckb2 vdd vss ctrl_latch
XLA2 a2 aq2 ck ckb2 vdd vss ctrl_latch
XLA3 a3 aq3 ck ckb2 vdd vss ctrl_latch
XLD0 d0 dq0 ck ckb2 vdd vss ctrl_latch
XLD1 d1 dq1 ck ckb2 vdd vss ctrl_latch
XLD2 d2 dq2 ck ckb2 vdd vss ctrl_latch
XLD3 d3 dq3 ck ckb2 vdd vss ctrl_latch
XLD4 d4 dq4 ck ckb2 vdd vss ctrl_latch
XLD5 d5 dq5 ck ckb2 vdd vss ctrl_latch
XLD6 d6 dq6 ck ckb2 vdd vss ctrl_latch
XLD7 d7 dq7 ck ckb2 vdd vss ctrl_latch
XLD8 d8 dq8 ck ckb2 vdd vss ctrl_latch
XLD9 d9 dq9 ck ckb2 vdd vss ctrl_latch
XLD10 d10 dq10 ck ckb2 vdd vss ctrl_latch
XLD11 d11 dq11 ck ckb2 vdd vss ctrl_latch
XLD12 d12 dq12 ck ckb2 vdd vss ctrl_latch
XLD13 d13 dq13 ck ckb2 vdd vss ctrl_latch
XLD14 d14 dq14 ck ckb2 vdd vss ctrl_latch
XLD15 d15 dq15 ck ckb2 vdd vss ctrl_latch

* Set the pulse latch until its buffered output has risen. set_n is released through armed,
* which falls only once act_n is low, and act_n low holds the latch by itself, so no load on
* act or late CE can end the set before the latch has regenerated.
XSET ck ce_q armed set_n vdd vss ctrl_nand3
XARM pulse fired armed vdd vss ctrl_nor2
XFIRE armed ckb2 fired vdd vss ctrl_nor2

* access pulse latch, reset by the write replica or by sense enable
XRST rbl_done sae rst_n vdd vss ctrl_nor2 wn=1.00u wp=4.00u $ drives the latch and the word-line enable gate, about 7 um of gate
XACT set_n act_n act vdd vss ctrl_nand2
XACTN act rst_n act_n vdd vss ctrl_nand2 wn=1.00u wp=1.00u $ drives the pulse buffer at a fan-out of about three
XPULSE act_n pulse vdd vss ctrl_inv wn=1.50u wp=3.00u $ buffered copy of act for its five loads and 15 um of wire

* End the word-line enable straight from the replicas, two gates ahead of the latch, which shortens
* the write pulse by as much. A read ends it from sae_n, one gate ahead of sense enable.
XW1 pulse rst_n sae_n wlen_n vdd vss ctrl_nand3 wn=2.40u wp=1.60u $ the stack of three pulls down as a 0.8 um device, the PMOS drives the 9 um wlen driver
XW2 wlen_n wlen vdd vss ctrl_inv wn=3.00u wp=6.00u $ eight predecoder gates, the replica driver and 20 um of wire

* write enable
XWE1 pulse we_q wen_n vdd vss ctrl_nand2 wn=1.00u wp=1.00u $ taper into the write-enable driver
XWE2 wen_n wen vdd vss ctrl_inv wn=2.00u wp=4.00u $ 32 write-driver gates and 40 um of wire

* Hold precharge off for two slow stages after the pulse, about the fall of a row's word line
* through the decoder and its driver, so no bitline is pulled up under an open word line.
XD1 pulse p1 vdd vss ctrl_slow_inv
XD2 p1 p2 vdd vss ctrl_slow_inv
XPRE pulse p2 pre_nn vdd vss ctrl_nor2 wn=0.60u wp=2.40u $ series PMOS pair at four times the NMOS
XPB1 pre_nn pre_x vdd vss ctrl_inv wn=0.60u wp=1.20u $ taper of about three
XPB2 pre_x pre_y vdd vss ctrl_inv wn=1.50u wp=3.00u $ taper of about three
XPB3 pre_y pre_n vdd vss ctrl_inv wn=4.00u wp=8.00u $ 48 precharge gates, the replica precharge and 40 um of wire

* Sense enable follows the sense replica in a read, through two gates only. It also ends the
* read's pulse through rst_n, and it stays high until the precharge has restored the sense
* replica, after the sense amplifiers have latched Q.
XRD we_q rd vdd vss ctrl_inv
XSS sense_done rd sae_n vdd vss ctrl_nand2 wn=2.30u wp=2.00u $ sets the time of sense enable, so the split stays within 100 to 400 mV at ss and fs
XSB sae_n sae vdd vss ctrl_inv wn=6.00u wp=18.00u $ 16 sense amplifiers, the reset gate and 40 um of wire; the wide PMOS keeps the split small at fs

* clock wires along the 22 latches
XWCKB ckb vss cparasitic c=1f
XWCK ck vss cparasitic c=10f
XWCKB2 ckb2 vss cparasitic c=10f

* address and data wires to the decoder and the columns
XWAQ0 aq0 vss cparasitic c=2f
XWAQ1 aq1 vss cparasitic c=2f
XWAQ2 aq2 vss cparasitic c=2f
XWAQ3 aq3 vss cparasitic c=2f
XWDQ0 dq0 vss cparasitic c=8f
XWDQ1 dq1 vss cparasitic c=8f
XWDQ2 dq2 vss cparasitic c=8f
XWDQ3 dq3 vss cparasitic c=8f
XWDQ4 dq4 vss cparasitic c=8f
XWDQ5 dq5 vss cparasitic c=8f
XWDQ6 dq6 vss cparasitic c=8f
XWDQ7 dq7 vss cparasitic c=8f
XWDQ8 dq8 vss cparasitic c=8f
XWDQ9 dq9 vss cparasitic c=8f
XWDQ10 dq10 vss cparasitic c=8f
XWDQ11 dq11 vss cparasitic c=8f
XWDQ12 dq12 vss cparasitic c=8f
XWDQ13 dq13 vss cparasitic c=8f
XWDQ14 dq14 vss cparasitic c=8f
XWDQ15 dq15 vss cparasitic c=8f

* pulse and control wires
XWCEQ ce_q vss cparasitic c=2f
XWWEQ we_q vss cparasitic c=2f
XWSET set_n vss cparasitic c=1f
XWARM armed vss cparasitic c=1f
XWFIRE fired vss cparasitic c=1f
XWRST rst_n vss cparasitic c=1f
XWACT act vss cparasitic c=1f
XWACTN act_n vss cparasitic c=1f
XWPULSE pulse vss cparasitic c=3f
XWWLENN wlen_n vss cparasitic c=1f
XWWENN wen_n vss cparasitic c=1f
XWP1 p1 vss cparasitic c=1f
XWP2 p2 vss cparasitic c=1f
XWPRENN pre_nn vss cparasitic c=1f
XWPREX pre_x vss cparasitic c=1f
XWPREY pre_y vss cparasitic c=2f
XWRD rd vss cparasitic c=1f
XWSAEN sae_n vss cparasitic c=2f
.ends ctrl
