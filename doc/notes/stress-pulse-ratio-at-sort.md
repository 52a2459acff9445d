# Stress pulse ratio over 0.6 at sort

STRESS is applied at sort (1.08 V, 25 C) on every process, but the stress pulse ratio was judged
only at ss and sf. In the first cut the replica testbench gave 0.580 for tt and 0.610 for ff at
the sort condition. The fixed loop delay (detector, pulse latch, word-line enable, decoder and
driver) is in both pulses, and at the faster processes it is a larger share of the shorter pulse.

With the re-balanced bitcell, whose wider access device discharges the write replica faster, and
with the buffered pulse latch, the writes alone at code 4 gave 0.606 at tt and 0.627 at ff at the
sort condition (reduced replica deck run by hand, schematic). The write replica's MIM capacitor
was enlarged from 6 by 6 um to 9 by 9 um. The normal write pulse is then 3.0 ns long at ss, still
far inside the 10 ns for which CLK is high, and reads no longer wait for it. The replica_writes
testbench then gives 0.507 for tt and 0.531 for ff at the sort condition (`signoff sim` at commit
aabe7e0, schematic), and 0.478, 0.484 and 0.528 for ss, sf and fs (same testbench at commit
ef57547, whose write path is the same).
