# Sizing the OTA

`naspole size` writes `sizing/miller_ota.toml`. It reads its targets and its grid of design choices from `sizing/miller_ota.targets.toml` and the row limits from `signoff/miller_ota.limits.toml`, sizes one candidate for each point of the grid, predicts each with the model of `doc/prediction_model.md`, and writes the candidate with the least supply current at its worst grid point among those that meet every target. `make size` runs it on the tables of `make tables`.

## The structure every candidate shares

The PMOS sources M5 and M7 and the bias mirror M14 and M15 are units of one device, a 2 um finger of the candidate's source length, and M14 and M15 are one unit each. So the tail carries n5 times the bias current and the second stage n7 times, both exact counts. M3, M4 and M6 use 9 um fingers and the pair 8.75 um fingers, which the tables hold. M12, M13 and the start-up devices keep their hand-picked sizes, and RB is as long as the bias current asks.

## The steps

The steps follow the section Sizing of the architecture. The bias cell comes first in the code because its current sets the unit current of every source.

1. Cc from the choice `compensation_pf`, as a square cmim of that capacitance at tt.
2. RB from the choice `bias_ua`, by solving the beta multiplier on the tt tables for the length that gives that current.
3. gm1 = 2 pi GBW Cc for the choice `gbw_mhz`, and the tail from gm1 and the pair's gm/ID (`pair_gm_id`). The pair's width comes from the current density at that gm/ID in the tables, in whole fingers.
4. gm6 from the second pole (`second_pole` times GBW), counting the gate of M6 on n1 and the gate of M1 on out, found by iteration. I6 is gm6 over the mirror's gm/ID (`mirror_gm_id`), and M3 and M4 get their width at that gm/ID.
5. n5 and n7 as whole units near the tail and I6, chosen so that M6 has a whole number of fingers under the offset condition of the notes, (W/L)6 / (W/L)4 = 2 (W/L)7 / (W/L)5. The record writes M6 from that condition applied to the written M4, M5 and M7, so the condition holds exactly in the committed sizes.
6. Rz = 1/gm6 + 1/(2 pi zero GBW Cc), with gm6 from the tt operating point and the zero's place from the choice `zero`.
7. One correction of gm1: the candidate is predicted at the three points where a first cut's GBW is least (fs -40 wcs, ss -40 wcs and ss 125 wcs), and gm1 is scaled so that the least of them lands 3 percent above the aim, within 0.7 to 1.5 times.

Lengths are choices of the grid (`pair_length`, `mirror_length`, `source_length` and `second_length` for M6). The choice `bypass_pf` adds a bypass capacitor Cb from pbias to vdd as a square cmim where it is above 0. The grid holds only 0, because a Cb lengthens the settling in `doc/prediction_model.md`, and the schematic has no place for one yet.

## The search

Each candidate is predicted first at six screening points (ff 125 bcs, sf 125 bcs, fs -40 wcs, ss -40 wcs, ss 125 wcs and tt), and over all 45 grid points only once it meets every target there. The candidates that meet every target are drawn by the layout script, from the least current up, until one draws within the area target. The settling is predicted only at tt during the search, where its target reads it, and at every point for the written record.

The committed grid has 512 candidates. `naspole size` prints how many it tried and why the rest failed, grouped by the first row each one missed. On the tables of the CI run of the README, at commit 9482e4e, it took 51.3 s of wall time and 6.4 CPU-minutes on the idle 8-core machine. That is under a minute, but not well under it as we wanted.

## The margins

Each target names a row and a margin inside its bound. The offset sigma's bound is taken as signoff reads it: the sigma of 40 samples lies below 1.183 times the expectation with 95 percent probability (the chi-square quantile of 39 degrees of freedom), so the model's expectation is multiplied by 1.183 before it is held to 1.8 mV.

| row | wanted margin | margin in the targets file | chosen candidate's worst prediction |
|---|---|---|---|
| dc_gain | 3 dB | 3 dB | 53.20 dB at ff 125 bcs |
| gbw | 15 percent | 1 percent | 43.11 MHz at ss 125 bcs |
| phase_margin | 5 deg | 5 deg | 61.33 deg at ff 27 bcs |
| supply_current | 15 percent | 15 percent | 320.6 uA at ff 125 bcs |
| offset_sigma | at most 1.8 mV as signoff reads it | 0.7 mV | 1.633 mV at ff -40 typ |
| offset_systematic | | 0.2 mV | 0.175 mV at ss 125 bcs |
| slew | at least 20 V/us at every point | none | 13.87 V/us at ss -40 wcs |
| settling | at most 50 ns at tt | none | 59.16 ns at tt |
| psrr, cmrr, noise | the row at tt | the row at tt | 59.99 dB, 75.78 dB, 16.96 nV/rtHz |
| area | | the row | 4370 um2 drawn |

The GBW margin (7.8 percent), the slew and the settling are misses, listed in `signoff/pending`.

## Attempts

1. The first grid gave M6 half the mirror's length and used 3.5 um fingers and two-unit bias branches. Its best candidate met every target of the issue, 3 dB of gain (54.33 dB), 15 percent of GBW (46.93 MHz) and 20 V/us of slew (24.31 V/us), but the layout script drew it at 7462 um2, past the area row. With 9 um fingers and one-unit bias branches it drew at 3899 um2 and passed DRC and LVS. A whole signoff run of that candidate then read offset_systematic at 0.98 to 1.63 mV, past its 0.5 mV bound. M6 was 1 um long and M4 4 um, so equal W/L and equal current density do not give equal gate voltages, and M4 sat at a drain voltage above that of M3. The model then had no systematic offset.
2. The model now predicts the systematic offset as the difference between the currents of M4 and M3 over gm of M2 (0.91 mV at tt for that candidate, against signoff's 0.98 to 1.63 mV over the corners), and the targets hold it to 0.3 mV. M6 then has to be nearly as long as M4. On a grid of mirror lengths 1.5 to 4 um and M6 lengths 1 to 2 um, no candidate met every target, and none met 3 dB of gain and 15 percent of GBW together. A long M6 puts so much capacitance on n1 that the second pole needs more current than the supply target allows.
3. We made the aim of gm1 a choice of its own (`gbw_mhz`) and probed the grid with the margins of gain, GBW, phase margin and current eased. Two of 512 candidates met every target, and the one of lesser current also kept the wanted margins of gain (53.41 dB), phase margin and current, with 1.6 percent of GBW margin. The targets file keeps the wanted margins of those rows and 1 percent for GBW, and that candidate is the committed sizing. Its slew at the cold points is low because its tail is small.
4. The model then read the phase margin 4.7 deg high, because its tables gave every finger of a device the outer fringe capacitance that the kit gives the whole device (`doc/prediction_model.md`). With that mended, the committed candidate predicted 57.2 deg at ff 27 bcs, and no candidate of the grid met every target. We replaced the compensation choice of 1.05 pF, which no candidate could use, by 1.35 pF. One candidate of the 512 meets every target. It is the candidate of attempt 3 with Cc of 1.35 pF, and the first cut gives it a tail of 6 units, 27 units in M7, 9 fingers in M6 and a shorter Rz. Its GBW margin grew to 7.8 percent, which is still short of the wanted 15 percent.

## Predictions against measurement at tt

| figure | predicted | schematic | extracted |
|---|---|---|---|
| supply current | 210.3 uA | 209.8 uA | 209.6 uA |
| dc gain | 56.71 dB | 56.76 dB | 56.68 dB |
| GBW | 63.8 MHz | 63.9 MHz | 64.3 MHz |
| phase margin | 67.6 deg | 67.4 deg | 64.0 deg |
| slew | 23.4 and 25.7 V/us | 22.9 and 25.9 V/us | 23.4 and 26.9 V/us |
| psrr | 60.0 dB | 60.0 dB | |
| cmrr | 75.8 dB | 75.9 dB | |
| settling | 59.2 and 58.7 ns | 57.8 and 52.9 ns | 58.9 and 53.7 ns |
| offset sigma | 1.315 mV | | 1.296 mV (300 samples) |

The predictions are the tt row of the record. The schematic figures come from `signoff sim signoff/miller_ota.toml op loop tran psrr cmrr --corner tt --schematic`, which `tests/fixtures/signoff_figures.toml` and `tests/fixtures/signoff_corners.toml` hold. The extracted figures come from a whole `signoff run` of this sizing, and the offset sigma from `signoff sim signoff/miller_ota.toml offset --samples 300` on the extracted netlist. The model follows the schematic within 0.5 deg of phase margin at every corner that `tests/test_predict.py` holds. The layout takes about 3 deg more (3.3 deg at tt, 3.0 deg at ff_room_rlow), which the model does not see. signoff reads 57.9 deg at ff_room_rlow, where the model predicts 61.3 deg and the schematic reads 60.8 deg.
