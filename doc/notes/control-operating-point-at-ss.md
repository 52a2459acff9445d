# Operating point fails at ss with the access-pulse loop closed

The control testbench, with a stand-in replica loop of three delay gates from the word-line enable
back to rbl_done, ran at tt and ff but stopped at ss (1.08 V, -40 C) with "Transient op failed,
timestep too small", and every node read nan. With rbl_done tied low the same circuit converged.
The access-pulse latch and the loop around it have no stable state with the latch set, so the
operating-point search wandered between the two.

The testbenches now start the latch idle with `.nodeset v(xdut.xctrl.act)=0` (whole macro) or the
same node in the control testbench. The circuit is unchanged, since a real power-up also ends with
the pulse latch cleared by the replica.

The replica testbench's reduced deck with the new set gate and sense-enable path stopped the same
way at ss (first `signoff sim` of the new replica testbench at ss, before the nodesets were added),
after gmin and source stepping. The whole-macro testbenches now also start act_n, pulse, armed,
fired, sae_n and rst_n at their idle levels, and the operating point then converges by gmin
stepping.

The figures in this note come from schematic simulations, in the testbench runs it names.
