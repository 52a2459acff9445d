* column precharge and write driver
.subckt col_io bl blb pre_n wen d stress vdd vss

* precharge and equalise
XMPBL bl pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ restores a fully discharged bitline in about 0.3 ns at ss
XMPBLB blb pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ matches the bl side
XMPEQ bl pre_n blb vdd sg13_lv_pmos w=0.5u l=0.13u $ equalise only, the two precharge devices do the work

* data complement
XMPDB db d vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ drives three small gates only
XMNDB db d vss vss sg13_lv_nmos w=0.15u l=0.13u $ drives three small gates only

* strong-foot enables, low in STRESS: dbs = nor(d, stress), ds = nor(db, stress)
XMPS1 nps1 stress vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ series pair of a minimum NOR, drives one gate
XMPS2 dbs d nps1 vdd sg13_lv_pmos w=0.30u l=0.13u $ series pair of a minimum NOR, drives one gate
XMNS1 dbs d vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives one gate
XMNS2 dbs stress vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives one gate
XMPS3 nps3 stress vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ matches the bl side
XMPS4 ds db nps3 vdd sg13_lv_pmos w=0.30u l=0.13u $ matches the bl side
XMNS3 ds db vss vss sg13_lv_nmos w=0.15u l=0.13u $ matches the bl side
XMNS4 ds stress vss vss sg13_lv_nmos w=0.15u l=0.13u $ matches the bl side

* Write stacks. In STRESS only the weak feet conduct, so that the bitline stays some tens of mV
* above ground against the cell, and the weakest cell needs about 40 mV more trip point to write
* than in a normal write, more than it loses from 25 C to -40 C.
XMNW1 bl wen nbl vss sg13_lv_nmos w=1.2u l=0.13u $ stack pulls the bitline low in about 0.2 ns at ss
XMNW2 nbl db vss vss sg13_lv_nmos w=0.4u l=0.3u $ weak foot: a STRESS write needs 39 to 47 mV more trip point at sort, over the 36 mV cold shift at fs; long, so that its own mismatch stays small
XMNW5 nbl dbs vss vss sg13_lv_nmos w=1.0u l=0.13u $ strong foot, normal writes only; with the weak foot about as strong as the upper device
XMNW3 blb wen nblb vss sg13_lv_nmos w=1.2u l=0.13u $ matches the bl stack
XMNW4 nblb d vss vss sg13_lv_nmos w=0.4u l=0.3u $ matches the bl stack
XMNW6 nblb ds vss vss sg13_lv_nmos w=1.0u l=0.13u $ matches the bl stack
.ends col_io
