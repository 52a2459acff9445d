[corner.tt]
ce = {setup_ps = -30, hold_ps = 101}
we = {setup_ps = -40, hold_ps = 117}
a = {setup_ps = -40, hold_ps = 117}
d = {setup_ps = -120, hold_ps = 117}
