[corner.tt]
ce = {setup_ps = -30, hold_ps = 101
