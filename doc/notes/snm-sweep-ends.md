# Read SNM taken at the ends of the rotated sweep

The first snm testbench swept the rotated axis from -0.95 to 0.95 V and took the largest
difference of the two curves over the whole sweep. At tt and VWL = VDD it printed 269 mV, while
the transfer curves of the same half gave 235 mV. Near both ends of the sweep the inputs of the
halves run past the rails (down to -0.14 V and up to 1.47 V), so the curves leave the butterfly's
box and their difference grows without bound there. The testbench now keeps only the points at
which both inputs lie between 0 and VDD, and it prints the count of such points so that a sweep
that misses the butterfly fails. Both methods then agree within 0.1 mV (197.0 mV at ff, code 7).

The figures in this note come from schematic simulations, in the testbench runs it names.
