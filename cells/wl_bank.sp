* word-line bank
.include wl_levelgen.sp
.include wl_driver.sp

.subckt wl_bank trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 rsel wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 rwl vwl vdd vss

* level generator
XLEVEL trim0 trim1 trim2 vwl vdd vss wl_levelgen

* row drivers
XD0 sel0 wl0 vwl vdd vss wl_driver
XD1 sel1 wl1 vwl vdd vss wl_driver
XD2 sel2 wl2 vwl vdd vss wl_driver
XD3 sel3 wl3 vwl vdd vss wl_driver
XD4 sel4 wl4 vwl vdd vss wl_driver
XD5 sel5 wl5 vwl vdd vss wl_driver
XD6 sel6 wl6 vwl vdd vss wl_driver
XD7 sel7 wl7 vwl vdd vss wl_driver
XD8 sel8 wl8 vwl vdd vss wl_driver
XD9 sel9 wl9 vwl vdd vss wl_driver
XD10 sel10 wl10 vwl vdd vss wl_driver
XD11 sel11 wl11 vwl vdd vss wl_driver
XD12 sel12 wl12 vwl vdd vss wl_driver
XD13 sel13 wl13 vwl vdd vss wl_driver
XD14 sel14 wl14 vwl vdd vss wl_driver
XD15 sel15 wl15 vwl vdd vss wl_driver

* replica driver
XD16 rsel rwl vwl vdd vss wl_driver

.ends wl_bank
