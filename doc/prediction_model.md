# The prediction model

`naspole predict` reads a sizing record and predicts the OTA's figures at 45 grid points, the five processes at -40, 27 and 125 degC, each with both passives at bcs, typ and wcs. It reads only the tables that `naspole tables --sizes` builds, and names the worst grid point of each figure. The sizing engine of the next release will search with this model, so the model first has to match ngspice on the OTA we have. This note explains it as a colleague would walk through it.

## Tables

Every device is looked up at its own finger width, because the lv nmos carries about 20 percent more current per width in a 9 um finger than in a 1 um one. `naspole tables --sizes sizing/miller_ota.toml` sweeps 2 um fingers for both devices and adds every finger width of the record (1, 3.5 and 9 um for the nmos, 8.75 um for the pmos). The lengths run from 0.13 to 8 um and take in every length of the record, so the bias devices at 4.2 um and M6 at 1.2 um sit on swept lengths. Besides ID, gm, gds, gmb and the capacitances, the tables hold cdg, the drain charge's transcapacitance, and the channel's thermal and flicker noise currents sid and sfl.

The same command measures the kit's rppd and cmim in ngspice at bcs, typ and wcs and at each temperature, and stores them in `passives.npz`. The rppd is measured at 0.1 V at each swept width and at lengths from 1 to 100 um, and its resistance is linear in length, so the lookup is exact in between. The cmim is measured at 1 MHz on a grid of sides from 5 to 75 um.

## Bias

The beta multiplier is solved on each grid point's own tables. M14 is the PMOS diode and carries the current I of M12. M15 copies it into the diode M13 at its own drain voltage, and M12 sits on RB with its bulk on vss, so it sees VSB = I RB. We find the current at which M12, with VGS13 minus I RB on its gate, carries exactly I, which is the notes' VGS13 - VGS12 = I RB. RB comes from the passives table at that point's corner and temperature. The zero-current state also solves the loop, so the search starts above it.

## Operating point

The OTA sits in unity feedback at 0.3 V, as in every bench. M5 and M7 copy the bias line at their own drain voltages. M6 must carry M7's current at VDS = 0.3 V, which sets `n1`. The tail voltage is 0.3 V plus the pair's VSG, which depends on the tail current and on the mirror's VGS, so those three are iterated together. Each device is then looked up at its own VGS, VDS and VSB. The pair's n-well is tied to the tail, so the pair has no body effect.

## Loop

The engine's nodal equations, `naspole.equations.miller.ota_nodes`, hold the whole small-signal network of the loop bench. Each MOS device is a two-port with gate current s (Cgg vgs - Cgd vds) and drain current (gm - s Cdg) vgs + (gds + s Cdd) vds. The nodes are the tail, the mirror, `n1`, the node between Cc and Rz, out, the bias cell's three nodes and inn. We get the loop gain as the loop bench does, from a voltage and a current injection at inn, T = u / (1 - u). DC gain is read at 10 Hz, GBW at the first falling unity crossing, and the phase margin there.

For p2 and the zero we drive inn from an ideal source, load out with M1's gate, and take the poles and zeros of out over inn as generalized eigenvalues of the network. The tail node and the bias line each give a real pole with a zero within 5 percent of it. Such a doublet barely moves the loop, so it is dropped before we name p2 and the zero. At tt the second and third poles form a complex pair with damping 0.73, and p2 is their natural frequency.

The notes' two-node model is not enough here, because the zero of Rz lies below the crossing and the higher poles set it (DR9). The attempts below record how we got to the present network.

| attempt | model | dc gain | GBW | phase margin |
|---|---|---|---|---|
| 1 | three nodes (mirror, `n1`, out) with Rz, Cgd4, Cgd6 and M1's gate on out, tail and bias as AC ground | 56.77 dB | 54.7 MHz | 79.6 deg |
| 2 | the whole network with cdg, probed as the loop bench probes | 56.82 dB | 56.4 MHz | 71.2 deg |
| loop bench | schematic netlist, tt | 56.87 dB | 58.83 MHz | 70.8 deg |

Attempt 1 came from a scratch run of an earlier version of the model, and attempt 2 is `naspole predict` as committed. Both are at tt with the passives at typ.

Attempt 1 missed the phase margin by 8.8 deg. Its operating point was right (every current, gm, gds and Cgg within 0.5 percent of an op of the schematic netlist), and its loop gain followed ngspice within 0.1 dB and 1 deg up to 20 MHz. Above that its phase lagged too little (-135 against -149 deg at 100 MHz, and -170 against -205 deg at 200 MHz). The op showed why. In saturation the drain's charge follows the gate through cdg, which is 69 fF in M1, 99 fF in M6 and 156 fF in M7, while the cgd that the tables held was below 1 fF. A scratch copy of the whole network fed with ngspice's own op values followed the loop bench's phase within 0.2 deg at 100, 200 and 500 MHz once cdg was in, and gave 57.5 MHz and 72.0 deg. Without cdg it gave 55.0 MHz and 81.8 deg. So the tables gained cdg, and the engine gained the whole network.

The remaining 4 percent of GBW comes mostly from the tables' overlap capacitance. A lone finger has 10 to 30 percent more overlap per width than the many-finger devices of the OTA (cgdol of M6 is 21.9 fF from the tables and 16.5 fF in the op).

## Slew

The tail current charges Cc and the gate-drain capacitance of M6 on both edges. On a rising input M2 turns off and the tail node rises with the output, so part of the tail current charges the tail node (the drain of M5 and the drain junctions of M1 and M2). On a falling input the tail node follows the input's fast edge and then stands still. The rising edge is also limited by M7, which must carry the tail current and charge the load.

## Noise

Each device's thermal and flicker noise current flows from its drain to its source. We sum their densities at out at 1 MHz through the open-loop network and refer the sum to the input by the open-loop gain.

## Offset

The offset prediction aims at the expected sigma of the extracted netlist, in which the kit's mismatch library draws each finger on its own. For M1 to M4 it sums the threshold, mobility, width and length terms of that library, each taken per finger and averaged over the fingers. Each device's gm and current come from its operating point, and the slope of its current with length from the tables at the swept lengths around its own. `doc/offset_extraction.md` derives the terms and finds the cause of DR12. The extraction does not raise the sigma, and the gap came from the fixed seeds.

At tt the model gives 1.244, 1.195 and 1.114 mV at -40, 27 and 125 degC. In a scratch run of 2000 samples the extracted netlist read 1.161 mV at 27 degC. signoff's 40 fixed seeds read 1.398 mV there, 1.17 times the expectation for the present order of the extracted devices. So the check against signoff's figure holds, at 14.5 percent against its 15 percent, only because the model sits near the expectation. A sizing aimed at 1.8 mV would read about 2.1 mV in signoff with the present draws.

## Checks at tt

These tests in `tests/test_predict.py` compare the predictions for the committed sizes at tt, with the passives at typ, against a second simulation. The drain currents come from an op of the op bench and the loop figures from the loop bench, both on the schematic netlist. The offset sigma is compared with signoff's figure on the extracted netlist at 27 degC, kept in `tests/fixtures/signoff_offset_sigma.toml` with the checksum of the sizing record it belongs to.

| check | limit | predicted | ngspice |
|---|---|---|---|
| drain current of M1 to M7 and M12 to M15 | within 10 percent | 14.14, 28.28 and 124.4 uA | 14.12, 28.23 and 124.2 uA |
| bias current | within 5 percent | 8.14 uA | 8.13 uA |
| dc gain | within 1 dB | 56.82 dB | 56.87 dB |
| GBW | within 10 percent | 56.4 MHz | 58.83 MHz |
| phase margin | within 3 deg | 71.2 deg | 70.8 deg |
| offset sigma | within 15 percent | 1.195 mV | 1.40 mV (signoff, 40 samples) |

The start-up devices M16 to M18 are left out of the current check. They are off in operation, and M17 (0.15 by 10 um) lies outside the tables.
