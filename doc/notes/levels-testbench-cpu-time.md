# Levels testbench over its CPU target

The levels testbench took about 28 s of CPU at tt against a target of about 10 s, and the trim
search runs it at every corner and mismatch sample.

The first version took 75 s for the first 400 ns, because a 20 ps print step also capped the
internal time step. With a 1 ns print step, a 5 ns maximum step, the pulses of each code written as
one repeating PWL slot (no idle clock edges) and reltol at 1e-3 in this deck alone, it takes 30 s
for the full 2.82 us with ten pulses a code. The levels at reltol 1e-3 agree with a run at 1e-4
within 0.1 mV (tt, schematic). A free-running clock gated by an AND gate, tried for a variable pulse
count, doubled the time again, because every idle clock edge still moved the gate's inner node.

The number of pulses is now the parameter fires. Pulses past it keep their PWL points but have no
height. The trim search sets fires to 4 and takes 16 s for the levels. The fourth and the tenth
pulse's levels (printed side by side as vwl_fourth and vwl_load) agree within 0.05 mV at tt
(levels testbench, tt, schematic), because the hold capacitor recovers within one period.
