# step_gain_low_supply, attempt 3: an input pair twice as wide

A scratch copy of the schematic netlist takes M1 and M2 at 140 um in 16 fingers each, twice the committed width, in `doc/step_window_study.py` at commit cace935.

| corner | step gain | top of the 40 dB window |
|---|---|---|
| ss_hot_1v08 | 42.88 dB | 0.641 V |
| ss_hot_rbcs_1v08 | 42.11 dB | 0.633 V |
| ss, 27 degC, bcs, 1.08 V | 39.97 dB | 0.600 V |
| ss, -40 degC, bcs, 1.08 V | 39.80 dB | 0.598 V |

A wider pair lowers the VSG of M1 and lifts the window, and the step gain holds at both corners of 1.08 V. The phase margin then falls from 63.13 to 48.79 deg at ff, 27 degC and bcs on the schematic, past the row's 55 deg, because gm1 rises with the width and the pair's gate capacitance loads the output. Holding the margin needs a larger Cc, and the slew, which goes as the tail current over Cc, has only 0.8 V/us to spare at ss_cold (20.56 V/us in a whole signoff run of the committed sizes). We did not run that variant. The step gain at ss and 27 or -40 degC still misses.
