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
