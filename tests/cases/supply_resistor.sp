* supply current sign, known answer
Vmacro vdd_macro 0 1.2
R1 vdd_macro 0 1k
R2 vdd_macro mid 2k
C1 mid 0 1p
.tran 10p 10n
.meas tran i_macro avg i(vmacro) from=5n to=10n
.end
