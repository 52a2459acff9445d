* ideal bitcell halves with a known butterfly and trip point
.param vm_first=0.5 vm_second=0.6

.subckt sram_half in out bl wl vdd vss
Binv drive vss V=vdd/2*(1-tanh((v(in)-vm_first)/0.002))
Rinv drive out 10k
Raccess bl out 20k
.ends sram_half

.subckt sram_half_second in out bl wl vdd vss
Binv drive vss V=vdd/2*(1-tanh((v(in)-vm_second)/0.002))
Rinv drive out 10k
Raccess bl out 20k
.ends sram_half_second

.subckt sram_cell bl blb wl vdd vss
X1 qb q bl wl vdd vss sram_half
X2 q qb blb wl vdd vss sram_half_second
.ends sram_cell
