# Transistors against the model at the edge of the trim window

The trim search passes a code when the weakest of the 256 cells, three sigma out, still reads and
writes within the STRESS pulse. At the edge of the passing window the verdict changes from one
code to the next, so this is where the model and the transistors are most likely to part. The edge
testbench (`benches/edge.py`) puts a weakest-biased word into the transistor-level macro and
writes and reads it in STRESS at the model's first failing code and at the passing code beside it.

## Running it

You run it with `make edge`, which calls
`signoff sim benches/edge.toml edge --corner ss,fs -j 2 --out build/edge`. The configuration
includes the models configuration and adds the testbench, and it holds no rows, so it is outside
CI. The logs are in build/edge/spec/edge/ss and build/edge/spec/edge/fs.

## What the testbench does

The pass flag of every code is computed in closed form by `trim.search.characterised` at the run's
corner, as the search computes it and as the model reproduces it. The first failing code next to
the longest passing run is taken (below the run if there is one, else above it), with the run's
code beside it. If no code fails, both ends of the window are run instead.

The macro is the reduced-array copy that the replica and model testbenches use. It keeps word 15,
the column of bit 15 and the periphery of all 16 columns. The 16 cells of word 15 are replaced by
one weak cell at the simulated code. Its two halves carry the three-sigma displacement along the
gradient of the write trip point at that code (`characterise.weakest_writer`), with the written
half on bl, so the write of 0 is the weak one.

| Step | TRIM | STRESS | Access |
|---|---|---|---|
| Supply ramp of 100 ns and 200 ns with CLK low, no node preset | 7 | 0 | none |
| Preload | 7 | 0 | write 0xFFFF |
| 200 ns with CE low | code | 1 | none |
| Test write | code | 1 | write 0x0000, which flips every cell in its weak direction |
| Read | code | 1 | read, 0x0000 expected |
| Complement write | code | 1 | write 0xFFFF |
| Read | code | 1 | read, 0xFFFF expected |

Q is sampled 18 ns after each read edge. A bit counts as right beyond 30 % of the swing from the
wrong rail. The transistors pass a code only when all 32 bits read right. The stored level of each
cell 1 ns before each read is scored too, so that a failed write can be told from a failed read.

## Results

The figures come from the schematic with the extracted word-line bank, from `make edge` at commit
68361bd (ss 146 s and fs 124 s of CPU for the testbench, 4.6 CPU-minutes for the whole command
with the extraction).

| Corner | Code | Model | Bits right of 32 | Cells stored right | Transistors | Agree | CPU |
|---|---|---|---|---|---|---|---|
| ss | 0 | fail | 16 | 16 of 32 | fail | yes | 65 s |
| ss | 1 | pass | 32 | 32 of 32 | pass | yes | 58 s |
| fs | 0 | pass | 32 | 32 of 32 | pass | yes | 53 s |
| fs | 7 | pass | 32 | 32 of 32 | pass | yes | 52 s |

At ss the model passes codes 1 to 7. Code 0 fails because the weak cell does not flip within
10 ns, against a STRESS pulse of 1.76 ns, although its static trip point less three sigma is still
2 mV above zero. On the transistors every one of the 16 weak cells kept its 1 through the test
write at code 0, so the first read returned 0xFFFF. The complement write of ones, which is the
cell's strong direction, succeeded. At code 1 the weak cell flips in 0.32 ns within a 1.69 ns
pulse on the model, and the transistors wrote and read every bit.

At fs the model passes every code from 0 to 7, so there is no failing code at this corner. Both
ends of the window were run instead, and both passed on the model and on the transistors.

## Limits of this record

- The model's flags are the closed-form flags of the search. The `model` testbench itself was not
  run for this record.
- At fs the word was weakened along the write trip point, like at ss, and not in the direction
  that weakens reads. The search keeps only the combined sigma of the read SNM, not its
  sensitivity to each device. The read SNM less three sigma at fs, code 7 is 89 mV on the search's
  figures, so reads are not yet at their limit at this corner.
- One word is tested, and each cell only in the one write direction that its displacement weakens.

No miss is listed, because the transistors agreed with the model at every code that was run.
