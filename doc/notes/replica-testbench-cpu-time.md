# Replica testbench over its CPU budget

The replica testbench now runs at the five corners and its writes at the five sort conditions, so
each run should cost about 90 CPU-seconds. The first cut simulated the whole macro twice (normal
and STRESS) after a trim search, about 5 minutes a run.

The testbench now builds a reduced deck: ctrl, row_decoder, wl_bank and replica whole, columns 14
and 15 with their 16 cells, col_io and sense_amp, and the other 14 cells of word 15. The sense
amplifiers and col_io of the other columns are left out, and their gate load on sae, pre_n and wen
(10.3, 3.5 and 2.6 fF a column, from the charge of a ramp at ss and ff) is put back as the kit's
wire-load capacitor. With the other columns' col_io in place (their sense amplifiers still stood
for by the capacitor) the splits and pulses agreed within 2 mV and 2 ps (ss, code 4, reduced deck
run by hand, schematic). The reduced deck was not compared with one that has all 16 real sense
amplifiers. Both modes and three codes run in one
ngspice run at the kit's tolerances, and the last cycle stops once it is measured.

At commit aabe7e0 (`signoff sim`, schematic, on a shared machine) a run of the replica testbench
took 144, 189, 142, 172 and 194 CPU-seconds at tt, ss, ff, sf and fs, of which the simulation took
98 to 139 s and the trim search most of the rest. A run of replica_writes at the sort condition
took 92 s for tt and 85 s for ff, with 46 and 49 s of simulation. The ten runs of a sign-off thus
cost about 23 CPU-minutes, against the first cut's two runs of about 5 minutes each. A read cycle of the reduced deck takes about 25 s, because every access is
resolved in steps of about 15 ps from the clock edge to the end of the precharge, and the
operating point with the cells started from .ic needs gmin stepping (about 20 s). Relaxing reltol
to 1e-3 halved the iterations but flipped an idle cell (see the note on the relaxed tolerance), so
the budget is not met.
