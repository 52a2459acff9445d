# Icarus task outputs to array elements

The model first fitted its flip-time curves with a task whose outputs were elements of the
per-code arrays (`fit_flip(k, cliff_mv[k], flip_a[k], flip_c[k], flip_never[k])`, called for k = 0
to 7). In Icarus 13.0 code 0 received the values of code 7 (c = 1309 where 125 was due) and
codes 1 to 7 kept zero, so every cell at those codes flipped in no time and window_7 passed codes 1
to 6 (tests/test_controller.py).

The task now writes the arrays itself and takes only the code as input. The controller's window
tests and the model's known answer on the flip time (tests/test_dies.py) hold the fit.
