# CACE datasheet of the Miller OTA

The datasheet `miller_ota.yaml` characterises the OTA with CACE 2.13 on the project's own benches of `xschem/`. Each parameter runs one bench over the five process corners, three temperatures and three supplies, on the schematic and on the netlist that signoff extracts from the layout. The limits come from signoff's configuration, so the specification is written once.

## Parameters

The grid is tt, ss, ff, sf and fs at -40, 27 and 125 °C and at 1.08, 1.2 and 1.32 V, which makes 45 condition sets. The resistors and capacitors stay at their typical models, because every bench drives the OTA alone and the corner grid is one of the MOS process. The bcs and wcs passives of signoff's own corners are therefore not part of this grid.

| parameter | bench | variables | conditions | runs |
|---|---|---|---|---|
| supply_current | tb_op | idd, out_v | grid | 45 |
| loop_gain | tb_loop | dc_gain_db, gbw, pm_deg | grid | 45 |
| loop_p2 | tb_loop and `scripts/loop_fit.py` | p2, p2_pair, p2_damping | grid | 45 |
| loop_zero | tb_loop and `scripts/loop_fit.py` | zero, zero_lead_deg | grid | 45 |
| step_response | tb_tran | step_gain_db, slew_rise, slew_fall, settle_rise, settle_fall, error_high, error_low, pbias_kick_rise, pbias_kick_fall | grid | 45 |
| psrr | tb_psrr | psrr_1mhz_db, psrr_dc_db | grid | 45 |
| cmrr | tb_cmrr | cmrr_db, adm_db, acm_db | grid | 45 |
| noise | tb_noise | vn_1mhz, vn_10khz | grid | 45 |
| offset | tb_offset | vos | grid | 45 |
| offset_mismatch | tb_offset with mismatch and `scripts/sigma.py` | vos, vos_sigma | tt at -40, 27 and 125 °C, 1.2 V, seeds 1 to 40 | 120 |
| supply_current_plot | tb_op | idd | the five corners at the three temperatures, 1.2 V | 15 |
| loop_gain_plot | tb_loop | dc_gain_db, gbw, pm_deg | the five corners at the three temperatures, 1.2 V | 15 |

A full run of one netlist is 555 simulations. The two plot parameters exist for their plots and have no spec entries. CACE draws one curve for each set of the conditions that are not on the x axis, so a plot over temperature of the full grid would have fifteen curves. At 1.2 V alone it has one curve for each corner.

| plot | parameter | content |
|---|---|---|
| supply_current_vs_temperature.png | supply_current_plot | idd in A over temperature, one curve per corner |
| dc_gain_vs_temperature.png | loop_gain_plot | dc_gain_db over temperature, one curve per corner |
| gbw_vs_temperature.png | loop_gain_plot | gbw in Hz over temperature, one curve per corner |
| phase_margin_vs_temperature.png | loop_gain_plot | pm_deg over temperature, one curve per corner |
| offset_histogram.png | offset_mismatch | histogram of vos in V, one for each temperature |

## Running

`make datasheet` runs the full grid on the schematic and then on the extracted netlist, each with up to 6 simulations at once. `make datasheet-tt` runs every parameter once at tt, 27 °C and 1.2 V (the mismatch parameter with its 40 seeds) on the netlist of signoff's last run, with up to 4 simulations at once. `make test` runs it after the sign-off, so CI runs it too.

| target | run folder | fails when |
|---|---|---|
| datasheet | `build/cace/runs/schematic/RUN_*`, `build/cace/runs/rcx/RUN_*` | CACE errs, or a parameter or a run is missing |
| datasheet-tt | `build/cace/runs/tt/RUN_*` | CACE errs or misses a limit, or a parameter or a run is missing |

The full grid goes beyond signoff's corners, which are all at 1.2 V, so `make datasheet` prints a missed limit but does not fail on it. Each target empties its run folders first, so each holds exactly one run of CACE. `cace/check_run.py` then checks that run, because CACE exits with 0 when it can't read the datasheet, and it leaves out a parameter whose simulations failed from its tables. It also prints each condition set where the fit named no p2 or no zero.

The targets run CACE on a datasheet in `build/cace` that the scripts below write. By hand, from the project's root:

    make build/cace/templates/.built build/cace/miller_ota.yaml build/cace/netlist/rcx/miller_ota.spice
    build/venv/bin/cace build/cace/miller_ota.yaml -s rcx -j 6 --parallel-parameters 1 --no-progress-bar --run-path build/cace/runs/mine

`--parallel-parameters 1` must be given, because CACE 2.13 hangs when one parameter logs while another parameter's script runs. CACE's exit code is 0 when every parameter passes, 1 on an error and 2 on a missed limit.

## Run folders

A run folder holds `summary.md` with a row for every spec entry, `flow.log`, `warning.log` and `error.log`, and a folder for each parameter under `parameters/`. A parameter's folder holds `simulation_summary.csv` and `simulation_summary.md` with one row per condition set, its plots, and one folder per condition set, `run_00` to `run_44` for the full grid and `run_0` for the short form. The mismatch parameter has one folder per temperature, and in each one folder per seed, as `run_1/run_5` for the seed 6 at 27 °C. CACE gives the seeds' folders the digits of the outer ones, so here they run from run_0 to run_39.

Each simulation's folder holds these files.

| file | content |
|---|---|
| conditions.yaml | corner, temperature, vdd (and seed), all as strings, with the index N, the netlist and the folder |
| tb_BENCH_N.data | one line of the bench's figures in SI units, in the order of the table below, to six significant digits |
| tb_BENCH.spice | the deck that ngspice ran, with ngspice's output in ngspice_stdout.out |
| loop_gain.txt | loop bench only: a header `frequency re(t) im(t)`, then 1001 rows from 1 Hz to 10 GHz, the loop gain T as real and imaginary part |
| loop_fit.txt | loop_p2 and loop_zero only: the lines that signoff's post prints, with the reason where the fit names no p2 or zero |
| step.txt | tran bench only: a header `time v(inp) v(out)`, then about 21,000 rows from 0 to 2.1 us in s and V, at ngspice's time points (steps of at most 0.1 ns, plus the edges' breakpoints) |

A figure that the bench could not measure is written as the word `missing`. CACE can't read it, so a parameter that reads that column errs instead of taking the next column's value. The ends of the 40 dB window, linear_low_v and linear_high_v, are written but no parameter reads them. At 1.08 V the window closes below the step's top at ss and at some fs corners (`doc/crossings.md`). The bench's measure of its high end then fails and prints nothing, which signoff's configuration allows for this bench, and CACE writes `missing`.

## Variables

CACE reads figures in SI units. Each template prints a figure of signoff's bench, multiplied by the scale below.

| bench | variable | unit | bench figure | scale |
|---|---|---|---|---|
| op | idd | A | op.idd_ua | 1e-6 |
| op | out_v | V | op.out_v | 1 |
| loop | dc_gain_db | dB | loop.dc_gain_db | 1 |
| loop | gbw | Hz | loop.gbw_mhz | 1e6 |
| loop | pm_deg | deg | loop.pm_deg | 1 |
| loop fit | p2 | Hz | loop.p2_mhz | 1e6 |
| loop fit | p2_pair | | loop.p2_pair | 1 |
| loop fit | p2_damping | | loop.p2_damping | 1 |
| loop fit | zero | Hz | loop.zero_mhz | 1e6 |
| loop fit | zero_lead_deg | deg | loop.zero_lead_deg | 1 |
| tran | step_gain_db | dB | tran.step_gain_db | 1 |
| tran | linear_low_v | V | tran.linear_low_v | 1 |
| tran | linear_high_v | V | tran.linear_high_v | 1 |
| tran | slew_rise | V/s | tran.slew_rise_vus, the first tran.slew_vus | 1e6 |
| tran | slew_fall | V/s | tran.slew_fall_vus, the second tran.slew_vus | 1e6 |
| tran | settle_rise | s | tran.settle_rise_ns, the first tran.settle_ns | 1e-9 |
| tran | settle_fall | s | tran.settle_fall_ns, the second tran.settle_ns | 1e-9 |
| tran | error_high | V | tran.error_high_mv | 1e-3 |
| tran | error_low | V | tran.error_low_mv | 1e-3 |
| tran | pbias_kick_rise | V | tran.pbias_kick_rise_mv | 1e-3 |
| tran | pbias_kick_fall | V | tran.pbias_kick_fall_mv | 1e-3 |
| psrr | psrr_1mhz_db | dB | psrr.psrr_1mhz_db | 1 |
| psrr | psrr_dc_db | dB | psrr.psrr_dc_db | 1 |
| cmrr | cmrr_db | dB | cmrr.cmrr_db | 1 |
| cmrr | adm_db | dB | cmrr.adm_db | 1 |
| cmrr | acm_db | dB | cmrr.acm_db | 1 |
| noise | vn_1mhz | V/rtHz | noise.vn_1mhz_nv | 1e-9 |
| noise | vn_10khz | V/rtHz | noise.vn_10khz_nv | 1e-9 |
| offset | vos | V | offset.vos_mv | 1e-3 |
| offset mismatch | vos_sigma | V | sample standard deviation of offset.vos_mv over 40 seeds | 1e-3 |

The loop fit's figures come from `scripts/loop_fit.py`, which runs signoff's post `naspole.loop_fit` on the run's `loop_gain.txt`, so they are in CACE's results and in `loop_fit.txt` but not in the `.data` file.

## Limits

CACE can't include another file in a datasheet. `make_datasheet.py` therefore writes `build/cace/miller_ota.yaml` from `miller_ota.yaml` and the rows of `signoff/miller_ota.toml`, which include those of `signoff/miller_ota.limits.toml`. A spec entry that names a row under `limits` takes that row's unit and its min and max. CACE scales the limit from that unit to SI, and the summary shows the values in it. Every spec entry also shows the least, the median and the greatest value over its runs.

A stretch row gets `fail: false`, so that it gates nothing, as in signoff. Note that CACE then shows the row as a pass even where a value lies beyond the limit, and `check_run.py` prints such a row as a note. With `--short` the script writes `build/cace/miller_ota_tt.yaml`, where every parameter runs at tt, 27 °C and 1.2 V and writes its documentation to `build/cace/doc/tt`.

## Templates

CACE runs xschem templates in which it replaces `CACE{name}` by a condition. `make_templates.py` writes them into `build/cace/templates` from the benches of `xschem/`, so that they follow every change of a bench. It changes two blocks of each bench.

The MODELS block includes the netlist that CACE names and takes the supply, the process corner and the temperature from the conditions. The mismatch template `tb_offset_mismatch.sch` loads the kit's `_mismatch` libraries and sets `.option seed` from the condition `seed`, which draws the same samples as signoff for the same seed. The MEASURE block keeps each figure in an ngspice variable where the bench prints it, because the tran bench prints some figures from its DC sweep, whose vectors the later plots do not see. It ends with an `echo` of these variables into `CACE{simpath}/CACE{filename}_CACE{N}.data`, and for the tran bench with a `wrdata` of the step into `step.txt`. Note that xschem stores the braces escaped, as `CACE\{vdd\}`, and that the datasheet must stay at format 5.2, because the older format also replaces the `\{$voltage_run\}` of the loop bench.

The script refuses a datasheet whose `variables` are not the columns of its template's echo, and a bench that no longer prints a figure of the table above. `cace/spiceinit` gives each run one ngspice thread and the kit's models.

## Extracted netlists

CACE takes the netlist of the source given with `-s` from `build/cace/netlist/SOURCE/miller_ota.spice`. It writes the schematic's netlist itself with xschem, which gives the same netlist as `build/netlist/miller_ota.spice`. For `rcx` it extracts the GDS with Magic whenever that file is older than `build/gds/miller_ota.gds`. Magic's netlist of this layout can't be simulated, because it names subcircuits after the layout's cells and `rppd` clashes with the kit's resistor. The targets therefore put signoff's extraction there after the GDS is built, and CACE then skips its own.

`make datasheet` writes it with `signoff extract --out build/cace/extract`, which keeps the report of signoff's last run in `build/signoff`. `make datasheet-tt` copies `build/signoff/miller_ota/netlists/miller_ota.spice`, the netlist of signoff's last run, and fails if that netlist is older than the GDS. Note that `-f`, or a GDS built after the netlist, makes CACE extract again with Magic and overwrite signoff's netlist. CACE still extracts the LVS netlist into `build/cace/netlist/layout` on an `rcx` run, which no parameter uses.

## What CACE can't do here

| limit of CACE 2.13 | what we do |
|---|---|
| no include of another file in a datasheet | `make_datasheet.py` fills the limits from signoff's configuration |
| exits 0 when the datasheet is missing | the targets empty the run folder first, and `check_run.py` wants exactly one run |
| a script that leaves out a figure fails the whole parameter | `loop_fit.py` answers an empty list, which shows as `[]` for that condition set, and p2 and the zero have their own parameters |
| a column that ngspice did not write moves the later columns | every figure starts as the word `missing`, which CACE can't read |
| echo writes six significant digits | the figures agree with signoff's to about 1e-6 |
| a script that prints to stdout hangs CACE | the scripts write to stderr, and parameters run one at a time |
| no Monte Carlo | a `seed` condition with `collate: seed`, the kit's mismatch libraries and `scripts/sigma.py` |
| an xyplot over a condition of a collated parameter fails | the offset spread is a histogram |
| no state between pass and fail for a stretch row | `fail: false` and a note from `check_run.py` |
| a Bode plot or a step response | `loop_gain.txt` and `step.txt` in each run folder, for plots outside CACE |
