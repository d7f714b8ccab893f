# Stretch benches

The four benches of the stretch rows are xschem testbenches in `xschem/`, and signoff runs each at every corner on the netlist extracted with wire resistance. Every corner figure in this note comes from the `signoff run` of the timed CI run of the README (the CI run below), read from the log of each corner's run. Each bench is checked once at tt against a second source, in a test that runs on the schematic netlist.

| bench | row | limit | worst in the CI run |
|---|---|---|---|
| tran | slew | at least 20 V/us on each edge | 15.05 V/us at ss_cold, missed |
| tran | settling | at most 50 ns to 0.1 percent | 54.47 ns at ss_cold, missed |
| psrr | psrr | at least 30 dB at 1 MHz | 46.48 dB at ss_hot_rlow |
| cmrr | cmrr | at least 60 dB at 1 kHz | 68.01 dB at fs_hot |
| noise | noise | at most 30 nV/rtHz at 1 MHz | 21.85 nV/rtHz at ss_hot |
| tran | step_gain (ours) | at least 40 dB | 42.22 dB at ss_hot_rlow |

## Tran

The tran bench, `xschem/tb_tran.sch`, drives the OTA as a follower with 2 pF on `out`. It first sweeps the input from 0 to 1.2 V in steps of 5 mV and takes the follower's loop gain from the slope s of that sweep as s/(1 - s). It prints the least loop gain over the step, at either level or between them, as `step_gain_db`, and the edges of the window of at least 40 dB around the step as `linear_low_v` and `linear_high_v`. Then a transient of 2.1 us in fixed steps of 0.1 ns steps the input from 0.3 to 0.6 V at 100 ns and back at 1100 ns, each edge 1 ns long.

Each edge is measured only in its own window, from its input edge to 1 us later, and each measure asks for a rising or a falling crossing by name. The output's own levels 1 ns before the edge and 1 ns before the window ends set the 20 and 80 percent points, between which the bench takes the slew. Settling is the last time the output leaves a band of 0.3 mV (0.1 percent of the step) around its level at the window's end, counted from the start of the input edge. The static error is out minus in at the end of each level, and the bench also prints how far each edge kicks the bias line `pbias`. Both edges print their slew and settling under the row names `slew_vus` and `settle_ns`, so signoff judges both.

### Step levels

A follower at a low output loses its loop gain as M6 enters triode, and at a high input the tail M5 runs out of headroom. The CI run put the range of at least 40 dB of loop gain here.

| corner | linear_low_v | linear_high_v | step_gain_db (0.3 to 0.6 V) |
|---|---|---|---|
| tt | 0.147 | 0.712 | 54.65 |
| ss_hot | 0.218 | 0.663 | 44.88 |
| ss_hot_rlow | 0.239 | 0.637 | 42.22 |
| ss_cold | 0.101 | 0.695 | 55.69 |
| ff_cold | 0.114 | 0.765 | 59.72 |
| ff_hot | 0.246 | 0.714 | 49.86 |
| sf_cold | 0.119 | 0.754 | 59.15 |
| fs_hot | 0.217 | 0.664 | 44.76 |

Every corner holds 40 dB from 0.246 V (ff_hot) to 0.637 V (ss_hot_rlow), which leaves room for a 0.3 V step. We chose 0.3 to 0.6 V, so that the low level is the common mode of every other bench. The least gain over the step is 42.22 dB, at 0.6 V at ss_hot_rlow. A step from 0.2 V would start at 34.8 dB at ss_hot and 24.5 dB at ff_hot. In a scratch sweep of the same follower over 45 combinations of the five processes, -40, 27 and 125 degC and both passives at typ, bcs or wcs, the step still kept 42.22 dB, and the narrowest points were sf at 125 degC with bcs passives at the low end (0.264 V) and ss_hot_rlow at the top.

The slope of the DC sweep reads the follower's whole incremental error, so it also holds the change of offset with the common mode and the output level. At 0.3 V at tt the sweep gives 58.4 dB in the CI run (the measure `gain_low`), where the loop bench reads 56.8 dB. Near 0.53 V at tt the two terms cancel and the slope's gain peaks. At the top of the range it falls faster than the loop probe's, because the tail leaves saturation there.

### Slew and settling

| corner | slew rise (V/us) | slew fall (V/us) | settle rise (ns) | settle fall (ns) | error at 0.6 V (mV) | error at 0.3 V (mV) | pbias kick rise, fall (mV) |
|---|---|---|---|---|---|---|---|
| tt | 28.69 | 32.16 | 40.35 | 39.58 | -0.094 | 0.027 | 8.17, 8.13 |
| ss_hot | 33.59 | 40.08 | 46.49 | 47.02 | 0.298 | 0.155 | 8.85, 8.93 |
| ss_hot_rlow | 44.17 | 52.97 | 49.41 | 28.64 | 0.649 | 0.239 | 9.69, 9.29 |
| ss_cold | 15.05 | 17.69 | 54.47 | 51.90 | -0.027 | 0.091 | 7.18, 7.39 |
| ff_cold | 26.88 | 30.21 | 32.55 | 34.04 | -0.217 | -0.035 | 7.91, 7.76 |
| ff_hot | 49.38 | 60.84 | 42.07 | 32.84 | -0.045 | 0.033 | 8.97, 8.76 |
| sf_cold | 20.60 | 23.33 | 42.70 | 41.51 | -0.124 | 0.062 | 7.48, 7.45 |
| fs_hot | 39.38 | 49.14 | 38.74 | 38.42 | 0.205 | 0.040 | 9.01, 8.98 |

Slew misses 20 V/us at ss_cold on both edges, and settling misses 50 ns at ss_cold on both edges. Both stretch rows are listed in `signoff/pending`. Every rising edge is slower than its falling one. On a rising input part of the tail current charges the capacitance of the `tail` node (the junctions of M1, M2 and M5), and on a falling input that charge adds to it.

The check against the operating point is `tests/test_tran.py::test_ota_slew_against_the_operating_point`. At tt on the schematic netlist the operating point gives a tail current of 28.2 uA, 124.2 uA in M7 and Cc = 0.868 pF. The tail over Cc is 32.5 V/us, and M7 over the load and Cc is 43.3 V/us, so both edges should slew near 32.5 V/us. The bench reads 28.9 V/us on the rise and 31.7 V/us on the fall there, and the test holds each within 25 percent. `test_ota_edges_keep_their_figures_when_the_step_is_reversed` runs a copy with the falling edge first, which gives the same figure for each edge within 2 percent. The stand-in tests of the same file check each measure against a figure known in closed form. These are a follower that charges the load at a fixed current on each edge (in both orders of size), an offset of 0.31 or 0.29 mV for 30 ns (just past and just inside the band), amplifiers of known gain whose least gain over the step lies at either level or between them, and a transfer whose gain dips under 40 dB above the step and then recovers, which must end the window at the dip.

### What the scratch runs showed

These runs used copies of the bench's deck on the RC-extracted netlist, with the waveforms written out. They are not in the repository.

The slow tail after each edge is real and follows `pbias`. At tt `pbias` rises 8.2 mV on the rising edge and decays with a time constant of 38 ns, and the output's tail decays with 36 ns (47 ns at ss_cold). We take the kick to come from the output edge through the gate-drain capacitance of the wide M7 and from the tail node through M5, and did not separate the two. The tail peaks near 0.25 mV, just inside the band, so it sets the settling only where it grows past 0.3 mV, as on the rising edge at ss_hot_rlow.

A bypass capacitor on `pbias` does not close the settling row by itself. With 2 pF, 5 pF or 1 nF from `pbias` to `vdd` the tail disappears, and the rising edge at ss_hot_rlow settles in 31.6 ns in place of 49.4 ns. But at tt and ss_cold the main loop's own approach then settles monotonically with a time constant of 8 to 12 ns, where the tail had pulled the output into the band sooner. Settling became 44 to 46 ns at tt and 60 to 62 ns at ss_cold.

The slew at ss_cold is short of tail current. An operating point of the schematic netlist there gives 17.3 uA in the tail and Cc = 0.954 pF at wcs, so the tail over Cc is 18.2 V/us, and M7's 77 uA over the load and Cc give 26.1 V/us. In a scratch copy of the schematic netlist with M5 widened from 14 to 20 um, ss_cold slewed at 21.5 and 29.2 V/us and settled in 44.6 and 45.1 ns. The same copy breaks the offset condition (static errors near -1 mV at tt) and drops step_gain to 39.2 dB at ss_hot_rlow. Closing slew and settling at ss_cold therefore takes about 45 percent more tail current at the cold corners, with M7 raised by the offset condition so the rising edge keeps its second-stage margin, and with headroom kept for the tail at the top of the step. That is work for the resize.

## PSRR

The psrr bench (`xschem/tb_psrr.sch`) runs the OTA as a follower at 0.3 V with 2 pF on `out` and AC 1 on the supply. It prints `psrr_1mhz_db`, minus the dB of v(out)/v(vdd) at 1 MHz, for the stretch row psrr (at least 30 dB). It also prints `psrr_dc_db` at 10 Hz, which no row judges.

We checked the bench once at tt on the schematic netlist with a second method. The deck `tests/cases/psrr_tran.spice` puts a 20 mV sine at 1 MHz on the supply and fits the amplitudes of out and vdd at 1 MHz over the last 10 of 20 whole cycles, with 1000 fixed steps a cycle. The bench read 60.88 dB and the transient 60.88 dB, and `tests/test_psrr.py` holds them within 1.5 dB. In scratch runs of the same transient, amplitudes of 5 mV and 100 mV gave 60.88 and 60.82 dB, and ngspice's `fourier` over the last cycle gave 60.87 dB. We made no hand calculation of the OTA's own figure. The stand-in cells of the tests have exact figures (40 dB flat, 43.01 and 36.99 dB at 1 MHz with a pole or a zero there), which the bench reads within 0.001 dB.

The corner figures come from the CI run.

| corner | psrr_1mhz_db | psrr_dc_db |
|---|---|---|
| tt | 60.6 | 80.7 |
| ss_hot | 49.4 | 91.5 |
| ss_hot_rlow | 46.5 | 74.3 |
| ss_cold | 60.6 | 81.4 |
| ff_cold | 64.4 | 83.8 |
| ff_hot | 50.3 | 75.9 |
| sf_cold | 62.5 | 83.9 |
| fs_hot | 49.4 | 93.9 |

The row is met at every corner, and the least margin is 16.5 dB at ss_hot_rlow. The hot corners lose 10 to 14 dB at 1 MHz, while their rejection at 10 Hz stays above 74 dB.

## CMRR

The cmrr bench, `xschem/tb_cmrr.sch`, takes the differential and the common-mode gain of the open-loop OTA at 1 kHz with the 2 pF load, and prints `cmrr_db` with `adm_db` and `acm_db` beside it. Each gain is read from the node voltages of its own AC run. An inductor Lhold of 1 GH from `out` to `inn` closes the loop at DC, so `out` sits near 0.3 V as in the follower. A capacitor Chold of 1 F ties `inn` to the drive node. At 1 kHz Lhold is 6.3 TOhm and Chold 0.16 mOhm, so only 2.5e-17 of `out` reaches `inn`, and Lhold loads `out` with 0.16 pS against the 13 nS of the load capacitor. In scratch runs on the schematic netlist at tt, both elements made 1000 times larger or 1000 times smaller left all three figures unchanged in their seven printed digits.

We split the differential drive into plus and minus 0.5 V on the two inputs. With 1 V on `inp` alone the differential run would also carry 0.5 V of common mode, and read A_dm + A_cm/2 in place of A_dm. That error is only 0.05 percent at 60 dB, but it would make a stand-in with A_cm above A_dm read wrong, and with the split each run holds one gain exactly.

The second method opens the loop. `tests/cases/cmrr_open.spice` biases `inn` with a plain DC source at the value that a separate follower's operating point gives, and takes both gains with ngspice's `tf` analysis, which works at DC. The open-loop output then sits within 0.4 uV of the follower's. Both runs below come from `tests/test_cmrr.py::test_bench_agrees_with_open_loop_transfer_functions` at tt on the schematic netlist, which holds them within 2 dB. The 0.002 dB between the two differential gains is the first pole's roll-off at 1 kHz.

| run | adm_db | acm_db | cmrr_db |
|---|---|---|---|
| cmrr bench, AC at 1 kHz | 56.872 | -15.293 | 72.166 |
| open loop, `tf` at DC | 56.874 | -15.292 | 72.166 |

The corner figures come from the CI run.

| corner | adm_db | acm_db | cmrr_db |
|---|---|---|---|
| tt | 56.80 | -15.53 | 54.65 |
| ss_hot | 53.44 | -21.60 | 44.88 |
| ss_hot_rlow | 51.64 | -30.54 | 42.22 |
| ss_cold | 58.70 | -17.78 | 55.69 |
| ff_cold | 57.89 | -14.46 | 59.72 |
| ff_hot | 50.14 | -18.08 | 49.86 |
| sf_cold | 58.07 | -18.70 | 59.15 |
| fs_hot | 52.71 | -15.30 | 44.76 |

The cmrr row of at least 60 dB holds at all eight corners, with the least margin at fs_hot. These runs have no mismatch, so they give the systematic CMRR only. A mismatch in the mirror M3, M4 turns common-mode current into a differential one and would lower these figures, and no bench here measures that yet.

## Noise

The noise bench, `xschem/tb_noise.sch`, holds the OTA as a follower at 0.3 V with 2 pF on `out`, fed from the source `Vin`. It runs `noise v(out) vin dec 20 1k 100meg` and takes the input-referred spectrum, which ngspice gives as a density in V/rtHz (it gives the square only under `set sqrnoise`). ngspice's `meas` does not read noise plots, so an AC run on the same grid carries the spectrum, and the bench measures it at 1 MHz for `vn_1mhz_nv` (the noise row) and at 10 kHz for `vn_10khz_nv` (for the record). ngspice floors the squared gain at 1e-20 when it refers noise to the input, so the bench fails instead of printing a figure when the gain from `Vin` to `out` is below 1e-3.

The tests in `tests/test_noise.py` run the bench on stand-in cells of a gain and one resistor. A 10 kOhm resistor gives 12.87 nV/rtHz, and 1 kOhm, 10 kOhm and 100 kOhm each give sqrt(4kTR) at 27 degC within 0.1 percent. Gains of 2, 0.5 and 1.1e-3 divide the figure by the gain, while gains of 0 and 0.9e-3, a missing netlist and a garbled cell all fail.

The hand checks are tests at tt on the schematic netlist, with gm and the model's noise densities of M1 to M4 from an operating point of the same follower. The bench gives 18.41 nV/rtHz there.

| check | figure | bench against it |
|---|---|---|
| thermal noise of pair and mirror with gamma = 2/3 | 13.07 nV/rtHz | 41 percent above, a listed miss (strict xfail) at the 30 percent tolerance |
| the model's own channel noise (sid) and flicker noise (sfl/f) of M1 to M4, divided by gm1 | 18.33 nV/rtHz | 0.4 percent above, held within 5 percent |

The first check misses because the model gives the pmos pair a channel noise of 1.36 times 4kT gm at this bias, twice the 2/3 of the long-channel formula, while the nmos mirror has 0.76. Flicker noise still makes about 15 percent of the power at 1 MHz, since the knees lie near 160 kHz for M1 and 230 kHz for M3. The tail, the second stage, Rz and the bias cell add 0.9 percent of the power, most of it from M14 of the bias cell, in the per-device summary of a noise run at 1 MHz on the same netlist.

The corner figures come from the CI run.

| corner | vn_1mhz_nv (nV/rtHz) | vn_10khz_nv (nV/rtHz) |
|---|---|---|
| tt | 18.43 | 73.8 |
| ss_hot | 21.85 | 88.5 |
| ss_hot_rlow | 20.64 | 89.0 |
| ss_cold | 17.34 | 66.0 |
| ff_cold | 15.58 | 62.3 |
| ff_hot | 19.58 | 83.3 |
| sf_cold | 16.36 | 63.9 |
| fs_hot | 20.85 | 86.5 |

The noise meets its limit of 30 nV/rtHz at every corner, and the worst is 21.85 nV/rtHz at ss_hot. The extracted netlist adds less than 0.2 percent at tt.
