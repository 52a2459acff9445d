# Replica testbench over its CPU budget

The replica testbench now runs at the five corners and its writes at the five sort conditions, so
each run should cost about 90 CPU-seconds. The first cut simulated the whole macro twice (normal
and STRESS) after a trim search, about 5 minutes a run.

The testbench now builds a reduced deck: ctrl, row_decoder, wl_bank and replica whole, every
column's col_io and sense_amp, columns 14 and 15 with their 16 cells, and the other 14 cells of
word 15. Both modes and three codes run in one ngspice run at the kit's tolerances, and the last
cycle stops once it is measured.

A first version also left out the other columns' col_io and sense amplifiers and put back their
gate load on sae, pre_n and wen (10.3, 3.5 and 2.6 fF a column, from the charge of a 0-to-VDD ramp
at ss and ff) as the kit's wire-load capacitor. Against the same deck with every column's
periphery (ss, code 4, run by hand, schematic), sense enable came 24 ps late and the split read
135 instead of 120 mV at code 0 and 256 instead of 210 mV at code 7, while the write pulses agreed
within 3 ps. The reads therefore keep every column's periphery, and only replica_writes, which
takes the write pulses at the sort condition, uses the lighter deck.

At commit dd0d726 (`signoff sim`, schematic, on a machine shared with other runs) a run of the
replica testbench took 183, 215, 151, 188 and 205 CPU-seconds at tt, ss, ff, sf and fs, of which
the simulation took 119 to 165 s and the trim search most of the rest. A run of replica_writes at
the sort condition took 93 s for tt and 86 s for ff at commit aabe7e0, and 87, 103 and 76 s for
ss, sf and fs at commit da946f0, with 37 to 62 s of simulation. The ten runs of a sign-off thus
cost about 23 CPU-minutes, against about 10 for the first cut's two runs, and the budget of about
90 s a run is not met.

A read cycle of the reduced deck takes about 25 s, because every access is resolved in steps of
about 15 ps from the clock edge to the end of the precharge, and the operating point with the
cells started from .ic needs gmin stepping (about 20 s). Relaxing reltol to 1e-3 halved the
iterations but flipped an idle cell (see the note on the relaxed tolerance).
