* latch sense amplifier
.subckt sense_amp bl blb sae q vdd vss

* Sense enable closes the isolation devices two gate delays after sae rises and turns on the footer
* two more gate delays later. The latch nodes keep following the bitlines through the first delay,
* and they are cut off from them before the latch fires, so the split that the latch resolves is
* the one it holds when the footer turns on. With the footer on sae the isolation devices were
* still closing as the latch fired, and the latch saw about a third of the bitline split.

* enable chain
XMPSB saeb sae vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small gate load on sae, which sixteen columns share
XMNSB saeb sae vss vss sg13_lv_nmos w=0.3u l=0.13u $ small gate load on sae, which sixteen columns share
XMPII isolate saeb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives both isolation gates
XMNII isolate saeb vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives both isolation gates
XMPIB isolate_b isolate vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives one inverter only
XMNIB isolate_b isolate vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives one inverter only
XMPFD footer isolate_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives the footer gate
XMNFD footer isolate_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the footer gate

* bitline isolation
XMPIL bl isolate sl vdd sg13_lv_pmos w=1.2u l=0.13u $ half the on-resistance of 0.6 um, so the latch node lags a falling bitline half as much
XMPIR blb isolate slb vdd sg13_lv_pmos w=1.2u l=0.13u $ matches the bl side

* cross-coupled latch
XMNL sl slb tail vss sg13_lv_nmos w=3.0u l=0.26u $ large area sets the offset sigma
XMNR slb sl tail vss sg13_lv_nmos w=3.0u l=0.26u $ matched pair
XMPL sl slb vdd vdd sg13_lv_pmos w=1.2u l=0.26u $ restores the winning node, area keeps its share of offset small
XMPR slb sl vdd vdd sg13_lv_pmos w=1.2u l=0.26u $ matched pair
XMNF tail footer vss vss sg13_lv_nmos w=3.0u l=0.13u $ wide footer for a fast resolution

* set, reset only while sae is high
XMPS1 ps1 slb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pull-up of the NOR
XMPS2 set saeb ps1 vdd sg13_lv_pmos w=0.6u l=0.13u $ series pull-up of the NOR
XMNS1 set slb vss vss sg13_lv_nmos w=0.3u l=0.13u $ small gate load on the latch node
XMNS2 set saeb vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds set low while sae is low
XMPR1 pr1 sl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ mirrors the set gate
XMPR2 reset saeb pr1 vdd sg13_lv_pmos w=0.6u l=0.13u $ mirrors the set gate
XMNR1 reset sl vss vss sg13_lv_nmos w=0.3u l=0.13u $ mirrors the set gate
XMNR2 reset saeb vss vss sg13_lv_nmos w=0.3u l=0.13u $ mirrors the set gate

* output SR latch
XMPQ1 pq1 reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pull-up of the NOR
XMPQ2 qi qib pq1 vdd sg13_lv_pmos w=0.6u l=0.13u $ series pull-up of the NOR
XMNQ1 qi reset vss vss sg13_lv_nmos w=0.3u l=0.13u $ overpowers the cross pull-up
XMNQ2 qi qib vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum for the feedback
XMPB1 pb1 set vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pull-up of the NOR
XMPB2 qib qi pb1 vdd sg13_lv_pmos w=0.6u l=0.13u $ series pull-up of the NOR
XMNB1 qib set vss vss sg13_lv_nmos w=0.3u l=0.13u $ overpowers the cross pull-up
XMNB2 qib qi vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum for the feedback

* output driver
XMPO q qib vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ sized for one gate and 10 fF
XMNO q qib vss vss sg13_lv_nmos w=0.6u l=0.13u $ sized for one gate and 10 fF
.ends sense_amp
