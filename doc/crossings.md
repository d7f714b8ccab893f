# Crossing study

The corners of the OTA count as closed once its shortest benches hold at every crossing that the specification's ranges allow. `make crossings` runs the op, loop and tran benches at 120 crossings on the netlist that signoff extracts with wire resistance: every process at -40, 27 and 125 degC, with the resistors and the capacitors each at bcs and at wcs, at 1.2 V and at 1.08 V. The table below gives every crossing's figures from the run at commit 6eb6e96, after the bias cell's mend. For each row it gives the worst value at that crossing, so slew and settling give the worse of the two edges. `naspole crossings` wrote it into `build/crossings/table.md`, and it is copied here unchanged.

## Every crossing

| crossing | process | temp | res | cap | vdd | dc_gain (dB) | gbw (MHz) | phase_margin (deg) | supply_current (uA) | step_gain (dB) | slew (V/us) | settling (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40_rbcs_cbcs_1v20 | tt | -40 | bcs | bcs | 1.2 | 57.23 | 104.7 | 62.58 | 184.5 | 52.96 | 33.73 | 22.53 |
| tt_m40_rbcs_cbcs_1v08 | tt | -40 | bcs | bcs | 1.08 | 57.23 | 98.43 | 64.3 | 176.5 | 41.09 | 29.85 | 26.73 |
| tt_m40_rbcs_cwcs_1v20 | tt | -40 | bcs | wcs | 1.2 | 57.23 | 102.6 | 69.41 | 184.5 | 52.96 | 29.61 | 28.95 |
| tt_m40_rbcs_cwcs_1v08 | tt | -40 | bcs | wcs | 1.08 | 57.23 | 95.43 | 71.84 | 176.5 | 41.09 | 25.16 | 35.07 |
| tt_m40_rwcs_cbcs_1v20 | tt | -40 | wcs | bcs | 1.2 | 57.6 | 80.91 | 66.72 | 133.2 | 57.75 | 24.15 | 27.78 |
| tt_m40_rwcs_cbcs_1v08 | tt | -40 | wcs | bcs | 1.08 | 57.6 | 76.03 | 68.15 | 127.6 | 42.54 | 22.18 | 31.88 |
| tt_m40_rwcs_cwcs_1v20 | tt | -40 | wcs | wcs | 1.2 | 57.6 | 77.98 | 74.51 | 133.2 | 57.75 | 21.04 | 35.94 |
| tt_m40_rwcs_cwcs_1v08 | tt | -40 | wcs | wcs | 1.08 | 57.6 | 72.4 | 76.5 | 127.6 | 42.54 | 18.91 (missed) | 42.01 |
| tt_27_rbcs_cbcs_1v20 | tt | 27 | bcs | bcs | 1.2 | 55.53 | 108.8 | 60.22 | 253.7 | 47.87 | 44.97 | 21.3 |
| tt_27_rbcs_cbcs_1v08 | tt | 27 | bcs | bcs | 1.08 | 55.58 | 95.27 | 63.92 | 229.7 | 40.2 | 36.65 | 24.34 |
| tt_27_rbcs_cwcs_1v20 | tt | 27 | bcs | wcs | 1.2 | 55.53 | 107.5 | 66.41 | 253.7 | 47.87 | 40.01 | 27.57 |
| tt_27_rbcs_cwcs_1v08 | tt | 27 | bcs | wcs | 1.08 | 55.58 | 92.09 | 71.61 | 229.7 | 40.2 | 30.97 | 32.23 |
| tt_27_rwcs_cbcs_1v20 | tt | 27 | wcs | bcs | 1.2 | 55.85 | 84.11 | 64.6 | 182.1 | 53.81 | 32.33 | 26.38 |
| tt_27_rwcs_cbcs_1v08 | tt | 27 | wcs | bcs | 1.08 | 55.82 | 78.98 | 66.22 | 174.3 | 41.46 | 29.06 | 29.34 |
| tt_27_rwcs_cwcs_1v20 | tt | 27 | wcs | wcs | 1.2 | 55.85 | 81.87 | 71.82 | 182.1 | 53.81 | 28.57 | 33.63 |
| tt_27_rwcs_cwcs_1v08 | tt | 27 | wcs | wcs | 1.08 | 55.82 | 76 | 74.09 | 174.3 | 41.46 | 24.88 | 38.86 |
| tt_125_rbcs_cbcs_1v20 | tt | 125 | bcs | bcs | 1.2 | 52.66 | 80.36 | 63.95 | 291.3 | 47.18 | 45.79 | 19.6 |
| tt_125_rbcs_cbcs_1v08 | tt | 125 | bcs | bcs | 1.08 | 53.07 | 64.34 | 66.18 | 240.7 | 41.12 | 35.24 | 25.49 |
| tt_125_rbcs_cwcs_1v20 | tt | 125 | bcs | wcs | 1.2 | 52.66 | 75.93 | 72.6 | 291.3 | 47.18 | 40.73 | 25.47 |
| tt_125_rbcs_cwcs_1v08 | tt | 125 | bcs | wcs | 1.08 | 53.07 | 58.7 | 75.46 | 240.7 | 41.12 | 30.36 | 28.21 |
| tt_125_rwcs_cbcs_1v20 | tt | 125 | wcs | bcs | 1.2 | 53.09 | 78.2 | 63.1 | 249.6 | 49.71 | 40.59 | 24.52 |
| tt_125_rwcs_cbcs_1v08 | tt | 125 | wcs | bcs | 1.08 | 53.28 | 63.19 | 66.87 | 211.4 | 41.91 | 32.17 | 23.88 |
| tt_125_rwcs_cwcs_1v20 | tt | 125 | wcs | wcs | 1.2 | 53.09 | 75.69 | 70.63 | 249.6 | 49.71 | 36.34 | 31.39 |
| tt_125_rwcs_cwcs_1v08 | tt | 125 | wcs | wcs | 1.08 | 53.28 | 58.91 | 75.85 | 211.4 | 41.91 | 27.92 | 34.07 |
| ss_m40_rbcs_cbcs_1v20 | ss | -40 | bcs | bcs | 1.2 | 57.36 | 104.2 | 62.91 | 184.7 | 47.19 | 33.31 | 23 |
| ss_m40_rbcs_cbcs_1v08 | ss | -40 | bcs | bcs | 1.08 | 57.36 | 97.18 | 64.81 | 175.7 | 37.95 (missed) | 26.93 | 31.62 |
| ss_m40_rbcs_cwcs_1v20 | ss | -40 | bcs | wcs | 1.2 | 57.36 | 102 | 69.84 | 184.7 | 47.19 | 29.05 | 29.99 |
| ss_m40_rbcs_cwcs_1v08 | ss | -40 | bcs | wcs | 1.08 | 57.36 | 93.93 | 72.5 | 175.7 | 37.95 (missed) | 21.76 | 41.22 |
| ss_m40_rwcs_cbcs_1v20 | ss | -40 | wcs | bcs | 1.2 | 57.73 | 80.42 | 66.97 | 132.9 | 51.36 | 23.95 | 28.2 |
| ss_m40_rwcs_cbcs_1v08 | ss | -40 | wcs | bcs | 1.08 | 57.72 | 75.1 | 68.5 | 126.8 | 38.86 (missed) | 20.7 | 37.23 |
| ss_m40_rwcs_cwcs_1v20 | ss | -40 | wcs | wcs | 1.2 | 57.73 | 77.36 | 74.85 | 132.9 | 51.36 | 20.8 | 36.77 |
| ss_m40_rwcs_cwcs_1v08 | ss | -40 | wcs | wcs | 1.08 | 57.72 | 71.3 | 76.95 | 126.8 | 38.86 (missed) | 17.13 (missed) | 48.69 |
| ss_27_rbcs_cbcs_1v20 | ss | 27 | bcs | bcs | 1.2 | 55.66 | 105.5 | 61.46 | 249.8 | 44.55 | 43.08 | 21.67 |
| ss_27_rbcs_cbcs_1v08 | ss | 27 | bcs | bcs | 1.08 | 55.76 | 86.07 | 66.27 | 214.4 | 37.65 (missed) | 31.39 | 26.81 |
| ss_27_rbcs_cwcs_1v20 | ss | 27 | bcs | wcs | 1.2 | 55.66 | 103.6 | 68.08 | 249.8 | 44.55 | 37.84 | 28.66 |
| ss_27_rbcs_cwcs_1v08 | ss | 27 | bcs | wcs | 1.08 | 55.76 | 81.58 | 74.85 | 214.4 | 37.65 (missed) | 25.61 | 35.81 |
| ss_27_rwcs_cbcs_1v20 | ss | 27 | wcs | bcs | 1.2 | 55.96 | 83.25 | 65.1 | 181.9 | 47.51 | 31.9 | 26.28 |
| ss_27_rwcs_cbcs_1v08 | ss | 27 | wcs | bcs | 1.08 | 55.94 | 76.49 | 67.14 | 171.4 | 38.38 (missed) | 26.65 | 32.71 |
| ss_27_rwcs_cwcs_1v20 | ss | 27 | wcs | wcs | 1.2 | 55.96 | 80.83 | 72.46 | 181.9 | 47.51 | 28.02 | 34.68 |
| ss_27_rwcs_cwcs_1v08 | ss | 27 | wcs | wcs | 1.08 | 55.94 | 73.11 | 75.31 | 171.4 | 38.38 (missed) | 22.08 | 43.17 |
| ss_125_rbcs_cbcs_1v20 | ss | 125 | bcs | bcs | 1.2 | 53.05 | 72.25 | 65.49 | 268.6 | 44.8 | 41.65 | 21.02 |
| ss_125_rbcs_cbcs_1v08 | ss | 125 | bcs | bcs | 1.08 | 53.41 | 57.16 | 66.68 | 218.1 | 39.05 (missed) | 30.89 | 44.01 |
| ss_125_rbcs_cwcs_1v20 | ss | 125 | bcs | wcs | 1.2 | 53.05 | 67.01 | 74.59 | 268.6 | 44.8 | 36.58 | 26.12 |
| ss_125_rbcs_cwcs_1v08 | ss | 125 | bcs | wcs | 1.08 | 53.41 | 51.36 | 75.86 | 218.1 | 39.05 (missed) | 26.15 | 57.9 (missed) |
| ss_125_rwcs_cbcs_1v20 | ss | 125 | wcs | bcs | 1.2 | 53.38 | 71.01 | 65.31 | 233.5 | 46.3 | 37.63 | 23.3 |
| ss_125_rwcs_cbcs_1v08 | ss | 125 | wcs | bcs | 1.08 | 53.56 | 56.11 | 68.14 | 193.4 | 39.61 (missed) | 28.53 | 24.63 |
| ss_125_rwcs_cwcs_1v20 | ss | 125 | wcs | wcs | 1.2 | 53.38 | 67.51 | 73.69 | 233.5 | 46.3 | 33.3 | 31.75 |
| ss_125_rwcs_cwcs_1v08 | ss | 125 | wcs | wcs | 1.08 | 53.56 | 51.29 | 77.36 | 193.4 | 39.61 (missed) | 24.29 | 36.03 |
| ff_m40_rbcs_cbcs_1v20 | ff | -40 | bcs | bcs | 1.2 | 57.14 | 105.8 | 62.03 | 184.4 | 57.4 | 33.95 | 22.85 |
| ff_m40_rbcs_cbcs_1v08 | ff | -40 | bcs | bcs | 1.08 | 57.13 | 100.1 | 63.65 | 177.1 | 44.6 | 31.49 | 24.31 |
| ff_m40_rbcs_cwcs_1v20 | ff | -40 | bcs | wcs | 1.2 | 57.14 | 103.9 | 68.69 | 184.4 | 57.4 | 29.88 | 28.46 |
| ff_m40_rbcs_cwcs_1v08 | ff | -40 | bcs | wcs | 1.08 | 57.13 | 97.4 | 70.96 | 177.1 | 44.6 | 27.21 | 31.79 |
| ff_m40_rwcs_cbcs_1v20 | ff | -40 | wcs | bcs | 1.2 | 57.54 | 81.9 | 66.29 | 133.5 | 57.91 | 24.3 | 28.02 |
| ff_m40_rwcs_cbcs_1v08 | ff | -40 | wcs | bcs | 1.08 | 57.53 | 77.35 | 67.67 | 128.4 | 47.39 | 22.93 | 29.49 |
| ff_m40_rwcs_cwcs_1v20 | ff | -40 | wcs | wcs | 1.2 | 57.54 | 79.18 | 73.94 | 133.5 | 57.91 | 21.2 | 35.69 |
| ff_m40_rwcs_cwcs_1v08 | ff | -40 | wcs | wcs | 1.08 | 57.53 | 73.97 | 75.86 | 128.4 | 47.39 | 19.82 (missed) | 38.64 |
| ff_27_rbcs_cbcs_1v20 | ff | 27 | bcs | bcs | 1.2 | 55.43 | 110.7 | 59.29 | 254.3 | 53.57 | 45.71 | 21.59 |
| ff_27_rbcs_cbcs_1v08 | ff | 27 | bcs | bcs | 1.08 | 55.43 | 102.7 | 61.65 | 240.3 | 42.86 | 40.72 | 22.75 |
| ff_27_rbcs_cwcs_1v20 | ff | 27 | bcs | wcs | 1.2 | 55.43 | 109.7 | 65.2 | 254.3 | 53.57 | 40.95 | 26.78 |
| ff_27_rbcs_cwcs_1v08 | ff | 27 | bcs | wcs | 1.08 | 55.43 | 100.6 | 68.48 | 240.3 | 42.86 | 35.41 | 30.06 |
| ff_27_rwcs_cbcs_1v20 | ff | 27 | wcs | bcs | 1.2 | 55.78 | 85.22 | 63.99 | 182.2 | 56.24 | 32.53 | 26.67 |
| ff_27_rwcs_cbcs_1v08 | ff | 27 | wcs | bcs | 1.08 | 55.75 | 80.69 | 65.47 | 175.3 | 45.21 | 30.36 | 27.39 |
| ff_27_rwcs_cwcs_1v20 | ff | 27 | wcs | wcs | 1.2 | 55.78 | 83.23 | 71.02 | 182.2 | 56.24 | 28.82 | 33.14 |
| ff_27_rwcs_cwcs_1v08 | ff | 27 | wcs | wcs | 1.08 | 55.75 | 78.03 | 73.09 | 175.3 | 45.21 | 26.5 | 36.14 |
| ff_125_rbcs_cbcs_1v20 | ff | 125 | bcs | bcs | 1.2 | 52.13 | 89.31 | 61.79 | 314.9 | 50.26 | 49.15 | 20.81 |
| ff_125_rbcs_cbcs_1v08 | ff | 125 | bcs | bcs | 1.08 | 52.56 | 72.57 | 65.07 | 264.7 | 43.15 | 39 | 20.11 |
| ff_125_rbcs_cwcs_1v20 | ff | 125 | bcs | wcs | 1.2 | 52.13 | 86.06 | 69.61 | 314.9 | 50.26 | 44.15 | 25.53 |
| ff_125_rbcs_cwcs_1v08 | ff | 125 | bcs | wcs | 1.08 | 52.56 | 67.47 | 74.16 | 264.7 | 43.15 | 34.12 | 27.3 |
| ff_125_rwcs_cbcs_1v20 | ff | 125 | wcs | bcs | 1.2 | 52.66 | 85.25 | 60.6 | 264.6 | 53.24 | 42.38 | 25.33 |
| ff_125_rwcs_cbcs_1v08 | ff | 125 | wcs | bcs | 1.08 | 52.84 | 71 | 64.92 | 229.7 | 44.35 | 34.96 | 23.34 |
| ff_125_rwcs_cwcs_1v20 | ff | 125 | wcs | wcs | 1.2 | 52.66 | 83.77 | 67.15 | 264.6 | 53.24 | 38.2 | 31.14 |
| ff_125_rwcs_cwcs_1v08 | ff | 125 | wcs | wcs | 1.08 | 52.84 | 67.63 | 73.24 | 229.7 | 44.35 | 30.8 | 33.12 |
| sf_m40_rbcs_cbcs_1v20 | sf | -40 | bcs | bcs | 1.2 | 56.89 | 106.1 | 62.34 | 187.7 | 56.47 | 34.54 | 22.59 |
| sf_m40_rbcs_cbcs_1v08 | sf | -40 | bcs | bcs | 1.08 | 56.9 | 99.84 | 64.07 | 179.6 | 42.81 | 31.32 | 25.09 |
| sf_m40_rbcs_cwcs_1v20 | sf | -40 | bcs | wcs | 1.2 | 56.89 | 104.1 | 69.04 | 187.7 | 56.47 | 30.41 | 28.39 |
| sf_m40_rbcs_cwcs_1v08 | sf | -40 | bcs | wcs | 1.08 | 56.9 | 97.01 | 71.46 | 179.6 | 42.81 | 26.8 | 32.95 |
| sf_m40_rwcs_cbcs_1v20 | sf | -40 | wcs | bcs | 1.2 | 57.32 | 81.94 | 66.54 | 135.4 | 57.13 | 24.66 | 27.83 |
| sf_m40_rwcs_cbcs_1v08 | sf | -40 | wcs | bcs | 1.08 | 57.32 | 77.09 | 67.98 | 129.7 | 44.76 | 22.98 | 30.15 |
| sf_m40_rwcs_cwcs_1v20 | sf | -40 | wcs | wcs | 1.2 | 57.32 | 79.13 | 74.22 | 135.4 | 57.13 | 21.52 | 35.44 |
| sf_m40_rwcs_cwcs_1v08 | sf | -40 | wcs | wcs | 1.08 | 57.32 | 73.58 | 76.22 | 129.7 | 44.76 | 19.76 (missed) | 39.74 |
| sf_27_rbcs_cbcs_1v20 | sf | 27 | bcs | bcs | 1.2 | 55.13 | 110.3 | 59.93 | 258 | 50.21 | 46.23 | 21.31 |
| sf_27_rbcs_cbcs_1v08 | sf | 27 | bcs | bcs | 1.08 | 55.19 | 98.45 | 63.23 | 236.7 | 41.61 | 39.09 | 23.28 |
| sf_27_rbcs_cwcs_1v20 | sf | 27 | bcs | wcs | 1.2 | 55.13 | 109.2 | 65.97 | 258 | 50.21 | 41.35 | 26.91 |
| sf_27_rbcs_cwcs_1v08 | sf | 27 | bcs | wcs | 1.08 | 55.19 | 95.67 | 70.59 | 236.7 | 41.61 | 33.56 | 30.76 |
| sf_27_rwcs_cbcs_1v20 | sf | 27 | wcs | bcs | 1.2 | 55.55 | 85.3 | 64.34 | 184.9 | 55.38 | 33.06 | 26.4 |
| sf_27_rwcs_cbcs_1v08 | sf | 27 | wcs | bcs | 1.08 | 55.53 | 80.22 | 65.96 | 177.1 | 43.24 | 30.26 | 27.97 |
| sf_27_rwcs_cwcs_1v20 | sf | 27 | wcs | wcs | 1.2 | 55.55 | 83.2 | 71.42 | 184.9 | 55.38 | 29.3 | 33.04 |
| sf_27_rwcs_cwcs_1v08 | sf | 27 | wcs | wcs | 1.08 | 55.53 | 77.39 | 73.68 | 177.1 | 43.24 | 26.21 | 37.06 |
| sf_125_rbcs_cbcs_1v20 | sf | 125 | bcs | bcs | 1.2 | 51.81 | 82.26 | 63.86 | 299.6 | 49.14 | 48.04 | 19.48 |
| sf_125_rbcs_cbcs_1v08 | sf | 125 | bcs | bcs | 1.08 | 52.43 | 66.38 | 66.15 | 248.8 | 42.54 | 37.48 | 23.51 |
| sf_125_rbcs_cwcs_1v20 | sf | 125 | bcs | wcs | 1.2 | 51.81 | 78.01 | 72.35 | 299.6 | 49.14 | 42.97 | 25.38 |
| sf_125_rbcs_cwcs_1v08 | sf | 125 | bcs | wcs | 1.08 | 52.43 | 60.81 | 75.39 | 248.8 | 42.54 | 32.55 | 27.27 |
| sf_125_rwcs_cbcs_1v20 | sf | 125 | wcs | bcs | 1.2 | 52.44 | 80.17 | 62.75 | 256.2 | 51.81 | 42.5 | 24 |
| sf_125_rwcs_cbcs_1v08 | sf | 125 | wcs | bcs | 1.08 | 52.77 | 65.39 | 66.58 | 218.4 | 43.51 | 34.19 | 23.73 |
| sf_125_rwcs_cwcs_1v20 | sf | 125 | wcs | wcs | 1.2 | 52.44 | 77.89 | 70.04 | 256.2 | 51.81 | 38.24 | 30.84 |
| sf_125_rwcs_cwcs_1v08 | sf | 125 | wcs | wcs | 1.08 | 52.77 | 61.29 | 75.41 | 218.4 | 43.51 | 29.92 | 32.94 |
| fs_m40_rbcs_cbcs_1v20 | fs | -40 | bcs | bcs | 1.2 | 57.49 | 103.5 | 62.77 | 181.5 | 49.77 | 32.93 | 22.84 |
| fs_m40_rbcs_cbcs_1v08 | fs | -40 | bcs | bcs | 1.08 | 57.48 | 97.2 | 64.51 | 173.5 | 39.48 (missed) | 28.2 | 28.9 |
| fs_m40_rbcs_cwcs_1v20 | fs | -40 | bcs | wcs | 1.2 | 57.49 | 101.3 | 69.71 | 181.5 | 49.77 | 28.81 | 29.62 |
| fs_m40_rbcs_cwcs_1v08 | fs | -40 | bcs | wcs | 1.08 | 57.48 | 94.07 | 72.16 | 173.5 | 39.48 (missed) | 23.35 | 37.8 |
| fs_m40_rwcs_cbcs_1v20 | fs | -40 | wcs | bcs | 1.2 | 57.84 | 80.07 | 66.86 | 131.1 | 56.26 | 23.66 | 28.21 |
| fs_m40_rwcs_cbcs_1v08 | fs | -40 | wcs | bcs | 1.08 | 57.83 | 75.14 | 68.3 | 125.5 | 40.61 | 21.28 | 34.26 |
| fs_m40_rwcs_cwcs_1v20 | fs | -40 | wcs | wcs | 1.2 | 57.84 | 77.05 | 74.74 | 131.1 | 56.26 | 20.57 | 36.56 |
| fs_m40_rwcs_cwcs_1v08 | fs | -40 | wcs | wcs | 1.08 | 57.83 | 71.42 | 76.73 | 125.5 | 40.61 | 17.92 (missed) | 44.98 |
| fs_27_rbcs_cbcs_1v20 | fs | 27 | bcs | bcs | 1.2 | 55.8 | 107.1 | 60.57 | 249.2 | 46.04 | 43.62 | 21.34 |
| fs_27_rbcs_cbcs_1v08 | fs | 27 | bcs | bcs | 1.08 | 55.85 | 91.8 | 64.69 | 222.1 | 38.87 (missed) | 34.08 | 25.64 |
| fs_27_rbcs_cwcs_1v20 | fs | 27 | bcs | wcs | 1.2 | 55.8 | 105.7 | 66.93 | 249.2 | 46.04 | 38.57 | 28.3 |
| fs_27_rbcs_cwcs_1v08 | fs | 27 | bcs | wcs | 1.08 | 55.85 | 88.17 | 72.73 | 222.1 | 38.87 (missed) | 28.31 | 34.01 |
| fs_27_rwcs_cbcs_1v20 | fs | 27 | wcs | bcs | 1.2 | 56.07 | 82.99 | 64.86 | 179.3 | 50.33 | 31.6 | 26.33 |
| fs_27_rwcs_cbcs_1v08 | fs | 27 | wcs | bcs | 1.08 | 56.04 | 77.7 | 66.53 | 171.3 | 39.87 (missed) | 27.71 | 31.05 |
| fs_27_rwcs_cwcs_1v20 | fs | 27 | wcs | wcs | 1.2 | 56.07 | 80.64 | 72.21 | 179.3 | 50.33 | 27.83 | 34.34 |
| fs_27_rwcs_cwcs_1v08 | fs | 27 | wcs | wcs | 1.08 | 56.04 | 74.58 | 74.53 | 171.3 | 39.87 (missed) | 23.39 | 41.03 |
| fs_125_rbcs_cbcs_1v20 | fs | 125 | bcs | bcs | 1.2 | 53.09 | 77.89 | 64.3 | 282.4 | 45.54 | 43.31 | 19.78 |
| fs_125_rbcs_cbcs_1v08 | fs | 125 | bcs | bcs | 1.08 | 53.37 | 61.94 | 66.33 | 232 | 39.79 (missed) | 32.83 | 30.23 |
| fs_125_rbcs_cwcs_1v20 | fs | 125 | bcs | wcs | 1.2 | 53.09 | 73.24 | 73.12 | 282.4 | 45.54 | 38.3 | 26.13 |
| fs_125_rbcs_cwcs_1v08 | fs | 125 | bcs | wcs | 1.08 | 53.37 | 56.23 | 75.62 | 232 | 39.79 (missed) | 28.07 | 29.39 |
| fs_125_rwcs_cbcs_1v20 | fs | 125 | wcs | bcs | 1.2 | 53.39 | 75.78 | 63.69 | 242.5 | 47.49 | 38.47 | 25.01 |
| fs_125_rwcs_cbcs_1v08 | fs | 125 | wcs | bcs | 1.08 | 53.5 | 60.66 | 67.29 | 203.9 | 40.44 | 29.96 | 24.36 |
| fs_125_rwcs_cwcs_1v20 | fs | 125 | wcs | wcs | 1.2 | 53.39 | 72.99 | 71.51 | 242.5 | 47.49 | 34.24 | 32.02 |
| fs_125_rwcs_cwcs_1v08 | fs | 125 | wcs | wcs | 1.08 | 53.5 | 56.18 | 76.41 | 203.9 | 40.44 | 25.79 | 35.43 |

## Worst crossing of each row

| row | limit | worst | crossing | margin | crossings missed |
|---|---|---|---|---|---|
| dc_gain | at least 50 dB | 51.81 dB | sf_125_rbcs_cbcs_1v20 | 1.81 dB | none |
| gbw | at least 40 MHz | 51.29 MHz | ss_125_rwcs_cwcs_1v08 | 11.29 MHz | none |
| phase_margin | at least 55 deg | 59.29 deg | ff_27_rbcs_cbcs_1v20 | 4.29 deg | none |
| supply_current | at most 400 uA | 314.9 uA | ff_125_rbcs_cbcs_1v20 | 85.1 uA | none |
| step_gain (ours) | at least 40 dB | 37.65 dB | ss_27_rbcs_cbcs_1v08 | -2.35 dB | 20, all at 1.08 V |
| slew (stretch) | at least 20 V/us | 17.13 V/us | ss_m40_rwcs_cwcs_1v08 | -2.87 V/us | 5, all at 1.08 V |
| settling (stretch) | at most 50 ns | 57.90 ns | ss_125_rbcs_cwcs_1v08 | -7.90 ns | 1, at 1.08 V |

The dc gain, the GBW, the phase margin and the supply current hold at every crossing. At 1.2 V every row holds at all 60 crossings. Each miss lies at 1.08 V and comes from the tran bench's step, whose top of 0.6 V lies above the input range that keeps 40 dB of loop gain there.

## The mend: the bias cell at 1.08 V

The first run of the study, at commit 9448c7d, found the GBW under 40 MHz at two crossings, ss at 125 degC and 1.08 V with the capacitor at wcs (37.39 MHz with wcs resistors and 37.50 MHz with bcs resistors). At 1.2 V the same crossings read about 48.6 to 49.6 MHz. The supply current fell with the supply, from 187.8 to 150.6 uA at ss, 125 degC and wcs passives, although a beta multiplier should hold its current. In an operating point of the schematic netlist there, the diode M14 took a VSG of 0.82 V and RB 0.15 V, so M12 had 0.11 V of drain voltage left at 1.08 V and carried less than its share.

We widened the unit of the PMOS sources M5, M7, M14 and M15 from 2 to 4 um at the same length, which lowers the VSG of M14 by about 0.1 V. `naspole size` wrote the record again from the same choices, with the same unit counts. Its grid gained the two crossings as points at 1.08 V, so that the sizing's GBW target holds there. `doc/sizing.md` gives the mend's cost at the other corners. The GBW is now least at ss_125_rwcs_cwcs_1v08, at 51.29 MHz.

The mend lowers the step gain at 1.08 V, because the higher current raises the VSG of M1 and the drain voltage that M5 needs. Before it, the first run missed step_gain at 10 crossings at 1.08 V, all at ss at -40 and 27 degC and at fs at 27 degC with bcs resistors, least 38.69 dB. Now 20 crossings miss, least 37.65 dB. The ten new misses are at ss at 125 degC, at fs at -40 and 125 degC with bcs resistors and at fs at 27 degC with wcs resistors, each within 1 dB of 40 dB.

## What became corners and what stays pending

Three crossings became corners of our own in `signoff/miller_ota.toml`, so CI holds them from now on.

| corner | crossing | why |
|---|---|---|
| ss_hot_1v08 | ss_125_rwcs_cwcs_1v08 | it missed the GBW before the mend, and is now the worst crossing for the GBW |
| ss_hot_rbcs_1v08 | ss_125_rbcs_cwcs_1v08 | it missed the GBW before the mend |
| ss_room_rlow | ss_27_rbcs_cbcs_1v20 | the least step gain at 1.2 V, 44.55 dB against 44.80 dB at ss_hot_rlow |

The worst crossing of each other binding row at 1.2 V already had a corner: sf_hot_rlow for the dc gain, ff_room_rlow for the phase margin and ff_hot for the supply current. The model's grid has both corners at 1.08 V as points, and a point's name gives split passives as resistors/capacitors, as in ss 125 bcs/wcs 1.08V. So `naspole report` compares its predictions there as at every other corner.

At both corners of 1.08 V the step gain misses, 39.61 dB at ss_hot_1v08 and 39.05 dB at ss_hot_rbcs_1v08. The row step_gain holds at the twelve corners of 1.2 V, and the row step_gain_low_supply holds the same figure at the two corners of 1.08 V. That row stands in `signoff/pending` as out of reach, with the three attempts that its `out_of_reach` names, so CI measures and prints it and `signoff run` ends `SIGNOFF OPEN`. The 18 other crossings where step_gain misses are no corner, and `signoff/pending` lists them as naspole:crossings:step_gain. The stretch rows' misses at 1.08 V stand there as naspole:crossings:slew and naspole:crossings:settling. Slew misses only on the rising edge at -40 degC with wcs passives, where the slewing tail leaves M5 little drain voltage, and the sizing holds slew at 1.2 V only.

## Why the step gain at 1.08 V is out of reach

The follower keeps 40 dB of loop gain while M5 stays in saturation, so the window's top lies near the supply less the VSG of M1 and the saturation voltage of M5. At ss and -40 or 27 degC the VSG of M1 is about 0.42 V at 1.08 V, and the window ends at 0.56 to 0.60 V, 0 to 40 mV under the step's top. `doc/step_window_study.py` runs the DC sweep of the tran bench and the loop bench on copies of the schematic netlist with other sizes. These are its figures.

| variant | gain at 0.6 V, ss 125 wcs/wcs 1.08 | gain at 0.6 V, ss 125 bcs/wcs 1.08 | gain at 0.6 V, ss 27 bcs/bcs 1.08 | gain at 0.6 V, ss -40 bcs/bcs 1.08 | GBW at ss 125 wcs 1.08 | phase margin at ff 27 bcs 1.2 |
|---|---|---|---|---|---|---|
| committed, 4 um units | 39.67 dB, top 0.595 V | 39.10 dB, top 0.584 V | 37.67 dB, top 0.564 V | 37.95 dB, top 0.573 V | 50.58 MHz | 62.75 deg |
| 2 um units, the sizes before the mend | 40.66 dB, top 0.612 V | 40.34 dB, top 0.606 V | 38.77 dB, top 0.580 V | 38.69 dB, top 0.582 V | 37.23 MHz | 63.62 deg |
| 8 um units | 39.03 dB, top 0.586 V | 38.18 dB, top 0.571 V | 36.81 dB, top 0.554 V | 37.24 dB, top 0.567 V | 65.84 MHz | 61.51 deg |
| pair twice as wide | 42.85 dB, top 0.641 V | 42.09 dB, top 0.632 V | 39.94 dB, top 0.599 V | 39.77 dB, top 0.597 V | 57.51 MHz | 48.34 deg |

Three attempts are recorded in `doc/step_gain_low_supply/`. Wider source units raise the current with RB unchanged, and the VSG of M1 grows more than the saturation voltage of M5 falls. A pair twice as wide lifts the window's top by 24 to 46 mV and holds the step gain at ss and 125 degC, but the phase margin falls to 48.34 deg, past the row's 55 deg. Even that pair misses at ss and 27 or -40 degC. A larger Cc would give back the phase margin, but the slew at ss_cold has only 0.8 V/us to spare. DR14 holds the binding rows at the 0.3 V common mode at 1.08 V, which both corners of 1.08 V meet, so the signal path is not resized for the step's top.

## The run

`make crossings` at commit 6eb6e96 ran `build/venv/bin/python -m naspole.cli crossings --jobs 8` on this 8-core machine with the views already built and nothing else running. It calls signoff once with every crossing.

    signoff sim build/crossings/miller_ota.toml op loop tran --corner NAMES -j 8 --out build/crossings/run

NAMES stands for the 120 crossings' names with commas between them. signoff extracted the layout once with wire resistance (`parasitics = "rc"`) and ran every bench on that netlist, each ngspice run with one thread and eight at a time in one run folder. The CPU time was taken with `/usr/bin/time -v`.

| figure | value |
|---|---|
| crossings | 120 |
| bench runs | 360, 120 each of op, loop and tran |
| voided runs | none |
| wall time of signoff sim | 845 s |
| wall time of `make crossings` | 846 s |
| CPU time of `make crossings` | 108.6 minutes (6429 s user, 90 s system) |

The command exits with 1 when a binding row misses, so `make crossings` ended with an error after this run. `naspole crossings --no-sim` judges the last run again without running signoff.

## The crossings

`signoff/crossings.toml` lists the entries of each key and the range that each temperature and supply must lie in. `naspole crossings` refuses a table with an entry past its range, an unknown key or process, a passive corner other than bcs or wcs, or an entry that is not a number where one is needed.

| key | entries | range |
|---|---|---|
| process | tt, ss, ff, sf, fs | the five sections of cornerMOSlv.lib |
| temp | -40, 27, 125 degC | -40 to 125 degC |
| res | bcs, wcs | |
| cap | bcs, wcs | |
| vdd | 1.2, 1.08 V | 1.08 to 1.32 V |

The temperature range is the one that the header of `signoff/miller_ota.limits.toml` states, and `tests/test_crossings.py` holds the table to it. That header names the 1.2 V core without a tolerance, so the supply range is taken as 10 percent either side of the core's supply. The low supply of 1.08 V is that of DR14, and the CACE grid of `cace/README.md` spans the same 1.08 to 1.32 V. No crossing runs at 1.32 V, because the study asks for the core's supply and the low one.

A crossing's name gives its process, its temperature with m for a minus sign, r and the resistor corner, c and the capacitor corner, and the supply with v in place of the point. ss_m40_rwcs_cbcs_1v08 is ss at -40 degC with wcs resistors and bcs capacitors at 1.08 V.

## Corner libraries

For each crossing signoff loads the section of cornerMOSlv.lib that the process names, res_bcs or res_wcs of cornerRES.lib and cap_bcs or cap_wcs of cornerCAP.lib. It also loads the process's sections of cornerMOShv.lib and cornerDIO.lib and hbt_typ of cornerHBT.lib, which no device of the OTA uses. The extracted OTA holds only lv MOS devices, two rppd resistors (Rz and RB) and one cmim capacitor (Cc).

cornerMOSlv.lib has five corner sections, tt, ss, ff, sf and fs, beside the mismatch and statistical sections that serve Monte Carlo runs. The NMOS and PMOS move together in each, so the process allows no finer choice and all five are run. cornerRES.lib and cornerCAP.lib each have typ, bcs and wcs. One resistor section moves the sheet resistance of rhigh, rppd and rsil together, rppd from 260 ohm/sq at typ to 234 at bcs and 286 at wcs. One capacitor section scales the MIM's area and perimeter capacitance together, by 0.9 at bcs and 1.1 at wcs. So bcs is the low-resistance and low-capacitance section.

The finer choice that the kit allows is to take the resistor and capacitor sections apart, which signoff's res and cap keys do. The study takes all four pairings at each process, which puts the passives at the opposite extreme to each other as well as to the transistors. The locked corners tie res and cap together, and the least GBW at 1.2 V came from a split pairing. The typ sections lie between bcs and wcs and are not run. The OTA has no HBT, so the hbt key stays at its typical section.

## How the study reads the run

`naspole crossings` writes `build/crossings/miller_ota.toml`, which includes `signoff/miller_ota.toml` and adds one `[[corner]]` for each crossing. It takes each row's bounds from that configuration, so the worst crossing of a row with a lower bound is its least figure and that of a row with an upper bound its greatest. Where a bench prints a figure twice, as tran does for each edge's slew and settling, the worse one stands for the crossing.

A row that another row splits by corners, as step_gain_low_supply splits step_gain, is judged once at every crossing, under the first row's name.

signoff leaves a row out of `spec/values.csv` at every crossing once one run of its bench is voided. No run was voided in this run, because the tran bench's measures of the 40 dB window's ends, the only ones that fail at 1.08 V, are listed in the bench's `may_fail`. Where a run is voided, the study reads the figures from the log of each run that was not, counts the voided run as a miss and sets the figure that the bench printed before the failed measure beside it. `build/crossings/table.md` is not committed. Its table of every crossing is copied at the head of this note.
