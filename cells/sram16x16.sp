* sram16x16 macro
.include sram_array.sp

.subckt sram16x16 clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 trim0 trim1 trim2 stress vdd vss

* control
XCTRL clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ rbl_done sense_done aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen pre_n wen sae vdd vss ctrl

* row decoder and word-line bank
XDEC aq0 aq1 aq2 aq3 wlen sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss row_decoder
XBANK trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vwl vdd vss wl_bank

* array
XARRAY wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdd vss sram_array

* column periphery
XIO0 bl0 blb0 pre_n wen dq0 stress vdd vss col_io
XIO1 bl1 blb1 pre_n wen dq1 stress vdd vss col_io
XIO2 bl2 blb2 pre_n wen dq2 stress vdd vss col_io
XIO3 bl3 blb3 pre_n wen dq3 stress vdd vss col_io
XIO4 bl4 blb4 pre_n wen dq4 stress vdd vss col_io
XIO5 bl5 blb5 pre_n wen dq5 stress vdd vss col_io
XIO6 bl6 blb6 pre_n wen dq6 stress vdd vss col_io
XIO7 bl7 blb7 pre_n wen dq7 stress vdd vss col_io
XIO8 bl8 blb8 pre_n wen dq8 stress vdd vss col_io
XIO9 bl9 blb9 pre_n wen dq9 stress vdd vss col_io
XIO10 bl10 blb10 pre_n wen dq10 stress vdd vss col_io
XIO11 bl11 blb11 pre_n wen dq11 stress vdd vss col_io
XIO12 bl12 blb12 pre_n wen dq12 stress vdd vss col_io
XIO13 bl13 blb13 pre_n wen dq13 stress vdd vss col_io
XIO14 bl14 blb14 pre_n wen dq14 stress vdd vss col_io
XIO15 bl15 blb15 pre_n wen dq15 stress vdd vss col_io

XSA0 bl0 blb0 sae q0 vdd vss sense_amp
XSA1 bl1 blb1 sae q1 vdd vss sense_amp
XSA2 bl2 blb2 sae q2 vdd vss sense_amp
XSA3 bl3 blb3 sae q3 vdd vss sense_amp
XSA4 bl4 blb4 sae q4 vdd vss sense_amp
XSA5 bl5 blb5 sae q5 vdd vss sense_amp
XSA6 bl6 blb6 sae q6 vdd vss sense_amp
XSA7 bl7 blb7 sae q7 vdd vss sense_amp
XSA8 bl8 blb8 sae q8 vdd vss sense_amp
XSA9 bl9 blb9 sae q9 vdd vss sense_amp
XSA10 bl10 blb10 sae q10 vdd vss sense_amp
XSA11 bl11 blb11 sae q11 vdd vss sense_amp
XSA12 bl12 blb12 sae q12 vdd vss sense_amp
XSA13 bl13 blb13 sae q13 vdd vss sense_amp
XSA14 bl14 blb14 sae q14 vdd vss sense_amp
XSA15 bl15 blb15 sae q15 vdd vss sense_amp

* replica timing
XREP rwl stress pre_n rbl_done sense_done vdd vss replica

* control wires across the 16 columns
XWPRE pre_n vss cparasitic c=8f $ 40 um across the columns
XWWEN wen vss cparasitic c=8f $ 40 um across the columns
XWSTRESS stress vss cparasitic c=8f $ 40 um across the columns
XWSAE sae vss cparasitic c=8f $ 40 um across the columns
XWWLEN wlen vss cparasitic c=4f $ 20 um to the predecoder and the bank
XWRBL rbl_done vss cparasitic c=4f $ 20 um from the replica to the control
XWSDONE sense_done vss cparasitic c=4f $ 20 um from the replica to the control
.ends sram16x16
