# Crossing study

The corners of the OTA count as closed once its shortest benches hold at every crossing that the specification's ranges allow. `make crossings` runs the op, loop and tran benches at 120 crossings on the netlist that signoff extracts with wire resistance. This note gives the first run. The table gives the worst crossing of each row over all 120.

| row | limit | worst | crossing | margin | crossings missed |
|---|---|---|---|---|---|
| dc_gain | at least 50 dB | 52.63 dB | sf_125_rbcs_cbcs_1v20 | 2.63 dB | none |
| gbw | at least 40 MHz | 37.39 MHz | ss_125_rwcs_cwcs_1v08 | -2.61 MHz | 2 |
| phase_margin | at least 55 deg | 60.15 deg | ff_m40_rbcs_cbcs_1v20 | 5.15 deg | none |
| supply_current | at most 400 uA | 249.9 uA | ff_125_rbcs_cbcs_1v20 | 150.1 uA | none |
| step_gain (ours) | at least 40 dB | 38.69 dB, printed in a voided run | ss_m40_rbcs_cbcs_1v08 | -1.31 dB | 10, each a voided run |
| slew (stretch) | at least 20 V/us | 15.97 V/us, printed in a voided run | ss_m40_rwcs_cwcs_1v08 | -4.03 V/us | 17, of which 10 voided runs |
| settling (stretch) | at most 50 ns | 69.99 ns | ss_125_rbcs_cwcs_1v08 | -19.99 ns | 17, of which 10 voided runs |

The dc gain, the phase margin and the supply current hold at every crossing. Every miss lies at the low supply of 1.08 V. In the 110 tran runs that signoff did not void, the least step gain is 40.05 dB at fs_m40_rbcs_cbcs_1v08 and the least slew 17.14 V/us at fs_m40_rwcs_cwcs_1v08. The design is not mended here.

## At the core's supply

At 1.2 V every row holds at all 60 crossings, the stretch rows included. Two of the worst figures lie at crossings that the corners of `signoff/miller_ota.toml` do not have, and both are lower than the worst of the section Results of `README.md`. GBW is least with the resistors at bcs and the capacitor at wcs, 48.57 MHz against 49.56 MHz at ss_hot. The step gain is least at ss, 27 degC and bcs passives, 44.79 dB against 45.4 dB at ss_hot_rlow. The other five worst figures fall at the conditions of a configured corner and equal its figure in that table.

| row | worst at 1.2 V | crossing | configured corner at the same conditions |
|---|---|---|---|
| dc_gain | 52.63 dB | sf_125_rbcs_cbcs_1v20 | sf_hot_rlow |
| gbw | 48.57 MHz | ss_125_rbcs_cwcs_1v20 | none |
| phase_margin | 60.15 deg | ff_m40_rbcs_cbcs_1v20 | ff_cold |
| supply_current | 249.9 uA | ff_125_rbcs_cbcs_1v20 | ff_hot |
| step_gain (ours) | 44.79 dB | ss_27_rbcs_cbcs_1v20 | none |
| slew (stretch) | 21.55 V/us | ss_m40_rwcs_cwcs_1v20 | ss_cold |
| settling (stretch) | 37.51 ns | ss_m40_rwcs_cwcs_1v20 | ss_cold |

## Misses of binding rows

Twelve crossings miss a binding row. Each is at 1.08 V.

| crossing | row | figure | judged by |
|---|---|---|---|
| ss_m40_rbcs_cbcs_1v08 | step_gain | 38.69 dB | voided run |
| ss_m40_rbcs_cwcs_1v08 | step_gain | 38.69 dB | voided run |
| ss_m40_rwcs_cbcs_1v08 | step_gain | 39.31 dB | voided run |
| ss_m40_rwcs_cwcs_1v08 | step_gain | 39.31 dB | voided run |
| ss_27_rbcs_cbcs_1v08 | step_gain | 38.75 dB | voided run |
| ss_27_rbcs_cwcs_1v08 | step_gain | 38.75 dB | voided run |
| ss_27_rwcs_cbcs_1v08 | step_gain | 39.11 dB | voided run |
| ss_27_rwcs_cwcs_1v08 | step_gain | 39.11 dB | voided run |
| ss_125_rbcs_cwcs_1v08 | gbw | 37.50 MHz | signoff |
| ss_125_rwcs_cwcs_1v08 | gbw | 37.39 MHz | signoff |
| fs_27_rbcs_cbcs_1v08 | step_gain | 39.92 dB | voided run |
| fs_27_rbcs_cwcs_1v08 | step_gain | 39.92 dB | voided run |

At these ten crossings of the step gain, the follower's loop gain has already fallen below 40 dB at the top of the step, 0.6 V. The tran bench's measure of the upper end of its 40 dB window, linear_high, then finds nothing, and signoff voids the run. The step gain that the bench prints before that measure does not rest on it, so each of these crossings misses the row by the figure in the table. `cace/README.md` reports the same failed measure at ss, -40 and 27 degC and 1.08 V with typical passives. GBW misses at ss, 125 degC and 1.08 V with the capacitor at wcs, by 2.50 and 2.61 MHz.

## The run

The run was made with `make crossings` at commit 9448c7d, with the views already built. It runs `build/venv/bin/python -m naspole.cli crossings --jobs 3`, which calls signoff once with every crossing.

    signoff sim build/crossings/miller_ota.toml op loop tran --corner NAMES -j 3 --out build/crossings/run

NAMES stands for the 120 crossings' names with commas between them. signoff extracted the layout once with wire resistance (`parasitics = "rc"`) and ran every bench on that netlist, each ngspice run with one thread and three at a time in one run folder. Another job was timing CI on this 8-core machine during the run, so the wall time is that of a shared machine. The CPU time of `make crossings` was taken with `/usr/bin/time -v`.

| figure | value |
|---|---|
| crossings | 120 |
| bench runs | 360, 120 each of op, loop and tran |
| voided runs | 10, all of the tran bench |
| wall time of signoff sim | 886 s |
| wall time of `make crossings` | 887 s |
| CPU time of `make crossings` | 43.9 minutes (2588 s user, 43 s system) |

## The crossings

`signoff/crossings.toml` lists the entries of each key and the range that each temperature and supply must lie in. `naspole crossings` refuses a table with an entry past its range, an unknown key or process, a passive corner other than bcs or wcs, or an entry that is not a number where one is needed.

| key | entries | range |
|---|---|---|
| process | tt, ss, ff, sf, fs | the five sections of cornerMOSlv.lib |
| temp | -40, 27, 125 degC | -40 to 125 degC |
| res | bcs, wcs | |
| cap | bcs, wcs | |
| vdd | 1.2, 1.08 V | 1.08 to 1.32 V |

The temperature range is the one that the header of `signoff/miller_ota.limits.toml` states, and `tests/test_crossings.py` holds the table to it. That header names the 1.2 V core without a tolerance, so the supply range is taken as 10 percent either side of the core's supply. The low supply of 1.08 V is that of DR14, and the CACE grid of `cace/README.md` spans the same 1.08 to 1.32 V. No crossing runs at 1.32 V, because the work item asks for the core's supply and the low one.

A crossing's name gives its process, its temperature with m for a minus sign, r and the resistor corner, c and the capacitor corner, and the supply with v in place of the point. ss_m40_rwcs_cbcs_1v08 is ss at -40 degC with wcs resistors and bcs capacitors at 1.08 V.

## Corner libraries

For each crossing signoff loads the section of cornerMOSlv.lib that the process names, res_bcs or res_wcs of cornerRES.lib and cap_bcs or cap_wcs of cornerCAP.lib. It also loads the process's sections of cornerMOShv.lib and cornerDIO.lib and hbt_typ of cornerHBT.lib, which no device of the OTA uses. The extracted OTA holds only lv MOS devices, two rppd resistors (Rz and RB) and one cmim capacitor (Cc).

cornerMOSlv.lib has five corner sections, tt, ss, ff, sf and fs, beside the mismatch and statistical sections that serve Monte Carlo runs. The NMOS and PMOS move together in each, so the process allows no finer choice and all five are run. cornerRES.lib and cornerCAP.lib each have typ, bcs and wcs. One resistor section moves the sheet resistance of rhigh, rppd and rsil together, rppd from 260 ohm/sq at typ to 234 at bcs and 286 at wcs. One capacitor section scales the MIM's area and perimeter capacitance together, by 0.9 at bcs and 1.1 at wcs. So bcs is the low-resistance and low-capacitance section.

The finer choice that the kit allows is to take the resistor and capacitor sections apart, which signoff's res and cap keys do. The study takes all four pairings at each process, which puts the passives at the opposite extreme to each other as well as to the transistors. The locked corners tie res and cap together, and the least GBW at 1.2 V came from a split pairing. The typ sections lie between bcs and wcs and are not run. The OTA has no HBT, so the hbt key stays at its typical section.

## How the study reads the run

`naspole crossings` writes `build/crossings/miller_ota.toml`, which includes `signoff/miller_ota.toml` and adds one `[[corner]]` for each crossing. It takes each row's bounds from that configuration, so the worst crossing of a row with a lower bound is its least figure and that of a row with an upper bound its greatest. Where a bench prints a figure twice, as tran does for each edge's slew and settling, the worse one stands for the crossing.

signoff leaves a row out of `spec/values.csv` at every crossing once one run of its bench is voided. In this run it left out step_gain, slew and settling, so the study reads those figures from the log of each tran run that was not voided. A voided run counts as a miss, and the figure that the bench printed before the failed measure stands beside it. `build/crossings/table.md` gives every crossing's figures and is not committed. The command exits with 1 when a binding row misses or its run is voided, so `make crossings` ended with an error after this run. `naspole crossings --no-sim` judges the last run again without running signoff.
