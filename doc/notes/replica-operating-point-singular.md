# Singular matrix at the replica's operating point

Every operating point that holds the replica reports a singular matrix at an internal node of the
access device of a dummy row (xd8), and ngspice then gets past it by dynamic gmin stepping, which
costs about 350 full-circuit Newton iterations a run (model testbench runs at commit ba6054b,
schematic). The dummy rows hold their word line and
their storage node at vss, so that device has no DC path on one side. The runs complete and the
figures are not affected. This is not mended yet. The whole-macro testbenches that can start from
a supply ramp (checker, access, power, startup) avoid the operating point altogether. The trim search's
write loop skips the plain Newton attempt (`noopiter`) and goes to gmin stepping at once.
