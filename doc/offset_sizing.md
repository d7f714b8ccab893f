# Sizing attempts for the offset rows

The first sizes met every row but offset_systematic, so we resized the mirror and the second stage once. Each attempt was judged by a whole `signoff run` on the extracted netlist.

| attempt | M3, M4 (W/L, um) | M6 (W/L, um) | Rz, Cc (um) | offset_systematic | offset_sigma | dc_gain | gbw | phase_margin |
|---|---|---|---|---|---|---|---|---|
| 1 | 10.5/3 | 30/1 | 0.5 by 12, 22 by 22 | 0.69 to 1.29 mV, missed | 0.71 to 0.79 mV | 50.9 dB | 46.4 MHz | 59.3 deg |
| 2 | 7/2 | 36/1.2 | 0.5 by 11, 24 by 24 | -0.05 to 0.21 mV | 1.29 to 1.46 mV | 50.8 dB | 47.3 MHz | 61.9 deg |

The figures of attempt 1 come from `make` on a clean clone of the commit that merged the offset and start-up benches, with the sizes file of the commit that added the Makefile and CI. Those of attempt 2 come from the timed CI run of the README. The offset columns give the least and greatest value over the corners and temperatures, and the last three columns give the worst corner.

## Why attempt 1 missed

The offset condition of *Electronics II, Unit 5: Multistage Amplifiers* (Two-stage operational amplifier, input offset voltage) fixes (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5, which sets equal current densities in M4 and M6. It holds in the square law, where equal densities give equal VGS. With M4 at 3 um and M6 at 1 um, the two lengths give different thresholds at the same density, so M6 needs another gate voltage than the one at which M4 sinks half the tail current. The first stage makes up the difference at `n1` with an input offset of that difference over its gain.

## What attempt 2 changed

Equal lengths null the offset. In scratch runs of a plain netlist with M3, M4 and M6 all at 2 um, the offset fell to -0.36 to -0.29 mV. We take the residue to come from the drain voltages of M5 and M7, which differ by about 0.4 V. But the larger M6 gate loads `n1` so much that the phase margin fell to 38 deg. We kept the condition exact and set M3 and M4 to 2 um, the budget's length, and M6 to 1.2 um, which leaves a small positive offset from the length difference that cancels the residue. Rz and Cc were then set again for the phase margin.

The offset sigma rose from 0.76 to 1.40 mV at 27 degC, because the mirror area fell from 31.5 to 14 um2 and gm3/gm1 rose to 0.72 (222 and 159 uS in an operating point of the schematic netlist at tt). That is above the 0.5 of the budget, but the sigma stays under the 1.8 mV that the design review asks us to size for. With the device sigmas of the design review, the threshold terms give 0.53 mV from the pair and 1.06 mV from the mirror, 1.18 mV together. The same sizes gave 1.10 mV on the schematic netlist with 40 seeds, and 1.40 mV on the extracted one, whose devices are split finger by finger. `doc/offset_extraction.md` finds that the 27 percent between the two is the draw of the fixed seeds and not the extraction.
