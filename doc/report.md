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

These figures come from the `signoff run` of the timed CI run in the README, at commit bb454d6, on the RC-extracted netlist.

No figure misses at tt, so no attempt to close a miss is recorded. Ten of the 17 figures lie within 10 percent at every corner: the supply current, dc gain, GBW, p2, its damping, the zero and its lead, the falling slew, the noise and the psrr. The largest errors are these.

| figure | largest error | where | note |
|---|---|---|---|
| rising slew | +68.5 percent | ss_hot | predicted 23.5 V/us against 13.9 V/us |
| rising settling | -33.3 percent | ss_hot_rlow | predicted 48.5 ns against 72.7 ns |
| cmrr | -22.8 percent | sf_cold | 2.2 dB under the bench |
| phase margin | +11.4 percent | sf_cold | 7.1 deg high, and 6.2 deg high at tt |
| systematic offset | -12.2 percent of the bound | sf_hot_rlow | low at every corner |
| offset sigma | -10.6 percent | tt at 125 degC | the model gives the expectation, the 40 fixed seeds read higher (`doc/offset_extraction.md`) |

The phase margin and the rising slew are both read on the unsafe side, and the model's work item on them takes them up. The rising settling at ss_hot_rlow follows the kick of `pbias` that `doc/stretch_benches.md` describes, which the model does not hold.

The systematic offset is predicted 0.0586 mV at tt, and the run measured 0.0828 mV, 4.9 percent of the bound but 29 percent under its own value. The schematic netlist reads 0.0689 mV at tt (`signoff sim signoff/miller_ota.toml offset --schematic --samples 0`), so the model lies 10 uV under the schematic and the extracted wiring of the side-by-side pair adds 14 uV. The same run on the schematic reads 0.027 to 0.175 mV over the corners, and the extracted netlist 0.038 to 0.197 mV.

The first run of the report found p2 at ss 125 degC with typical passives 53 percent off, a real pole of the model against the bench's pair. That came from the rule that names p2, and `doc/loop_poles.md` gives the cause and the change.
