# Input hold after a late setup

The first inputs testbench measured each edge of CE, WE, A and D alone: the setup with the old level
long gone, and the hold with the intended level present since the low phase. At tt it gave a CE
setup of -34 ps and a CE hold of 102 ps. A CE pulse that rose 28 ps after the CLK pin and fell
101 ps after it, a window wider than both figures, started no access at all (wlen stayed at 0 V).
The latch's input gates close over two and three inverter delays after the CLK pin, so a level that
arrives late has not yet fully charged the latch node when the gates are still partly on, and a
falling input then pulls it back.

The holds are therefore measured with the input arriving at its measured setup plus 2 ps, as a
pulse or a notch. At tt the CE hold is then 132 ps and the WE hold 140 ps (`signoff sim
signoff/sram16x16.toml inputs --corner tt`, commit 7932c1f (not kept; its work is in commit b6baf16), schematic), against 102 and 121 ps with
each edge alone in a version of the testbench that was not committed. The testbench's last run
holds every input for exactly its stated window.

An input's crossing at its pin was first read back to within 1 ps and the window run repeated
until every edge landed there. At ss the third run still missed by up to 5 ps, because the
trapezoidal steps across a pin's edge are 30 to 45 ps long and the crossing is interpolated between
them. The window run now places each source by the shift of its edge's last right cycle in the
search, so each edge sits where the search found it right plus the guard, and the pin offsets that
it reads back are only printed.
