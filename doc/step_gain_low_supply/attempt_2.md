# step_gain_low_supply, attempt 2: 8 um source units

A scratch copy of the schematic netlist takes M5, M7, M14 and M15 with 8 um units and RB as committed, in `doc/step_window_study.py` at commit cace935.

| corner | step gain | top of the 40 dB window |
|---|---|---|
| ss_hot_1v08 | 39.06 dB | 0.587 V |
| ss_hot_rbcs_1v08 | 38.20 dB | 0.572 V |

Wider units lower the drain voltage that M5 needs at a given current, but with RB unchanged they also raise the bias current, and the VSG of M1 rises more than the saturation voltage of M5 falls. The window closes lower than with the committed 4 um units.
