# Predictions beside the sign-off figures

`naspole report` sets each prediction of the sizing record beside the figure that the last `signoff run` measured for it, at tt and at every other corner of the run, and prints the error. `make` runs it after the sign-off, and `make test` runs it with `--pending signoff/pending`.

## What it reads

| input | what is taken |
|---|---|
| `sizing/miller_ota.toml` | the predictions at every grid point of `naspole predict` |
| `signoff/miller_ota.toml` and the limits it includes | the configuration's name, its corners and the bound of the offset_systematic row |
| `build/signoff/miller_ota/report.json` | the run's name and verdict, and signoff's worst figure of each row |
| `spec/values.csv` of the run | the value of each row at each corner, and the offset sigma at each temperature |
| `spec/loop/CORNER/post.log` and `spec/tran/CORNER/run.log` | the figures that no row holds: p2, its damping, the zero and its lead, and each edge's slew and settling |

A corner is predicted by the grid point of its process and temperature with both passives at the corner's res and cap, typ where the corner names none. The grid is at 1.2 V. The offset sigma is measured at tt at -40, 27 and 125 degC and compared with the tt points at those temperatures.

The report refuses, with a message that names the file, a missing or garbled report.json or values.csv, a run of another configuration (another name, or other corners than the configuration's), a run older than the sizing record, a corner without a grid point, a record that predicts a figure the report does not know, and a figure that the record predicts but the run did not measure.

## Errors

| figures | error |
|---|---|
| supply current, GBW, phase margin, p2, its damping, the zero and its lead, slew, offset sigma, noise, settling | predicted over measured, less 1 |
| dc gain, psrr, cmrr | the same of the gain in V/V, 10^((predicted - measured)/20) - 1 |
| systematic offset | predicted less measured, over the row's bound of 0.5 mV |

The gains are compared in V/V, because 25 percent of a figure in dB would allow 14 dB of dc gain. The systematic offset aims at zero, so its own value is no scale for its error, and we take the row's bound instead. A real second pole set against a complex pair counts as infinitely off.

A figure more than 25 percent off at tt (the grid point tt 27 typ) is a miss. Every miss must stand in `signoff/pending` as `naspole:report:FIGURE`, and a row of that form without a miss must go, so `make test` fails in either case. Our own goal is every figure within 10 percent at every corner. The report counts the figures that meet it, and the count gates nothing.

The report also prints each figure's largest error and its corner, and for each row the worst prediction over the whole grid beside signoff's worst over the run. For the GBW that line covers DR1 of the design review.

## The CI run

These figures come from the `signoff run` of the timed CI run in the README, at commit 9482e4e, on the RC-extracted netlist.

No figure misses at tt, so no attempt to close a miss is recorded. Ten of the 17 figures lie within 10 percent at every corner: the supply current, dc gain, GBW, phase margin, p2, its damping, the zero and its lead, the noise and the psrr. The largest errors are these.

| figure | largest error | where | note |
|---|---|---|---|
| rising slew | +48.4 percent | ss_hot | predicted 22.2 V/us against 15.0 V/us |
| rising settling | -39.6 percent | ss_hot_rlow | predicted 47.7 ns against 79.0 ns |
| cmrr | -27.9 percent | sf_cold | 2.8 dB under the bench |
| offset sigma | +18.9 percent | tt at 125 degC | the model gives the expectation, the 40 fixed seeds read 14 percent under a draw of 300 |
| systematic offset | -17.5 percent of the bound | sf_hot_rlow | low at every corner |
| falling slew | -13.3 percent | ff_room_rlow | |
| phase margin | +6.2 percent | sf_cold | 4.1 deg high, and 3.6 deg high at tt |

The phase margin is now within 0.5 deg of the schematic, and what is left is the layout's own loss of about 3 deg (`doc/prediction_model.md`). The rising slew at ss_hot is the listed miss of the model's slew check, where the bench's 80 percent level falls on the stall after the output's jump through Rz. The rising settling at ss_hot_rlow is long where the step nears the top of the follower's linear range (41.6 dB of step_gain there) and the kick of `pbias` that `doc/stretch_benches.md` describes, neither of which the model holds.

The systematic offset is predicted 0.0711 mV at tt, and the run measured 0.1051 mV, 6.8 percent of the bound but 32 percent under its own value. The schematic netlist reads 0.0927 mV at tt (`signoff sim signoff/miller_ota.toml offset --schematic --samples 0`), so the model lies 22 uV under the schematic and the extracted wiring of the side-by-side pair adds 12 uV. The same run on the schematic reads 0.043 to 0.228 mV over the corners, and the extracted netlist 0.053 to 0.248 mV.

The first run of the report found p2 at ss 125 degC with typical passives 53 percent off, a real pole of the model against the bench's pair. That came from the rule that names p2, and `doc/loop_poles.md` gives the cause and the change.
