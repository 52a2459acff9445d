# Sense enable late against a fast bitline

In the first cut sense enable came four gates after the replica detector that also ended the
write pulse, so a read waited for a pulse sized for writes and the split at sense enable was
about 1 V at ss and sf.

The first version of the sense replica (four cells on a copy of a data column, sense enable
through the old NAND latch and two inverters) still gave a split of 650 mV at ss, code 5, with
sense enable 1.79 ns after CLK (reduced replica deck run by hand at ss with the first-cut bitcell,
schematic). The read bitline moves about 1.1 mV/ps there, and the gates from the detector to
sense enable took 553 ps, which is about 600 mV of bitline.

Sense enable now comes two gates after the detector, a NAND with the read flag and one large
inverter, with no hold latch. It stays high until the precharge has restored the sense replica,
about twenty gate delays after it rose, which is long after the sense amplifiers have latched Q.
The sense replica has eight cells. The same hand run then gave 196 mV at ss, code 5, with sense
enable 1.31 ns after CLK. With the re-balanced bitcell and the stronger detector of the note on
the split at fs, the replica testbench gives 119 to 209 mV at ss over codes 0 to 7, with sense
enable 1.31 ns after CLK at code 4 (`signoff sim` at commit dd0d726, schematic), and the access
testbench gives 1.95 ns at ss and 1.53 ns at sf (`signoff sim` at commit c1e43fd, schematic).

Note that the read bitline is still pulled most of the way down before the word line falls. Sense
enable ends the pulse through the latch, the word-line enable and the row decoder, whose release
takes about 1 ns at ss, so a read still discharges one bitline of each column by most of VDD.
