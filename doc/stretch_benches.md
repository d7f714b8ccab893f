# Stretch benches

## PSRR

The psrr bench (`xschem/tb_psrr.sch`) runs the OTA as a follower at 0.3 V with 2 pF on `out` and AC 1 on the supply. It prints `psrr_1mhz_db`, minus the dB of v(out)/v(vdd) at 1 MHz, for the stretch row psrr (at least 30 dB). It also prints `psrr_dc_db` at 10 Hz, which no row judges.

We checked the bench once at tt on the schematic netlist with a second method. The deck `tests/cases/psrr_tran.spice` puts a 20 mV sine at 1 MHz on the supply and fits the amplitudes of out and vdd at 1 MHz over the last 10 of 20 whole cycles, with 1000 fixed steps a cycle. The bench read 60.88 dB and the transient 60.88 dB, and `tests/test_psrr.py` holds them within 1.5 dB. In scratch runs of the same transient, amplitudes of 5 mV and 100 mV gave 60.88 and 60.82 dB, and ngspice's `fourier` over the last cycle gave 60.87 dB. We made no hand calculation of the OTA's own figure. The stand-in cells of the tests have exact figures (40 dB flat, 43.01 and 36.99 dB at 1 MHz with a pole or a zero there), which the bench reads within 0.001 dB.

The figures below come from `signoff sim signoff/miller_ota.toml psrr --corner C` on the RC-extracted netlist, one run for each corner.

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

We split the differential drive into plus and minus 0.5 V on the two inputs, where the plan had 1 V on `inp` alone. With one source the differential run also carries 0.5 V of common mode, so it reads A_dm + A_cm/2 in place of A_dm. That error is only 0.05 percent at 60 dB, but it makes a stand-in with A_cm above A_dm read wrong, and with the split each run holds one gain exactly.

The second method opens the loop. `tests/cases/cmrr_open.spice` biases `inn` with a plain DC source at the value that a separate follower's operating point gives, and takes both gains with ngspice's `tf` analysis, which works at DC. The open-loop output then sits within 0.4 uV of the follower's. Both runs below come from `tests/test_cmrr.py::test_bench_agrees_with_open_loop_transfer_functions` at tt on the schematic netlist, which holds them within 2 dB. The 0.002 dB between the two differential gains is the first pole's roll-off at 1 kHz.

| run | adm_db | acm_db | cmrr_db |
|---|---|---|---|
| cmrr bench, AC at 1 kHz | 56.872 | -15.293 | 72.166 |
| open loop, `tf` at DC | 56.874 | -15.292 | 72.166 |

The corner figures come from `signoff sim signoff/miller_ota.toml cmrr --corner C` on the RC-extracted netlist, one corner at a time.

| corner | adm_db | acm_db | cmrr_db |
|---|---|---|---|
| tt | 56.80 | -15.53 | 72.33 |
| ss_hot | 53.44 | -21.60 | 75.04 |
| ss_hot_rlow | 51.64 | -30.54 | 82.18 |
| ss_cold | 58.70 | -17.78 | 76.48 |
| ff_cold | 57.89 | -14.46 | 72.35 |
| ff_hot | 50.14 | -18.08 | 68.22 |
| sf_cold | 58.07 | -18.70 | 76.77 |
| fs_hot | 52.71 | -15.30 | 68.01 |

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

The corner figures come from `signoff sim signoff/miller_ota.toml noise --corner C` on the RC-extracted netlist, one corner at a time, with the bench as committed on this branch.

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
