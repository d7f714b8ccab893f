# Sizing the OTA

`naspole size` writes `sizing/miller_ota.toml` from the design choices that the record itself keeps (or from `--choices FILE`). It sizes the devices from those choices in the order of the architecture, predicts them at every grid point with the model of `doc/prediction_model.md`, holds them to the targets of `sizing/miller_ota.targets.toml`, whose bounds come from `signoff/miller_ota.limits.toml`, draws them for their area and writes the record. It takes about 6 s on 8 cores, so CI and the offset_mirror fault's copy run it (DR17). `naspole search` looks for better choices outside CI and writes its best candidates to `sizing/miller_ota.candidates.toml`, which the next step measures in signoff.

## The structure every candidate shares

The PMOS sources M5 and M7 and the bias mirror M14 and M15 are units of one device, a 2 um finger of the candidate's source length, and M14 and M15 are one unit each. So the tail carries n5 times the bias current and the second stage n7 times, both exact counts. M3, M4 and M6 use 9 um fingers and share one length, and the pair uses 8.75 um fingers, which the tables hold. M12, M13 and the start-up devices keep their hand-picked sizes, and RB is as long as the bias current asks.

## The steps

The steps follow the section Sizing of the architecture. The bias cell comes first in the code because its current sets the unit current of every source.

1. Cc from the choice `compensation_pf`, as a square cmim of that capacitance at tt.
2. RB from the choice `bias_ua`, by solving the beta multiplier on the tt tables for the length that gives that current.
3. gm1 = 2 pi GBW Cc for the choice `gbw_mhz`, and the tail from gm1 and the pair's gm/ID (`pair_gm_id`). The pair's width comes from the current density at that gm/ID in the tables, in whole fingers.
4. gm6 from the second pole (`second_pole` times GBW), counting the gate of M6 on n1 and the gate of M1 on out. M6 shares the mirror's length, so its gate grows with gm6 and the wanted gm6 = a + b gm6 solves in closed form. Where b reaches 1, no gm6 gives that pole, and we take b = 0.9, so that the candidate misses by its phase margin and not by an error of the procedure. I6 is gm6 over the mirror's gm/ID (`mirror_gm_id`), and M3 and M4 get their width at that gm/ID.
5. n5 and n7 as whole units near the tail and I6, chosen so that M6 has a whole number of fingers under the offset condition of the notes, (W/L)6 / (W/L)4 = 2 (W/L)7 / (W/L)5. If no counts near the wanted ones give whole fingers, the window opens down to one unit of M5, which always does. The record writes M6 from that condition applied to the written M4, M5 and M7, so the condition holds exactly in the committed sizes.
6. Rz = 1/gm6 + 1/(2 pi zero GBW Cc), with gm6 from the tt operating point and the zero's place from the choice `zero`.
7. One correction of gm1: the candidate is predicted at the three points where a first cut's GBW is least (fs -40 wcs, ss -40 wcs and ss 125 wcs), and gm1 is scaled so that the least of them lands 3 percent above the aim, within 0.7 to 1.5 times.

Lengths are the choices `pair_length`, `mirror_length` (M3, M4 and M6) and `source_length` (M5, M7, M14 and M15). The choice `bypass_pf` adds a bypass capacitor Cb from pbias to vdd as a square cmim where it is 0.1 pF or more. The committed choices hold none, because a Cb lengthens the settling in `doc/prediction_model.md`, and the schematic has no place for one yet.

## The grid and the headroom

A candidate is predicted first at eight screening points (ff 125 bcs, sf 125 bcs, fs -40 wcs, ss -40 wcs, ss 125 wcs, tt, and ss -40 wcs and ff 125 bcs at 1.08 V), and over all 47 grid points only once it meets every target there. The two points at 1.08 V are 10 percent under the core's supply (DR14 of the design review). Every target holds there at the 0.3 V common mode. Where the pair's VSG puts the tail node above the supply, in the follower at 0.3 V or while the rising output slews through the step, the model raises a headroom error and the candidate fails by headroom. That bounds the pair's gm/ID from below, at the point where the headroom runs out, rather than by a fixed range. The settling is predicted only at tt while searching, where its target reads it, and at every point for the record.

The systematic offset is predicted from the tables' currents at the real drain voltages of M3, M4, M5 and M7, and held to 0.3 mV at every point (DR15). Short lengths raise it, because those drain voltages differ, and the offset condition on W/L alone would predict zero.

## The search

`naspole search` runs scipy's differential evolution over the eleven choices, each between the bounds of the `[search]` table in the targets file, with a fixed seed. Every candidate's choices are rounded before it is sized: each length to the nearest of the lengths that `naspole tables --targets` sweeps, Cc and the zero to 0.01, the gm/IDs, the bias current, the GBW aim and Cb to 0.1 of their units. So what is predicted is what is drawn, and a rounded candidate is predicted once however often the evolution proposes it. The budget is a count of point predictions, 20000 in the targets file. A candidate may take the three points of the gm1 correction and the whole grid, 50 predictions, so the search starts a candidate only while 50 more fit in the budget. Before the first prediction the search checks that the tables hold every gm/ID bound at every length it may choose, and fails with the bound and the length where they don't.

The search maximises the figure of merit GBW times 2 pF over the supply current, at the grid point where it is least, and subtracts a penalty of 10000 MHz pF/mA for each unit of relative miss of any target at any predicted point. The merit is what the specification trades: the supply monitor's current against the GBW it buys. Taken at its worst point it rewards a design that keeps its speed where its current is least useful, which the least current at the worst point alone did not, and it is the figure by which the work item compares the hand-sized OTA (698 MHz pF/mA at tt, 408 at its worst corner). A candidate that meets every target is then predicted over the grid with its settling, drawn, and kept if it meets the area target. The search prints its count of failures by cause, the first row each candidate missed or headroom, and writes the best `keep` candidates with their choices and their worst predicted figure of each target.

## Slew at the cold corners

Slew at the cold corners follows the tail's share of the beta multiplier's current. In the present record's predictions the bias current is 3.82 uA at ss -40 wcs and 9.16 uA at ff 125 bcs, 2.40 times more, and the tail carries 22.6 and 54.3 uA. The rising edge needs I5 of at least 20 V/us times Cc plus Cgd6 at ss_cold, where Cc is 1.10 times its typical value. The second stage needs I7 of at least 20 V/us times CL plus Cc plus the gate of M1, about 20 V/us times (2.35 pF + 1.10 Cc).

| Cc (typ) | I5 at ss_cold for 20 V/us | I7 at ss_cold for 20 V/us | least supply at ff_hot |
|---|---|---|---|
| 1.0 pF | 23 uA | 69 uA | 239 uA |
| 1.35 pF | 31 uA | 77 uA | 276 uA |
| 1.7 pF | 38 uA | 84 uA | 313 uA |

The last column is 2.40 times the sum of both currents and two bias branches of 3.82 uA. So slew alone fits 340 uA at ff_hot with any of these. The present record needs 104 uA in M7 at ss_cold for its second pole at 1.5 times its GBW aim, more than slew asks, and the tail must grow from 22.6 to 31 uA at Cc of 1.35 pF: the total at ff_hot would be 2.40 times (31 + 104 + 7.6) uA, 342 uA. A tail that large at the same gm1 needs the pair at a lower gm/ID, about 12 against 16, which raises its VSG and spends the headroom of the low supply. Within 340 uA at ff_hot the tail and M7 may carry 134 uA together at ss_cold. With Cc of 1.0 pF that leaves M7 up to 111 uA beside a tail of 23 uA, and with 1.35 pF only 103 uA beside 31 uA. So the choices that can meet 20 V/us at ss_cold within 340 uA at ff_hot have a small Cc and a second pole that M7 reaches with about 100 uA at ss_cold, that is a lower GBW aim or second_pole than the present record's, and a pair gm/ID low enough to carry the tail at that gm1. The targets file holds no slew target, so the search finds this trade only through the merit.

## The candidates

We ran `naspole search --jobs 8` (`make search`) on the tables of `make tables` with the targets file's seed of 1 and budget of 20000. It tried 1495 candidates in 18551 point predictions and took 266 s of wall time and 30.2 CPU-minutes on the idle 8-core machine. 31 met every target at the screening points and over the grid. The rest failed first by dc_gain (1035), phase_margin (280), gbw (84), headroom at the low supply (32), supply_current (32) and offset_sigma (1). No candidate failed inside the design procedure. The five best by merit are in `sizing/miller_ota.candidates.toml`, beside the present record and the hand-sized OTA. The lengths are those of the pair, of M3, M4 and M6, and of the PMOS sources.

| design | Cc | pair gm/ID | lengths | GBW aim | Cb | least gain | least GBW | least phase margin | most current | merit at tt / worst, MHz pF/mA | area |
|---|---|---|---|---|---|---|---|---|---|---|---|
| candidate 1 | 1.37 pF | 19.4 | 0.75, 1, 3 um | 43.2 MHz | none | 53.06 dB | 49.4 MHz | 63.0 deg | 224 uA | 953 / 551 | 5058 um2 |
| candidate 2 | 1.46 pF | 19.4 | 0.75, 1, 3 um | 41.1 MHz | 0.1 pF | 53.06 dB | 50.3 MHz | 63.6 deg | 222 uA | 986 / 550 | 5160 um2 |
| candidate 3 | 1.31 pF | 18.4 | 0.75, 1.25, 3 um | 42.3 MHz | 0.1 pF | 53.38 dB | 46.8 MHz | 61.8 deg | 224 uA | 886 / 504 | 5151 um2 |
| candidate 4 | 1.38 pF | 18.9 | 0.75, 1, 3 um | 42 MHz | 1.9 pF | 53.03 dB | 43.6 MHz | 60.9 deg | 232 uA | 871 / 502 | 4575 um2 |
| candidate 5 | 1.69 pF | 19.9 | 0.75, 1, 3 um | 41.7 MHz | 0.1 pF | 53.20 dB | 43.6 MHz | 70.2 deg | 222 uA | 880 / 493 | 5406 um2 |
| present record, predicted | 1.35 pF | 16 | 1, 1.5, 2 um | 46 MHz | none | 53.20 dB | 43.1 MHz | 61.3 deg | 321 uA | 607 / 315 | 4370 um2 |
| present record, signoff | | | | | | 52.96 dB | 43.9 MHz | 57.9 deg | 322 uA | 613 / 321 | 4370 um2 |
| hand-sized OTA of 40170aa, signoff | | | | | | | 48.5 MHz | 61.4 deg | 299 uA | 698 / 408 | |

The candidates' figures are predictions over all 47 grid points, the present record's signoff figures come from the CI run of the README at commit 9482e4e, and the hand-sized OTA's are those that the work item for this search gives from `signoff sim` on its extracted netlists at the eight locked corners. The candidates draw no Cb yet, so the area of a candidate with one leaves it out.

Every candidate predicts more GBW at about 30 percent less current than the present record, and a merit above the hand-sized OTA's, and all but candidate 4 predict more phase margin. The search leans to a short pair at a high gm/ID and long PMOS sources. None beats the present record on every target: the best keeps less gain margin (53.06 against 53.20 dB) and draws larger (5058 against 4370 um2). So the committed sizes stay, and the next step measures the candidates in signoff, where the layout takes about 3 deg of phase margin that the model does not see.

## The margins

Each target names a row and a margin inside its bound. The offset sigma's bound is taken as signoff reads it: the sigma of 40 samples lies below 1.183 times the expectation with 95 percent probability (the chi-square quantile of 39 degrees of freedom), so the model's expectation is multiplied by 1.183 before it is held to 1.8 mV.

| row | wanted margin | margin in the targets file | present record's worst prediction |
|---|---|---|---|
| dc_gain | 3 dB | 3 dB | 53.20 dB at ff 125 bcs |
| gbw | 15 percent | 1 percent | 43.11 MHz at ss 125 bcs |
| phase_margin | 5 deg | 5 deg | 61.33 deg at ff 27 bcs |
| supply_current | 15 percent | 15 percent | 320.6 uA at ff 125 bcs |
| offset_sigma | at most 1.8 mV as signoff reads it | 0.7 mV | 1.633 mV at ff -40 typ |
| offset_systematic | | 0.2 mV | 0.175 mV at ss 125 bcs |
| slew | at least 20 V/us at every point | none | 10.29 V/us at ss -40 wcs 1.08V, 13.87 at ss -40 wcs |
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
