* column precharge and write driver
.subckt col_io bl blb pre_n wen d vdd vss

* precharge and equalise
XMPBL bl pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ restores a fully discharged bitline in about 0.3 ns at ss
XMPBLB blb pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ matches the bl side
XMPEQ bl pre_n blb vdd sg13_lv_pmos w=0.5u l=0.13u $ equalise only, the two precharge devices do the work

* data complement
XMPDB db d vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ drives two gates only
XMNDB db d vss vss sg13_lv_nmos w=0.15u l=0.13u $ drives two gates only

* write stacks
XMNW1 bl wen nbl vss sg13_lv_nmos w=1.2u l=0.13u $ stack pulls the bitline low in about 0.2 ns at ss
XMNW2 nbl db vss vss sg13_lv_nmos w=1.2u l=0.13u $ same width as its partner in the stack
XMNW3 blb wen nblb vss sg13_lv_nmos w=1.2u l=0.13u $ matches the bl stack
XMNW4 nblb d vss vss sg13_lv_nmos w=1.2u l=0.13u $ matches the bl stack
.ends col_io
