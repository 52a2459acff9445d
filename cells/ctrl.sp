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

.subckt ctrl_nand3 a b c y vdd vss
XMNA y a n1 vss sg13_lv_nmos w=0.90u l=0.13u $ stack of three, three times the inverter
XMNB n1 b n2 vss sg13_lv_nmos w=0.90u l=0.13u $ stack of three
XMNC n2 c vss vss sg13_lv_nmos w=0.90u l=0.13u $ stack of three
XMPA y a vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ parallel
XMPB y b vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ parallel
XMPC y c vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ parallel
.ends ctrl_nand3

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
+ rbl_done aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen pre_n wen sae vdd vss

* clock buffer
XCK1 clk ckb vdd vss ctrl_inv wn=0.60u wp=1.20u $ one kit buffer's load on the CLK pin
XCK2 ckb ck vdd vss ctrl_inv wn=1.50u wp=3.00u $ drives 22 latches, the edge pulse and the sense-enable hold
XCK3 ck ckb2 vdd vss ctrl_inv wn=1.50u wp=3.00u $ drives the 22 latches' inverted clock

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

* rising-edge pulse, five inverters wide
XE1 ck e1 vdd vss ctrl_inv
XE2 e1 e2 vdd vss ctrl_inv
XE3 e2 e3 vdd vss ctrl_inv
XE4 e3 e4 vdd vss ctrl_inv
XE5 e4 e5 vdd vss ctrl_inv
XSET ck e5 ce_q set_n vdd vss ctrl_nand3

* access pulse latch, reset by the replica
XRST rbl_done rst_n vdd vss ctrl_inv
XACT set_n act_n act vdd vss ctrl_nand2
XACTN act rst_n act_n vdd vss ctrl_nand2

* word-line enable
XW1 act wlen_n vdd vss ctrl_inv wn=0.60u wp=1.20u $ taper of three into the next stage
XW2 wlen_n wlen vdd vss ctrl_inv wn=2.00u wp=4.00u $ eight predecoder gates, the replica driver and 20 um of wire

* write enable
XWE1 act we_q wen_n vdd vss ctrl_nand2 wn=1.00u wp=1.00u $ taper into the write-enable driver
XWE2 wen_n wen vdd vss ctrl_inv wn=2.00u wp=4.00u $ 32 write-driver gates and 40 um of wire

* Precharge stays off for ten inverter delays after the pulse, so the word line is low and the
* sense amplifiers are cut off before the bitlines are pulled up again.
XD1 act p1 vdd vss ctrl_inv
XD2 p1 p2 vdd vss ctrl_inv
XD3 p2 p3 vdd vss ctrl_inv
XD4 p3 p4 vdd vss ctrl_inv
XD5 p4 p5 vdd vss ctrl_inv
XD6 p5 p6 vdd vss ctrl_inv
XD7 p6 p7 vdd vss ctrl_inv
XD8 p7 p8 vdd vss ctrl_inv
XD9 p8 p9 vdd vss ctrl_inv
XD10 p9 p10 vdd vss ctrl_inv
XPRE act p10 pre_nn vdd vss ctrl_nor2 wn=0.60u wp=2.40u $ series PMOS pair at four times the NMOS
XPB1 pre_nn pre_x vdd vss ctrl_inv wn=0.60u wp=1.20u $ taper of about three
XPB2 pre_x pre_y vdd vss ctrl_inv wn=1.50u wp=3.00u $ taper of about three
XPB3 pre_y pre_n vdd vss ctrl_inv wn=4.00u wp=8.00u $ 48 precharge gates, the replica precharge and 40 um of wire

* sense enable, set by the replica in a read, cleared when CLK falls
XRD we_q rd vdd vss ctrl_inv
XSS rbl_done rd sae_set_n vdd vss ctrl_nand2
XSL sae_set_n sae_hold sae_l vdd vss ctrl_nand2
XSH sae_l ck sae_hold vdd vss ctrl_nand2
XSB1 sae_l sae_x vdd vss ctrl_inv wn=1.00u wp=2.00u $ taper into the sense-enable driver
XSB2 sae_x sae vdd vss ctrl_inv wn=3.00u wp=6.00u $ 16 sense amplifiers and 40 um of wire
.ends ctrl
