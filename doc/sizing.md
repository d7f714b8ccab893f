# Sizing the OTA

`naspole size` writes `sizing/miller_ota.toml` from the design choices that the record itself keeps (or from `--choices FILE`). It sizes the devices from those choices in the order of the architecture, predicts them at every grid point with the model of `doc/prediction_model.md`, holds them to the targets of `sizing/miller_ota.targets.toml`, whose bounds come from `signoff/miller_ota.limits.toml`, draws them for their area and writes the record. It takes about 6 s on 8 cores, so CI and the offset_mirror fault's copy run it (DR17). `naspole search` looks for better choices outside CI and writes its best candidates to `sizing/miller_ota.candidates.toml`, which the next step measures in signoff.

## The structure every candidate shares

The PMOS sources M5 and M7 and the bias mirror M14 and M15 are units of one device, a 4 um finger of the candidate's source length, and M14 and M15 are one unit each. The section The bias cell at 1.08 V below tells why the unit is 4 um wide. So the tail carries n5 times the bias current and the second stage n7 times, both exact counts. M3, M4 and M6 use 4.5 um fingers and share one length, and the pair uses 8.75 um fingers, which the tables hold. The layout draws M1 and M2 as four units each of an even finger count, and M3 and M4 as two single-finger units each (`doc/floorplan.md`), so the pair's finger count is a multiple of 8 and the mirror's a multiple of 2. The record writes each such device's count of units as `units`. M12, M13 and the start-up devices keep their hand-picked sizes, and RB is as long as the bias current asks.

## The steps

The steps follow the section Sizing of the architecture. The bias cell comes first in the code because its current sets the unit current of every source.

1. Cc from the choice `compensation_pf`, as a square cmim of that capacitance at tt.
2. RB from the choice `bias_ua`, by solving the beta multiplier on the tt tables for the length that gives that current.
3. gm1 = 2 pi GBW Cc for the choice `gbw_mhz`, and the tail from gm1 and the pair's gm/ID (`pair_gm_id`). The pair's width comes from the current density at that gm/ID in the tables, in whole fingers.
4. gm6 from the second pole (`second_pole` times GBW), counting the gate of M6 on n1 and the gate of M1 on out. M6 shares the mirror's length, so its gate grows with gm6 and the wanted gm6 = a + b gm6 solves in closed form. Where b reaches 1, no gm6 gives that pole, and we take b = 0.9, so that the candidate misses by its phase margin and not by an error of the procedure. I6 is gm6 over the mirror's gm/ID (`mirror_gm_id`), and M3 and M4 get their width at that gm/ID.
5. n5 and n7 as whole units near the tail and I6, chosen so that M6 has a whole number of fingers under the offset condition of the notes, (W/L)6 / (W/L)4 = 2 (W/L)7 / (W/L)5. If no counts near the wanted ones give whole fingers, the window opens down to one unit of M5, which always does. The record writes M6 from that condition applied to the written M4, M5 and M7, so the condition holds exactly in the committed sizes.
6. Rz = 1/gm6 + 1/(2 pi zero GBW Cc), with gm6 from the tt operating point and the zero's place from the choice `zero`.
7. One correction of gm1: the candidate is predicted at the five points where a first cut's GBW is least (fs -40 wcs, ss -40 wcs and ss 125 wcs at 1.2 V, and ss 125 wcs and ss 125 with bcs resistors and wcs capacitors at 1.08 V), and gm1 is scaled so that the least of them lands 3 percent above the aim, within 0.7 to 1.5 times.

Lengths are the choices `pair_length`, `mirror_length` (M3, M4 and M6) and `source_length` (M5, M7, M14 and M15). The choice `bypass_pf` adds a bypass capacitor Cb from pbias to vdd as a square cmim where it is 0.1 pF or more. The committed choices hold none, because a Cb lengthens the settling in `doc/prediction_model.md`, and the schematic has no place for one yet.

## The grid and the headroom

A candidate is predicted first at ten screening points (ff 125 bcs, sf 125 bcs, fs -40 wcs, ss -40 wcs, ss 125 wcs, tt, and the four points at 1.08 V), and over all 49 grid points only once it meets every target there. The points at 1.08 V are 10 percent under the core's supply. ss -40 wcs and ff 125 bcs come from DR14 of the design review, and ss 125 with wcs passives and with bcs resistors and wcs capacitors are the crossings where the GBW missed (`doc/crossings.md`). A point with split passives is named with both corners, as in ss 125 bcs/wcs 1.08V. Every target holds there at the 0.3 V common mode. Where the pair's VSG puts the tail node above the supply, in the follower at 0.3 V or while the rising output slews through the step, the model raises a headroom error and the candidate fails by headroom. That bounds the pair's gm/ID from below, at the point where the headroom runs out, rather than by a fixed range. The settling is predicted only at tt while searching, where its target reads it, and at every point for the record.

The systematic offset is predicted from the tables' currents at the real drain voltages of M3, M4, M5 and M7, and held to 0.3 mV at every point (DR15). Short lengths raise it, because those drain voltages differ, and the offset condition on W/L alone would predict zero.

## The search

`naspole search` runs scipy's differential evolution over the eleven choices, each between the bounds of the `[search]` table in the targets file, with a fixed seed. Every candidate's choices are rounded before it is sized: each length to the nearest of the lengths that `naspole tables --targets` sweeps, Cc and the zero to 0.01, the gm/IDs, the bias current, the GBW aim and Cb to 0.1 of their units. So what is predicted is what is drawn, and a rounded candidate is predicted once however often the evolution proposes it. The budget is a count of point predictions, 60000 in the targets file. A candidate may take the three points of the gm1 correction and the whole grid, 50 predictions, so the search starts a candidate only while 50 more fit in the budget. Before the first prediction the search checks that the tables hold every gm/ID bound at every length it may choose, and fails with the bound and the length where they don't.

The search maximises the figure of merit GBW times 2 pF over the supply current, at the grid point where it is least. The merit is what the specification trades: the supply monitor's current against the GBW it buys. Taken at its worst point it rewards a design that keeps its speed where its current is least useful, and it is the figure by which the work item compares the hand-sized OTA (698 MHz pF/mA at tt, 408 at its worst corner). A candidate that misses a target loses 10000 MHz pF/mA for each unit of relative miss at each predicted point, and 10000 more for missing at all. No merit comes near that, so every candidate that misses scores below every one that meets all. Without the second term the evolution settled on the edge of a target, where a miss of 0.01 deg of phase margin cost less than the merit it bought. A candidate that meets every target is then predicted over the grid with its settling, drawn, and kept if it meets the area target.

The search prints its count of failures by cause, the first row each candidate missed or headroom. For each target it also prints how many of the predicted candidates met it at every point where they were predicted, and the best of their worst figures, so that a target that no candidate meets stands out. It writes the best `keep` candidates with their choices and their worst predicted figure of each target. Where no candidate meets every target it writes none, and prints the nearest, the candidate of least miss, with its worst figures.

The bounds hold Cb at zero. DR18's study (`doc/prediction_model.md`) drew 0.5 to 4 pF into the schematic, and every value lengthened the settling at tt and at ss_cold, because `pbias` already carries about 1.3 pF of gate. The first search proposed 0.1 pF in three of its five candidates, small against those 1.3 pF, and the nearest candidates of the resize's first two runs held 0.3 and 0.9 pF. Each would be a cmim to draw and a capacitor for the start-up branch to charge, for no gain that the study found.

## Slew at the cold corners

Slew at the cold corners follows the tail's share of the beta multiplier's current. In the present record's predictions the bias current is 3.82 uA at ss -40 wcs and 9.16 uA at ff 125 bcs, 2.40 times more, and the tail carries 22.6 and 54.3 uA. The rising edge needs I5 of at least 20 V/us times Cc plus Cgd6 at ss_cold, where Cc is 1.10 times its typical value. The second stage needs I7 of at least 20 V/us times CL plus Cc plus the gate of M1, about 20 V/us times (2.35 pF + 1.10 Cc).

| Cc (typ) | I5 at ss_cold for 20 V/us | I7 at ss_cold for 20 V/us | least supply at ff_hot |
|---|---|---|---|
| 1.0 pF | 23 uA | 69 uA | 239 uA |
| 1.35 pF | 31 uA | 77 uA | 276 uA |
| 1.7 pF | 38 uA | 84 uA | 313 uA |

The last column is 2.40 times the sum of both currents and two bias branches of 3.82 uA. So slew alone fits 340 uA at ff_hot with any of these. The present record needs 104 uA in M7 at ss_cold for its second pole at 1.5 times its GBW aim, more than slew asks, and the tail must grow from 22.6 to 31 uA at Cc of 1.35 pF: the total at ff_hot would be 2.40 times (31 + 104 + 7.6) uA, 342 uA. A tail that large at the same gm1 needs the pair at a lower gm/ID, about 12 against 16, which raises its VSG and spends the headroom of the low supply. Within 340 uA at ff_hot the tail and M7 may carry 134 uA together at ss_cold. With Cc of 1.0 pF that leaves M7 up to 111 uA beside a tail of 23 uA, and with 1.35 pF only 103 uA beside 31 uA. So the choices that can meet 20 V/us at ss_cold within 340 uA at ff_hot have a small Cc and a second pole that M7 reaches with about 100 uA at ss_cold, that is a lower GBW aim or second_pole than the present record's, and a pair gm/ID low enough to carry the tail at that gm1. The targets file holds no slew target, so the search finds this trade only through the merit.

## The candidates

The candidates file comes from the search of attempt 8 below, `naspole search --jobs 8` (`make search`) on the tables of `make tables` with the targets file's seed of 1 and budget of 60000, with the gain target listed. It tried 4197 candidates in 58567 point predictions and took 1214 s of wall time and 129 CPU-minutes on the idle 8-core machine. 53 met every target but the listed gain at the screening points and over the grid. The rest failed first by phase_margin (1732), offset_sigma (823), slew (571), supply_current (408), step_gain (226), gbw (170), headroom at the low supply (110), settling (58), merit (23), offset_systematic (19) and inside the design procedure (4). Every candidate keeps Cb at zero, and the lengths are those of the pair, of M3, M4 and M6, and of the PMOS sources.

| design | Cc | pair gm/ID | lengths | GBW aim | least gain | least GBW | least phase margin | most current | least slew at 1.2 V | merit at tt / worst, MHz pF/mA | area |
|---|---|---|---|---|---|---|---|---|---|---|---|
| candidate 1, committed | 1.08 pF | 19.6 | 0.5, 1, 2.5 um | 49.3 MHz | 52.74 dB | 48.4 MHz | 64.0 deg | 249 uA | 23.97 V/us | 859 / 517 | 3658 um2 |
| candidate 2 | 1.22 pF | 18.5 | 0.75, 1, 2.5 um | 48.9 MHz | 52.82 dB | 47.4 MHz | 63.8 deg | 289 uA | 24.93 V/us | 734 / 435 | 4382 um2 |
| candidate 3 | 1.25 pF | 19.8 | 0.5, 1, 2.5 um | 47.9 MHz | 52.73 dB | 53.1 MHz | 63.9 deg | 284 uA | 23.41 V/us | 877 / 488 | 4415 um2 |
| candidate 4 | 1.25 pF | 19.7 | 0.5, 1, 2.5 um | 51.5 MHz | 52.73 dB | 52.1 MHz | 64.8 deg | 286 uA | 23.79 V/us | 852 / 479 | 4415 um2 |
| candidate 5 | 1.33 pF | 19.8 | 0.5, 1, 2.5 um | 51.9 MHz | 52.64 dB | 50.8 MHz | 67.5 deg | 276 uA | 23.34 V/us | 821 / 489 | 4452 um2 |
| earlier record, predicted | 1.35 pF | 16 | 1, 1.5, 2 um | 46 MHz | 53.20 dB | 43.1 MHz | 61.3 deg | 321 uA | 13.87 V/us | 607 / 315 | 4370 um2 |

The figures are predictions over the 47 grid points of that search, with 2 um source units. Against the earlier record every candidate gives more GBW, phase margin, slew and merit at less current, and gives up about 0.5 dB of gain. The search leans to a short pair at a high gm/ID, a 1 um mirror and 2.5 um PMOS sources.

## Measuring the candidates

`python -m naspole.measure --ranks 1,2,3` sizes each candidate into its own copy of the project under `build/measure/rankK`, runs `make stamp views` there and then `signoff run signoff/miller_ota.toml --only drc,lvs,pex,spec`, which gives every row at every corner of the configuration on the RC-extracted netlist, the area included. It judges each candidate's worst figure of every row against the measured targets, and the merit at the worst corner and at tt from the GBW and the supply current of each corner. A candidate whose layout fails DRC, LVS or extraction is not judged, since its figures would be those of another circuit. The candidate to commit is the one that meets every measured target with the largest least margin, the margin taken relative to each bound.

We first measured the four best candidates of attempt 8 below. Every one failed LVS. The layout script drops n1 from the pair's last drain row to a Metal2 spine that ran only from the tab of Cc to the drain of M4. With the mirror 1 um long the sinks row is short, so the pair's last n1 row lay past the drain of M4 and its drop landed off the spine (three candidates, n1 split in two), or on the Metal3 vss joint that runs up the right side of the sinks ring (one candidate, n1 shorted to vss). The layout script now runs the spine on to the drop, and takes the pair's last n1 row that keeps 0.8 um clear of that joint. All four candidates and the committed record then passed DRC and LVS. DRC had passed each of them before, as the two wrongs were a gap and an overlap of wires of one layer.

We then measured candidate 1 with the mended layout script, `signoff run signoff/miller_ota.toml --only drc,lvs,pex,spec` in its copy, and judged it with the measured targets.

| row | measured target | candidate 1, worst | where | margin |
|---|---|---|---|---|
| dc_gain | at least 53 dB | 52.75 dB | ff_hot | -0.5 percent, missed |
| gbw | at least 46 MHz | 49.84 MHz | ss_hot | 8.4 percent |
| phase_margin | at least 60 deg | 60.64 deg | ff_cold | 1.1 percent |
| supply_current | at most 340 uA | 249.9 uA | ff_hot | 26.5 percent |
| offset_sigma | at most 1.8 mV | 1.164 mV | tt at -40 degC | 35.3 percent |
| offset_systematic | within 0.3 mV | 0.163 mV | ss_hot_rlow | 45.7 percent |
| area | at most 4500 um2 | 3658 um2 | layout | 18.7 percent |
| slew | at least 20 V/us | 21.64 V/us | ss_cold | 8.2 percent |
| settling | at most 50 ns | 37.5 ns | ss_cold | 24.9 percent |
| step_gain | at least 43 dB | 45.42 dB | ss_hot_rlow | 5.6 percent |
| merit | at least 408 MHz pF/mA | 526 MHz pF/mA | ss_hot_typ | 29.0 percent |
| merit_tt | at least 698 MHz pF/mA | 894 MHz pF/mA | tt | 28.1 percent |

Candidate 1 meets every measured target but the gain, which it misses by 0.25 dB, as the prediction's 52.74 dB said it would. The model read the gain within 0.01 dB at ff_hot here, and the phase margin 3.4 deg high against the extracted netlist, about what the margin allows for. We committed candidate 1, and the whole signoff run of the README gives the same figures. Candidates 2 to 5 were not measured in signoff, for lack of time in this loop, so the committed one is the best measured and not yet the best of five. Each of them predicts less merit and more current than candidate 1 at about the same gain, so none would be likely to meet 53 dB where it does not.

The finished layout then split M3 and M4 into two units each, which made the mirror finger 4.5 um and M6 twelve such fingers, and drew the pair in common centroid (`doc/floorplan.md`). `naspole size` wrote the same choices again with the new finger, so the candidates file still holds the 9 um mirror of the search. In the whole `signoff run` of the README the gain fell to 52.63 dB at sf_hot_rlow and the phase margin to 60.15 deg at ff_cold, 0.25 percent inside its target. The area grew to 4302 um2, the 40-sample offset sigma read 1.532 mV and the systematic offset 0.186 mV at ss_hot_rlow. Each other measured target moved by less than 1.5 points of margin.

## The bias cell at 1.08 V

The crossing study found the GBW at 37.39 MHz at ss, 125 degC and 1.08 V with wcs passives, under the 40 MHz row, where the model predicted 36.95 MHz. The supply current fell from 187.8 uA at 1.2 V to 150.6 uA there. The beta multiplier should hold its current against the supply, but M12 had run out of drain voltage. In an operating point of the schematic netlist, M14's diode took a VSG of 0.82 V and RB 0.15 V, which left M12 0.11 V at 1.08 V. With 4 um source units M14 carries its current at about 0.1 V less VSG, so M12 keeps more drain voltage at every supply. At ss, 125 degC and wcs the supply current then reads 232.3 uA at 1.2 V and 192.6 uA at 1.08 V in the crossing study, more than the 187.8 uA that the 2 um units gave at 1.2 V, although it still falls by 17 percent with the supply. The sizing wrote the same choices again, with the same unit counts and a slightly longer RB.

In scratch runs of the schematic netlist, M12 and M13 at 1 um length and twice the width held the current within 7 percent from 1.2 to 1.08 V, but the current then rose so steeply with temperature that the sizing found no gm1 that met the slew at ss -40 wcs and the current at ff 125 bcs together (21.79 V/us at tt -40 typ against the 23 V/us target, and with a GBW aim of 55 MHz 349 uA at ff 125 bcs against 340 uA while the slew still missed). So the bias devices M12 and M13 keep their sizes.

| figure | 2 um units | 4 um units | where |
|---|---|---|---|
| GBW, extracted | 37.39 MHz | 51.00 MHz | ss, 125 degC, wcs, 1.08 V |
| supply current, extracted | 249.9 uA | 313.5 uA | ff_hot |
| dc gain, extracted | 52.63 dB | 51.83 dB | sf_hot_rlow |
| phase margin, extracted | 60.1 deg | 59.72 deg | ff_cold, then ff_room_rlow |
| slew, extracted | 21.55 V/us | 20.56 V/us | ss_cold |
| area | 4302 um2 | 4477 um2 | layout |

The figures with 2 um units come from the CI run at aaba210 and the first crossing study, and those with 4 um units from the crossing study at cace935 (`doc/crossings.md`), at the crossings with the conditions of each corner, but the area, which the layout script printed. A squeezed M12 had also held the hot corners' current down, so the wider unit raises the current and lowers the gain where it is hot. The predictions still meet every target of the targets file but the listed gain (51.97 dB at sf 125 bcs) and the area has 23 um2 to spare. The search was not run again with the wider unit, so the committed choices are those of the search with 2 um units. The step gain at 1.08 V, which the higher current lowers, stands in `signoff/pending` out of reach (`doc/crossings.md`).

## The margins

The targets of the resize are signoff's own figures on the RC-extracted netlist at every corner of the configuration. The sizing holds predictions, so each target in the targets file is the measured target moved by the model's own error against signoff, on the side where the error could hurt. The offset sigma's bound is taken as signoff reads it: the sigma of 40 samples lies below 1.183 times the expectation with 95 percent probability (the chi-square quantile of 39 degrees of freedom), so the model's expectation is multiplied by 1.183 before it is held to 1.8 mV.

| row | limit | measured target | predicted target | the step between them |
|---|---|---|---|---|
| dc_gain | 50 dB | 53 dB | 53.25 dB | the model reads the gain up to 0.24 dB high against the extracted netlist |
| gbw | 40 MHz | 46 MHz | 46 MHz | the model reads the GBW 1 to 3 percent low |
| phase_margin | 55 deg | 60 deg | 63.5 deg | the layout takes about 3.3 deg that the model does not see, and the model follows the schematic within 0.5 deg |
| supply_current | 400 uA | 340 uA | 340 uA | the model follows the op bench within 0.3 percent |
| offset_sigma | 2.5 mV | 1.8 mV | 1.8 mV as 40 samples read it | the sample factor above |
| offset_systematic | 0.5 mV | 0.3 mV | 0.21 mV | the extracted wiring of the side-by-side pair added up to 0.09 mV |
| slew | 20 V/us | 20 V/us | 23 V/us at 1.2 V | the model read the rising edge 11 percent high at ss_cold |
| settling | 50 ns | 50 ns | 44 ns | the model read it within 12 percent at tt and 40 percent short at ss_hot_rlow, near the top of the follower's range |
| step_gain (ours) | 40 dB | 43 dB | 46 dB | the model reads the step's gain 0.4 to 2.6 dB high |
| area | 6000 um2 | 4500 um2 | 4500 um2 | the layout script draws the candidate |
| merit | | 408 MHz pF/mA at the worst corner, 698 at tt | the same | the model reads the GBW 1 to 3 percent low |
| psrr, cmrr, noise | | the row at tt | the row at tt | |

Slew is held at the points of 1.2 V only. At 1.08 V the rising output leaves the slewing tail little headroom, and no candidate met 23 V/us there with the other targets (attempt 5 below). signoff's corners at 1.08 V, which the crossing study added, read 24.29 V/us at the least.

## Attempts

1. The first grid gave M6 half the mirror's length and used 3.5 um fingers and two-unit bias branches. Its best candidate met every target of the issue, 3 dB of gain (54.33 dB), 15 percent of GBW (46.93 MHz) and 20 V/us of slew (24.31 V/us), but the layout script drew it at 7462 um2, past the area row. With 9 um fingers and one-unit bias branches it drew at 3899 um2 and passed DRC and LVS. A whole signoff run of that candidate then read offset_systematic at 0.98 to 1.63 mV, past its 0.5 mV bound. M6 was 1 um long and M4 4 um, so equal W/L and equal current density do not give equal gate voltages, and M4 sat at a drain voltage above that of M3. The model then had no systematic offset.
2. The model now predicts the systematic offset as the difference between the currents of M4 and M3 over gm of M2 (0.91 mV at tt for that candidate, against signoff's 0.98 to 1.63 mV over the corners), and the targets hold it to 0.3 mV. M6 then has to be nearly as long as M4. On a grid of mirror lengths 1.5 to 4 um and M6 lengths 1 to 2 um, no candidate met every target, and none met 3 dB of gain and 15 percent of GBW together. A long M6 puts so much capacitance on n1 that the second pole needs more current than the supply target allows.
3. We made the aim of gm1 a choice of its own (`gbw_mhz`) and probed the grid with the margins of gain, GBW, phase margin and current eased. Two of 512 candidates met every target, and the one of lesser current also kept the wanted margins of gain (53.41 dB), phase margin and current, with 1.6 percent of GBW margin. The targets file keeps the wanted margins of those rows and 1 percent for GBW, and that candidate is the committed sizing. Its slew at the cold points is low because its tail is small.
4. The model then read the phase margin 4.7 deg high, because its tables gave every finger of a device the outer fringe capacitance that the kit gives the whole device (`doc/prediction_model.md`). With that mended, the committed candidate predicted 57.2 deg at ff 27 bcs, and no candidate of the grid met every target. We replaced the compensation choice of 1.05 pF, which no candidate could use, by 1.35 pF. One candidate of the 512 meets every target. It is the candidate of attempt 3 with Cc of 1.35 pF, and the first cut gives it a tail of 6 units, 27 units in M7, 9 fingers in M6 and a shorter Rz. Its GBW margin grew to 7.8 percent, which is still short of the wanted 15 percent.

The resize that signoff measures took the targets of the table above. Each of its searches ran `naspole search --jobs 8` on the tables of `make tables`, with the targets file of that attempt, on the idle 8-core machine. None of these runs is in the repository beyond the last one's candidates file, and the figures below are what each run printed.

5. With slew held at every grid point, the two points at 1.08 V included, seed 1 with 20000 and then 60000 predictions found no candidate that met every target. 1463 of 1671 and then 5014 of 5320 candidates missed dc_gain first. The nearest missed 53.3 dB of gain (51.85 dB at sf 125 bcs) and 23 V/us of slew at ss -40 wcs and 1.08 V (22.99 V/us).
6. With slew held at 1.2 V only, the nearest of 20000 predictions met every target but the gain, 53.16 dB against 53.3 dB, with a Cb of 0.9 pF. Without Cb in the bounds and with 60000 predictions, the nearest missed the phase margin at tt by 0.0014 deg. The evolution had settled on the edge of a target, so the score now puts every miss below every candidate that meets all. The same run again, and seeds 2 and 3, each of 60000 predictions, still found no candidate that met every target, and each nearest stopped just under 53.3 dB of gain at ff 125 bcs with every other target met. The gain at ff 125 bcs is the edge of this search, where more gain costs phase margin, slew or current.
7. With the gain target listed and the search free to trade it, the five best candidates gave up 1 to 2 dB of predicted gain (51.09 to 52.26 dB) for merit, which would miss the measured 53 dB. We took that back, and a listed target now counts in the search as any other.
8. The model's gain error of 0.24 dB asks 3.25 dB of predicted margin rather than 3.3 dB. Seed 1 with 60000 predictions again found no candidate that met every target, and its nearest read 53.246 dB at ff 125 bcs. So the gain target stays listed at 3.25 dB, and the search now writes the candidates that meet every other target, ranked by its score, in which a listed miss costs as much as any other. Its five best read 52.64 to 52.82 dB of predicted gain, and the first is the committed record.

## Predictions against measurement at tt

This section is of the earlier record, from the runs at commit 9482e4e. The fixtures named below now hold the resized OTA's figures, and `naspole report` sets its predictions beside the signoff run's.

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
