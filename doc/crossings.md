# Crossing study

The corners of the OTA count as closed once its shortest benches hold at every crossing that the specification's ranges allow. `make crossings` runs the op, loop and tran benches at 120 crossings on the netlist that signoff extracts with wire resistance: every process at -40, 27 and 125 degC, with the resistors and the capacitors each at bcs and at wcs, at 1.2 V and at 1.08 V. The table below gives every crossing's figures from the run at commit cace935, after the bias cell's mend. For each row it gives the worst value at that crossing, so slew and settling give the worse of the two edges. `naspole crossings` wrote it into `build/crossings/table.md`, and it is copied here unchanged.

## Every crossing

| crossing | process | temp | res | cap | vdd | dc_gain (dB) | gbw (MHz) | phase_margin (deg) | supply_current (uA) | step_gain (dB) | slew (V/us) | settling (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40_rbcs_cbcs_1v20 | tt | -40 | bcs | bcs | 1.2 | 57.24 | 103.3 | 62.96 | 182.6 | 53.17 | 33.34 | 22.49 |
| tt_m40_rbcs_cbcs_1v08 | tt | -40 | bcs | bcs | 1.08 | 57.24 | 97.1 | 64.64 | 174.7 | 41.13 | 29.56 | 26.76 |
| tt_m40_rbcs_cwcs_1v20 | tt | -40 | bcs | wcs | 1.2 | 57.24 | 101 | 69.95 | 182.6 | 53.17 | 29.25 | 29.04 |
| tt_m40_rbcs_cwcs_1v08 | tt | -40 | bcs | wcs | 1.08 | 57.24 | 93.91 | 72.31 | 174.7 | 41.13 | 24.92 | 35.15 |
| tt_m40_rwcs_cbcs_1v20 | tt | -40 | wcs | bcs | 1.2 | 57.62 | 79.78 | 67.05 | 131.9 | 57.76 | 23.87 | 27.85 |
| tt_m40_rwcs_cbcs_1v08 | tt | -40 | wcs | bcs | 1.08 | 57.61 | 74.97 | 68.42 | 126.3 | 42.59 | 21.95 | 31.91 |
| tt_m40_rwcs_cwcs_1v20 | tt | -40 | wcs | wcs | 1.2 | 57.62 | 76.68 | 74.97 | 131.9 | 57.76 | 20.79 | 36.06 |
| tt_m40_rwcs_cwcs_1v08 | tt | -40 | wcs | wcs | 1.08 | 57.61 | 71.2 | 76.88 | 126.3 | 42.59 | 18.71 (missed) | 42.12 |
| tt_27_rbcs_cbcs_1v20 | tt | 27 | bcs | bcs | 1.2 | 55.54 | 107.4 | 60.61 | 251.2 | 48 | 44.46 | 21.37 |
| tt_27_rbcs_cbcs_1v08 | tt | 27 | bcs | bcs | 1.08 | 55.58 | 94.44 | 64.12 | 228.1 | 40.22 | 36.42 | 24.38 |
| tt_27_rbcs_cwcs_1v20 | tt | 27 | bcs | wcs | 1.2 | 55.54 | 105.9 | 66.96 | 251.2 | 48 | 39.53 | 27.64 |
| tt_27_rbcs_cwcs_1v08 | tt | 27 | bcs | wcs | 1.08 | 55.58 | 91.14 | 71.9 | 228.1 | 40.22 | 30.78 | 32.3 |
| tt_27_rwcs_cbcs_1v20 | tt | 27 | wcs | bcs | 1.2 | 55.86 | 82.92 | 64.97 | 180.2 | 54.08 | 31.95 | 26.41 |
| tt_27_rwcs_cbcs_1v08 | tt | 27 | wcs | bcs | 1.08 | 55.83 | 77.89 | 66.53 | 172.5 | 41.51 | 28.76 | 29.37 |
| tt_27_rwcs_cwcs_1v20 | tt | 27 | wcs | wcs | 1.2 | 55.86 | 80.51 | 72.34 | 180.2 | 54.08 | 28.21 | 33.72 |
| tt_27_rwcs_cwcs_1v08 | tt | 27 | wcs | wcs | 1.08 | 55.83 | 74.77 | 74.52 | 172.5 | 41.51 | 24.63 | 38.93 |
| tt_125_rbcs_cbcs_1v20 | tt | 125 | bcs | bcs | 1.2 | 52.68 | 79.96 | 64.02 | 290.1 | 47.24 | 45.58 | 19.65 |
| tt_125_rbcs_cbcs_1v08 | tt | 125 | bcs | bcs | 1.08 | 53.08 | 64.08 | 66.2 | 239.9 | 41.14 | 35.11 | 25.59 |
| tt_125_rbcs_cwcs_1v20 | tt | 125 | bcs | wcs | 1.2 | 52.68 | 75.5 | 72.7 | 290.1 | 47.24 | 40.54 | 25.5 |
| tt_125_rbcs_cwcs_1v08 | tt | 125 | bcs | wcs | 1.08 | 53.08 | 58.43 | 75.47 | 239.9 | 41.14 | 30.25 | 28.23 |
| tt_125_rwcs_cbcs_1v20 | tt | 125 | wcs | bcs | 1.2 | 53.1 | 77.62 | 63.27 | 248.2 | 49.82 | 40.32 | 24.57 |
| tt_125_rwcs_cbcs_1v08 | tt | 125 | wcs | bcs | 1.08 | 53.29 | 62.83 | 66.94 | 210.5 | 41.94 | 32.01 | 23.94 |
| tt_125_rwcs_cwcs_1v20 | tt | 125 | wcs | wcs | 1.2 | 53.1 | 75.04 | 70.87 | 248.2 | 49.82 | 36.09 | 31.43 |
| tt_125_rwcs_cwcs_1v08 | tt | 125 | wcs | wcs | 1.08 | 53.29 | 58.52 | 75.94 | 210.5 | 41.94 | 27.79 | 34.11 |
| ss_m40_rbcs_cbcs_1v20 | ss | -40 | bcs | bcs | 1.2 | 57.37 | 102.8 | 63.28 | 182.7 | 47.29 | 32.94 | 23.09 |
| ss_m40_rbcs_cbcs_1v08 | ss | -40 | bcs | bcs | 1.08 | 57.37 | 95.87 | 65.12 | 173.9 | 37.97 (missed) | 26.7 | 31.66 |
| ss_m40_rbcs_cwcs_1v20 | ss | -40 | bcs | wcs | 1.2 | 57.37 | 100.3 | 70.37 | 182.7 | 47.29 | 28.71 | 30.07 |
| ss_m40_rbcs_cwcs_1v08 | ss | -40 | bcs | wcs | 1.08 | 57.37 | 92.44 | 72.95 | 173.9 | 37.97 (missed) | 21.6 | 41.31 |
| ss_m40_rwcs_cbcs_1v20 | ss | -40 | wcs | bcs | 1.2 | 57.74 | 79.28 | 67.29 | 131.6 | 51.53 | 23.68 | 28.24 |
| ss_m40_rwcs_cbcs_1v08 | ss | -40 | wcs | bcs | 1.08 | 57.73 | 74.05 | 68.76 | 125.5 | 38.89 (missed) | 20.51 | 37.28 |
| ss_m40_rwcs_cwcs_1v20 | ss | -40 | wcs | wcs | 1.2 | 57.74 | 76.07 | 75.29 | 131.6 | 51.53 | 20.56 | 36.88 |
| ss_m40_rwcs_cwcs_1v08 | ss | -40 | wcs | wcs | 1.08 | 57.73 | 70.12 | 77.3 | 125.5 | 38.89 (missed) | 16.98 (missed) | 48.81 |
| ss_27_rbcs_cbcs_1v20 | ss | 27 | bcs | bcs | 1.2 | 55.67 | 104.3 | 61.77 | 247.6 | 44.62 | 42.69 | 21.75 |
| ss_27_rbcs_cbcs_1v08 | ss | 27 | bcs | bcs | 1.08 | 55.77 | 85.47 | 66.39 | 213.2 | 37.66 (missed) | 31.24 | 26.85 |
| ss_27_rbcs_cwcs_1v20 | ss | 27 | bcs | wcs | 1.2 | 55.67 | 102.3 | 68.52 | 247.6 | 44.62 | 37.48 | 28.72 |
| ss_27_rbcs_cwcs_1v08 | ss | 27 | bcs | wcs | 1.08 | 55.77 | 80.9 | 75.02 | 213.2 | 37.66 (missed) | 25.51 | 35.89 |
| ss_27_rwcs_cbcs_1v20 | ss | 27 | wcs | bcs | 1.2 | 55.97 | 82.08 | 65.45 | 180 | 47.64 | 31.53 | 26.37 |
| ss_27_rwcs_cbcs_1v08 | ss | 27 | wcs | bcs | 1.08 | 55.94 | 75.57 | 67.38 | 169.9 | 38.42 (missed) | 26.43 | 32.75 |
| ss_27_rwcs_cwcs_1v20 | ss | 27 | wcs | wcs | 1.2 | 55.97 | 79.49 | 72.96 | 180 | 47.64 | 27.68 | 34.75 |
| ss_27_rwcs_cwcs_1v08 | ss | 27 | wcs | wcs | 1.08 | 55.94 | 72.06 | 75.65 | 169.9 | 38.42 (missed) | 21.91 | 43.27 |
| ss_125_rbcs_cbcs_1v20 | ss | 125 | bcs | bcs | 1.2 | 53.07 | 71.93 | 65.52 | 267.6 | 44.83 | 41.48 | 21.11 |
| ss_125_rbcs_cbcs_1v08 | ss | 125 | bcs | bcs | 1.08 | 53.41 | 56.95 | 66.68 | 217.3 | 39.06 (missed) | 30.8 | 43.73 |
| ss_125_rbcs_cwcs_1v20 | ss | 125 | bcs | wcs | 1.2 | 53.07 | 66.67 | 74.64 | 267.6 | 44.83 | 36.43 | 26.14 |
| ss_125_rbcs_cwcs_1v08 | ss | 125 | bcs | wcs | 1.08 | 53.41 | 51.16 | 75.85 | 217.3 | 39.06 (missed) | 26.07 | 57.62 (missed) |
| ss_125_rwcs_cbcs_1v20 | ss | 125 | wcs | bcs | 1.2 | 53.39 | 70.56 | 65.42 | 232.3 | 46.36 | 37.42 | 23.37 |
| ss_125_rwcs_cbcs_1v08 | ss | 125 | wcs | bcs | 1.08 | 53.56 | 55.83 | 68.17 | 192.6 | 39.63 (missed) | 28.42 | 24.64 |
| ss_125_rwcs_cwcs_1v20 | ss | 125 | wcs | wcs | 1.2 | 53.39 | 67.01 | 73.84 | 232.3 | 46.36 | 33.11 | 31.78 |
| ss_125_rwcs_cwcs_1v08 | ss | 125 | wcs | wcs | 1.08 | 53.56 | 51 | 77.38 | 192.6 | 39.63 (missed) | 24.2 | 36.06 |
| ff_m40_rbcs_cbcs_1v20 | ff | -40 | bcs | bcs | 1.2 | 57.15 | 104.3 | 62.43 | 182.5 | 57.41 | 33.55 | 22.82 |
| ff_m40_rbcs_cbcs_1v08 | ff | -40 | bcs | bcs | 1.08 | 57.15 | 98.71 | 64 | 175.3 | 44.67 | 31.15 | 24.37 |
| ff_m40_rbcs_cwcs_1v20 | ff | -40 | bcs | wcs | 1.2 | 57.15 | 102.3 | 69.25 | 182.5 | 57.41 | 29.52 | 28.56 |
| ff_m40_rbcs_cwcs_1v08 | ff | -40 | bcs | wcs | 1.08 | 57.15 | 95.85 | 71.47 | 175.3 | 44.67 | 26.91 | 31.86 |
| ff_m40_rwcs_cbcs_1v20 | ff | -40 | wcs | bcs | 1.2 | 57.55 | 80.75 | 66.63 | 132.2 | 57.92 | 24.03 | 27.98 |
| ff_m40_rwcs_cbcs_1v08 | ff | -40 | wcs | bcs | 1.08 | 57.54 | 76.28 | 67.97 | 127.1 | 47.5 | 22.68 | 29.52 |
| ff_m40_rwcs_cwcs_1v20 | ff | -40 | wcs | wcs | 1.2 | 57.55 | 77.86 | 74.42 | 132.2 | 57.92 | 20.95 | 35.82 |
| ff_m40_rwcs_cwcs_1v08 | ff | -40 | wcs | wcs | 1.08 | 57.54 | 72.73 | 76.28 | 127.1 | 47.5 | 19.6 (missed) | 38.75 |
| ff_27_rbcs_cbcs_1v20 | ff | 27 | bcs | bcs | 1.2 | 55.44 | 109.2 | 59.72 | 251.7 | 53.84 | 45.16 | 21.66 |
| ff_27_rbcs_cbcs_1v08 | ff | 27 | bcs | bcs | 1.08 | 55.44 | 101.5 | 61.96 | 238.2 | 42.91 | 40.35 | 22.82 |
| ff_27_rbcs_cwcs_1v20 | ff | 27 | bcs | wcs | 1.2 | 55.44 | 108.1 | 65.8 | 251.7 | 53.84 | 40.42 | 26.86 |
| ff_27_rbcs_cwcs_1v08 | ff | 27 | bcs | wcs | 1.08 | 55.44 | 99.29 | 68.93 | 238.2 | 42.91 | 35.08 | 30.12 |
| ff_27_rwcs_cbcs_1v20 | ff | 27 | wcs | bcs | 1.2 | 55.79 | 84.01 | 64.37 | 180.3 | 56.25 | 32.14 | 26.71 |
| ff_27_rwcs_cbcs_1v08 | ff | 27 | wcs | bcs | 1.08 | 55.76 | 79.55 | 65.81 | 173.5 | 45.3 | 30.03 | 27.47 |
| ff_27_rwcs_cwcs_1v20 | ff | 27 | wcs | wcs | 1.2 | 55.79 | 81.85 | 71.56 | 180.3 | 56.25 | 28.46 | 33.24 |
| ff_27_rwcs_cwcs_1v08 | ff | 27 | wcs | wcs | 1.08 | 55.76 | 76.74 | 73.57 | 173.5 | 45.3 | 26.2 | 36.22 |
| ff_125_rbcs_cbcs_1v20 | ff | 125 | bcs | bcs | 1.2 | 52.14 | 88.82 | 61.9 | 313.5 | 50.35 | 48.9 | 20.85 |
| ff_125_rbcs_cbcs_1v08 | ff | 125 | bcs | bcs | 1.08 | 52.57 | 72.24 | 65.11 | 263.7 | 43.17 | 38.84 | 20.15 |
| ff_125_rbcs_cwcs_1v20 | ff | 125 | bcs | wcs | 1.2 | 52.14 | 85.51 | 69.77 | 313.5 | 50.35 | 43.9 | 25.53 |
| ff_125_rbcs_cwcs_1v08 | ff | 125 | bcs | wcs | 1.08 | 52.57 | 67.12 | 74.22 | 263.7 | 43.17 | 33.98 | 27.32 |
| ff_125_rwcs_cbcs_1v20 | ff | 125 | wcs | bcs | 1.2 | 52.67 | 84.53 | 60.83 | 262.8 | 53.26 | 42.05 | 25.31 |
| ff_125_rwcs_cbcs_1v08 | ff | 125 | wcs | bcs | 1.08 | 52.84 | 70.54 | 65.03 | 228.6 | 44.4 | 34.76 | 23.41 |
| ff_125_rwcs_cwcs_1v20 | ff | 125 | wcs | wcs | 1.2 | 52.67 | 82.96 | 67.48 | 262.8 | 53.26 | 37.87 | 31.21 |
| ff_125_rwcs_cwcs_1v08 | ff | 125 | wcs | wcs | 1.08 | 52.84 | 67.11 | 73.4 | 228.6 | 44.4 | 30.62 | 33.16 |
| sf_m40_rbcs_cbcs_1v20 | sf | -40 | bcs | bcs | 1.2 | 56.91 | 104.6 | 62.73 | 185.8 | 56.49 | 34.13 | 22.6 |
| sf_m40_rbcs_cbcs_1v08 | sf | -40 | bcs | bcs | 1.08 | 56.91 | 98.49 | 64.41 | 177.8 | 42.86 | 31 | 25.13 |
| sf_m40_rbcs_cwcs_1v20 | sf | -40 | bcs | wcs | 1.2 | 56.91 | 102.5 | 69.6 | 185.8 | 56.49 | 30.04 | 28.48 |
| sf_m40_rbcs_cwcs_1v08 | sf | -40 | bcs | wcs | 1.08 | 56.91 | 95.45 | 71.95 | 177.8 | 42.86 | 26.52 | 33.02 |
| sf_m40_rwcs_cbcs_1v20 | sf | -40 | wcs | bcs | 1.2 | 57.34 | 80.79 | 66.88 | 134 | 57.15 | 24.38 | 27.81 |
| sf_m40_rwcs_cbcs_1v08 | sf | -40 | wcs | bcs | 1.08 | 57.33 | 76.01 | 68.27 | 128.5 | 44.83 | 22.73 | 30.18 |
| sf_m40_rwcs_cwcs_1v20 | sf | -40 | wcs | wcs | 1.2 | 57.34 | 77.81 | 74.7 | 134 | 57.15 | 21.26 | 35.56 |
| sf_m40_rwcs_cwcs_1v08 | sf | -40 | wcs | wcs | 1.08 | 57.33 | 72.35 | 76.62 | 128.5 | 44.83 | 19.55 (missed) | 39.85 |
| sf_27_rbcs_cbcs_1v20 | sf | 27 | bcs | bcs | 1.2 | 55.15 | 108.9 | 60.33 | 255.4 | 50.38 | 45.69 | 21.38 |
| sf_27_rbcs_cbcs_1v08 | sf | 27 | bcs | bcs | 1.08 | 55.2 | 97.53 | 63.46 | 235 | 41.64 | 38.81 | 23.32 |
| sf_27_rbcs_cwcs_1v20 | sf | 27 | bcs | wcs | 1.2 | 55.15 | 107.5 | 66.54 | 255.4 | 50.38 | 40.84 | 26.98 |
| sf_27_rbcs_cwcs_1v08 | sf | 27 | bcs | wcs | 1.08 | 55.2 | 94.62 | 70.92 | 235 | 41.64 | 33.32 | 30.83 |
| sf_27_rwcs_cbcs_1v20 | sf | 27 | wcs | bcs | 1.2 | 55.56 | 84.09 | 64.72 | 183 | 55.39 | 32.67 | 26.45 |
| sf_27_rwcs_cbcs_1v08 | sf | 27 | wcs | bcs | 1.08 | 55.54 | 79.11 | 66.28 | 175.3 | 43.31 | 29.94 | 28.02 |
| sf_27_rwcs_cwcs_1v20 | sf | 27 | wcs | wcs | 1.2 | 55.56 | 81.82 | 71.96 | 183 | 55.39 | 28.93 | 33.13 |
| sf_27_rwcs_cwcs_1v08 | sf | 27 | wcs | wcs | 1.08 | 55.54 | 76.12 | 74.13 | 175.3 | 43.31 | 25.92 | 37.13 |
| sf_125_rbcs_cbcs_1v20 | sf | 125 | bcs | bcs | 1.2 | 51.83 | 81.86 | 63.93 | 298.3 | 49.22 | 47.82 | 19.52 |
| sf_125_rbcs_cbcs_1v08 | sf | 125 | bcs | bcs | 1.08 | 52.44 | 66.1 | 66.17 | 247.9 | 42.56 | 37.35 | 23.61 |
| sf_125_rbcs_cwcs_1v20 | sf | 125 | bcs | wcs | 1.2 | 51.83 | 77.57 | 72.45 | 298.3 | 49.22 | 42.76 | 25.42 |
| sf_125_rbcs_cwcs_1v08 | sf | 125 | bcs | wcs | 1.08 | 52.44 | 60.52 | 75.41 | 247.9 | 42.56 | 32.43 | 27.28 |
| sf_125_rwcs_cbcs_1v20 | sf | 125 | wcs | bcs | 1.2 | 52.45 | 79.57 | 62.92 | 254.7 | 51.84 | 42.22 | 24.07 |
| sf_125_rwcs_cbcs_1v08 | sf | 125 | wcs | bcs | 1.08 | 52.78 | 65.01 | 66.66 | 217.4 | 43.55 | 34.03 | 23.8 |
| sf_125_rwcs_cwcs_1v20 | sf | 125 | wcs | wcs | 1.2 | 52.45 | 77.21 | 70.29 | 254.7 | 51.84 | 37.97 | 30.89 |
| sf_125_rwcs_cwcs_1v08 | sf | 125 | wcs | wcs | 1.08 | 52.78 | 60.88 | 75.51 | 217.4 | 43.55 | 29.77 | 32.98 |
| fs_m40_rbcs_cbcs_1v20 | fs | -40 | bcs | bcs | 1.2 | 57.5 | 102.1 | 63.14 | 179.6 | 49.92 | 32.56 | 22.95 |
| fs_m40_rbcs_cbcs_1v08 | fs | -40 | bcs | bcs | 1.08 | 57.5 | 95.89 | 64.84 | 171.7 | 39.51 (missed) | 27.94 | 28.94 |
| fs_m40_rbcs_cwcs_1v20 | fs | -40 | bcs | wcs | 1.2 | 57.5 | 99.72 | 70.25 | 179.6 | 49.92 | 28.47 | 29.7 |
| fs_m40_rbcs_cwcs_1v08 | fs | -40 | bcs | wcs | 1.08 | 57.5 | 92.57 | 72.63 | 171.7 | 39.51 (missed) | 23.15 | 37.88 |
| fs_m40_rwcs_cbcs_1v20 | fs | -40 | wcs | bcs | 1.2 | 57.85 | 78.95 | 67.18 | 129.8 | 56.54 | 23.39 | 28.26 |
| fs_m40_rwcs_cbcs_1v08 | fs | -40 | wcs | bcs | 1.08 | 57.84 | 74.1 | 68.57 | 124.3 | 40.65 | 21.07 | 34.3 |
| fs_m40_rwcs_cwcs_1v20 | fs | -40 | wcs | wcs | 1.2 | 57.85 | 75.77 | 75.19 | 129.8 | 56.54 | 20.33 | 36.68 |
| fs_m40_rwcs_cwcs_1v08 | fs | -40 | wcs | wcs | 1.08 | 57.84 | 70.24 | 77.09 | 124.3 | 40.65 | 17.75 (missed) | 45.1 |
| fs_27_rbcs_cbcs_1v20 | fs | 27 | bcs | bcs | 1.2 | 55.81 | 105.8 | 60.95 | 246.8 | 46.13 | 43.15 | 21.44 |
| fs_27_rbcs_cbcs_1v08 | fs | 27 | bcs | bcs | 1.08 | 55.86 | 91.05 | 64.87 | 220.7 | 38.89 (missed) | 33.89 | 25.68 |
| fs_27_rbcs_cwcs_1v20 | fs | 27 | bcs | wcs | 1.2 | 55.81 | 104.1 | 67.46 | 246.8 | 46.13 | 38.13 | 28.36 |
| fs_27_rbcs_cwcs_1v08 | fs | 27 | bcs | wcs | 1.08 | 55.86 | 87.32 | 72.98 | 220.7 | 38.89 (missed) | 28.16 | 34.09 |
| fs_27_rwcs_cbcs_1v20 | fs | 27 | wcs | bcs | 1.2 | 56.08 | 81.82 | 65.22 | 177.4 | 50.51 | 31.23 | 26.35 |
| fs_27_rwcs_cbcs_1v08 | fs | 27 | wcs | bcs | 1.08 | 56.04 | 76.66 | 66.82 | 169.6 | 39.91 (missed) | 27.45 | 31.08 |
| fs_27_rwcs_cwcs_1v20 | fs | 27 | wcs | wcs | 1.2 | 56.08 | 79.29 | 72.72 | 177.4 | 50.51 | 27.49 | 34.42 |
| fs_27_rwcs_cwcs_1v08 | fs | 27 | wcs | wcs | 1.08 | 56.04 | 73.39 | 74.94 | 169.6 | 39.91 (missed) | 23.17 | 41.11 |
| fs_125_rbcs_cbcs_1v20 | fs | 125 | bcs | bcs | 1.2 | 53.1 | 77.5 | 64.36 | 281.3 | 45.58 | 43.12 | 19.83 |
| fs_125_rbcs_cbcs_1v08 | fs | 125 | bcs | bcs | 1.08 | 53.38 | 61.69 | 66.35 | 231.1 | 39.81 (missed) | 32.72 | 30.13 |
| fs_125_rbcs_cwcs_1v20 | fs | 125 | bcs | wcs | 1.2 | 53.1 | 72.82 | 73.21 | 281.3 | 45.58 | 38.12 | 26.15 |
| fs_125_rbcs_cwcs_1v08 | fs | 125 | bcs | wcs | 1.08 | 53.38 | 55.98 | 75.63 | 231.1 | 39.81 (missed) | 27.98 | 29.41 |
| fs_125_rwcs_cbcs_1v20 | fs | 125 | wcs | bcs | 1.2 | 53.4 | 75.25 | 63.84 | 241.1 | 47.58 | 38.23 | 25.05 |
| fs_125_rwcs_cbcs_1v08 | fs | 125 | wcs | bcs | 1.08 | 53.51 | 60.33 | 67.35 | 203 | 40.47 | 29.83 | 24.38 |
| fs_125_rwcs_cwcs_1v20 | fs | 125 | wcs | wcs | 1.2 | 53.4 | 72.38 | 71.72 | 241.1 | 47.58 | 34.02 | 32.06 |
| fs_125_rwcs_cwcs_1v08 | fs | 125 | wcs | wcs | 1.08 | 53.51 | 55.82 | 76.47 | 203 | 40.47 | 25.67 | 35.48 |

## Worst crossing of each row

| row | limit | worst | crossing | margin | crossings missed |
|---|---|---|---|---|---|
| dc_gain | at least 50 dB | 51.83 dB | sf_125_rbcs_cbcs_1v20 | 1.83 dB | none |
| gbw | at least 40 MHz | 51.00 MHz | ss_125_rwcs_cwcs_1v08 | 11.00 MHz | none |
| phase_margin | at least 55 deg | 59.72 deg | ff_27_rbcs_cbcs_1v20 | 4.72 deg | none |
| supply_current | at most 400 uA | 313.5 uA | ff_125_rbcs_cbcs_1v20 | 86.5 uA | none |
| step_gain (ours) | at least 40 dB | 37.66 dB | ss_27_rbcs_cbcs_1v08 | -2.34 dB | 20, all at 1.08 V |
| slew (stretch) | at least 20 V/us | 16.98 V/us | ss_m40_rwcs_cwcs_1v08 | -3.02 V/us | 5, all at 1.08 V |
| settling (stretch) | at most 50 ns | 57.62 ns | ss_125_rbcs_cwcs_1v08 | -7.62 ns | 1, at 1.08 V |

The dc gain, the GBW, the phase margin and the supply current hold at every crossing. At 1.2 V every row holds at all 60 crossings. Each miss lies at 1.08 V and comes from the tran bench's step, whose top of 0.6 V lies above the input range that keeps 40 dB of loop gain there.

## The mend: the bias cell at 1.08 V

The first run of the study, at commit 9448c7d, found the GBW under 40 MHz at two crossings, ss at 125 degC and 1.08 V with the capacitor at wcs (37.39 MHz with wcs resistors and 37.50 MHz with bcs resistors). At 1.2 V the same crossings read about 48.6 to 49.6 MHz. The supply current fell with the supply, from 187.8 to 150.6 uA at ss, 125 degC and wcs passives, although a beta multiplier should hold its current. In an operating point of the schematic netlist there, the diode M14 took a VSG of 0.82 V and RB 0.15 V, so M12 had 0.11 V of drain voltage left at 1.08 V and carried less than its share.

We widened the unit of the PMOS sources M5, M7, M14 and M15 from 2 to 4 um at the same length, which lowers the VSG of M14 by about 0.1 V. `naspole size` wrote the record again from the same choices, with the same unit counts. Its grid gained the two crossings as points at 1.08 V, so that the sizing's GBW target holds there. `doc/sizing.md` gives the mend's cost at the other corners. The GBW is now least at ss_125_rwcs_cwcs_1v08, at 51.00 MHz, and reads 51.16 MHz at ss_125_rbcs_cwcs_1v08.

The mend lowers the step gain at 1.08 V, because the higher current raises the VSG of M1 and the drain voltage that M5 needs. Before it, the first run missed step_gain at 10 crossings at 1.08 V, all at ss at -40 and 27 degC and at fs at 27 degC with bcs resistors, least 38.69 dB. Now 20 crossings miss, least 37.66 dB. The ten new misses are at ss at 125 degC, at fs at -40 and 125 degC with bcs resistors and at fs at 27 degC with wcs resistors, each within 1 dB of 40 dB.

## What became corners and what stays pending

Three crossings became corners of our own in `signoff/miller_ota.toml`, so CI holds them from now on.

| corner | crossing | why |
|---|---|---|
| ss_hot_1v08 | ss_125_rwcs_cwcs_1v08 | it missed the GBW before the mend, and is now the worst crossing for the GBW |
| ss_hot_rbcs_1v08 | ss_125_rbcs_cwcs_1v08 | it missed the GBW before the mend |
| ss_room_rlow | ss_27_rbcs_cbcs_1v20 | the least step gain at 1.2 V, 44.62 dB against 44.83 dB at ss_hot_rlow |

The worst crossing of each other binding row already had a corner: sf_hot_rlow for the dc gain, ff_room_rlow for the phase margin and ff_hot for the supply current. The model's grid has both corners at 1.08 V as points, and a point's name gives split passives as resistors/capacitors, as in ss 125 bcs/wcs 1.08V. So `naspole report` compares its predictions there as at every other corner.

At both corners of 1.08 V the step gain misses. The row step_gain holds at the twelve corners of 1.2 V, and the stretch row step_gain_low_supply takes the same figure at the two corners of 1.08 V, so CI measures and prints it there. Every binding row of the OTA is met, the locked list of open items admits none of them, and DR14 holds the binding rows at the 0.3 V common mode at 1.08 V, which both corners meet. `signoff/pending` lists the stretch row's miss as naspole:crossings:step_gain_low_supply, out of reach after the three attempts of `doc/step_gain_low_supply/`. The other crossings where step_gain misses are no corner, and `signoff/pending` lists them as naspole:crossings:step_gain. The stretch rows' misses at 1.08 V stand there as naspole:crossings:slew and naspole:crossings:settling. Slew misses only on the rising edge at -40 degC with wcs passives, where the slewing tail leaves M5 little drain voltage, and the sizing holds slew at 1.2 V only.

## Why the step gain at 1.08 V is out of reach

The follower keeps 40 dB of loop gain while M5 stays in saturation, so the window's top lies near the supply less the VSG of M1 and the saturation voltage of M5. At ss and -40 or 27 degC the VSG of M1 is about 0.42 V at 1.08 V, and the window ends at 0.56 to 0.60 V, 0 to 40 mV under the step's top. `doc/step_window_study.py` runs the DC sweep of the tran bench and the loop bench on copies of the schematic netlist with other sizes. These are its figures at commit cace935.

| variant | gain at 0.6 V, ss 125 wcs/wcs 1.08 | gain at 0.6 V, ss 125 bcs/wcs 1.08 | gain at 0.6 V, ss 27 bcs/bcs 1.08 | gain at 0.6 V, ss -40 bcs/bcs 1.08 | GBW at ss 125 wcs 1.08 | phase margin at ff 27 bcs 1.2 |
|---|---|---|---|---|---|---|
| committed, 4 um units | 39.69 dB, top 0.595 V | 39.11 dB, top 0.585 V | 37.68 dB, top 0.564 V | 37.98 dB, top 0.573 V | 50.30 MHz | 63.13 deg |
| 2 um units, the sizes before the mend | 40.66 dB, top 0.612 V | 40.34 dB, top 0.606 V | 38.77 dB, top 0.580 V | 38.69 dB, top 0.582 V | 37.23 MHz | 63.62 deg |
| 8 um units | 39.06 dB, top 0.587 V | 38.20 dB, top 0.572 V | 36.84 dB, top 0.555 V | 37.28 dB, top 0.567 V | 65.32 MHz | 61.92 deg |
| pair twice as wide | 42.88 dB, top 0.641 V | 42.11 dB, top 0.633 V | 39.97 dB, top 0.600 V | 39.80 dB, top 0.598 V | 57.17 MHz | 48.79 deg |

For the committed sizes at ss_hot_1v08 the script's 39.69 dB and 50.30 MHz on the schematic stand beside signoff's 39.63 dB and 51.00 MHz on the extracted netlist. Three attempts are recorded in `doc/step_gain_low_supply/`. Wider source units raise the current with RB unchanged, and the VSG of M1 grows more than the saturation voltage of M5 falls. A pair twice as wide lifts the window's top by 25 to 48 mV and holds the step gain at ss and 125 degC, but the phase margin falls to 48.79 deg, past the row's 55 deg. Even that pair misses at ss and 27 or -40 degC. A larger Cc would give back the phase margin, but the slew at ss_cold has only 0.8 V/us to spare. DR14 holds the binding rows at the 0.3 V common mode at 1.08 V, which both corners of 1.08 V meet, so the signal path is not resized for the step's top.

## The run

`make crossings` at commit cace935 ran `build/venv/bin/python -m naspole.cli crossings --jobs 8` on this 8-core machine with the views already built. It calls signoff once with every crossing.

    signoff sim build/crossings/miller_ota.toml op loop tran --corner NAMES -j 8 --out build/crossings/run

NAMES stands for the 120 crossings' names with commas between them. signoff extracted the layout once with wire resistance (`parasitics = "rc"`) and ran every bench on that netlist, each ngspice run with one thread and eight at a time in one run folder. The CPU time was taken with `/usr/bin/time -v`.

| figure | value |
|---|---|
| crossings | 120 |
| bench runs | 360, 120 each of op, loop and tran |
| voided runs | none |
| wall time of signoff sim | 819 s |
| wall time of `make crossings` | 820 s |
| CPU time of `make crossings` | 104.7 minutes (6192 s user, 90 s system) |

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
