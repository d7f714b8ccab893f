# step_gain_low_supply, attempt 1: the bias cell's 4 um source units

This is the committed design. The PMOS source unit of M5, M7, M14 and M15 was widened from 2 to 4 um so that M12 keeps its drain voltage at 1.08 V, and `naspole size` wrote the record again from its own choices.

| corner | step gain, 2 um units | step gain, 4 um units | GBW, 2 um units | GBW, 4 um units |
|---|---|---|---|---|
| ss_hot_1v08 | 40.66 dB | 39.69 dB | 37.23 MHz | 50.30 MHz |
| ss_hot_rbcs_1v08 | 40.34 dB | 39.11 dB | | |

These figures come from `doc/step_window_study.py` on the schematic netlist at commit cace935. A whole signoff run of the same sizes read 39.63 and 39.06 dB at the two corners on the extracted netlist.

The mend lifts the GBW at ss, 125 degC and 1.08 V above 40 MHz, but the higher current there raises the VSG of M1 and the drain voltage that M5 needs, so the 40 dB window closes 17 to 21 mV lower. The step's top of 0.6 V leaves the window at both corners.
