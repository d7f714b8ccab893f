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

The engine's nodal equations, `naspole.equations.miller.ota_nodes`, hold the whole small-signal network of the loop bench. Each MOS device is a two-port with gate current s (Cgg vgs - Cgd vds) and drain current (gm - s Cdg) vgs + (gds + s Cdd) vds. The nodes are the tail, the mirror, `n1`, the node between Cc and Rz, out, the bias cell's three nodes and inn, and last vdd and inp, which the loop, the poles and zeros and the noise hold at AC ground by dropping their rows and columns, so their numbers are those of the network without them (the same to the last bit at all 45 points). A bypass capacitor Cb from `pbias` to vdd joins the network where the sizing record has a cap_cmim named Cb. The committed record has none. We get the loop gain as the loop bench does, from a voltage and a current injection at inn, T = u / (1 - u). DC gain is read at 10 Hz, GBW at the first falling unity crossing, and the phase margin there.

For p2 and the zero we drive inn from an ideal source, load out with M1's gate, and take the poles and zeros of out over inn as generalized eigenvalues of the network. The bias line `pbias` and the bias cell's node `nbias` each give a real pole with a zero within 5 percent of it (1.39 and 54.8 MHz at tt). Such a doublet barely moves the loop, so it is dropped before we name p2 and the zero. At tt the second and third poles form a complex pair at 75.4 MHz with damping 0.58, and p2 is their natural frequency. The loop bench names its own p2 by the same rules (`naspole.poles`), and `doc/loop_poles.md` gives both methods.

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

## Supply rejection

The psrr bench holds the follower at 0.3 V with 2 pF and AC 1 on the supply, and prints `psrr_1mhz_db`, minus the dB of v(out)/v(vdd) at 1 MHz, so it is positive when out moves less than vdd. The model drives the node vdd of the same network with 1, joins inn to out as the follower does, holds inp at AC ground and solves for out at 1 MHz (`Network.psrr`). The supply reaches the network through the sources of M5, M7, M14 and M15, their gate and drain capacitances and Cb where there is one. `pbias` follows vdd through the diode M14, so the gates of M5 and M7 largely move with their sources.

## Common-mode rejection

The cmrr bench runs the OTA open loop with 2 pF, with out held near 0.3 V at DC by a large inductor to inn, and prints `cmrr_db` = `adm_db` - `acm_db` at 1 kHz, each gain from its own AC run: plus and minus 0.5 on inp and inn for the differential gain, 1 on both for the common-mode gain. The model drives inp and inn of the same network in the same two ways, with vdd at AC ground and out loaded by the 2 pF alone, and takes out over the differential and over the common-mode input (`Network.cmrr`). Its operating point is the follower's at 0.3 V, which is where the bench's inductor holds the output. Like the bench it has no mismatch, so it gives the systematic CMRR only.

## Settling

The tran bench steps the follower's input from 0.3 to 0.6 V in an edge of 1 ns and back, and takes the last exit from a band of 0.3 mV (0.1 percent of the step) around the output's level at the end of its window of 1 us, counted from the start of the input edge. The rising and the falling edge are measured apart.

The model (`step_response` and `settling`) drives inp of the follower's network with a ramp of 0.3 V at the predicted slew rate of that edge (`slew`), or in the bench's 1 ns where the slew rate is faster, and takes the linear network's exact response in closed form from its modes, since the input is piecewise linear. While the amplifier slews, its output ramps at the slew rate with the tail current in Cc. A linear follower driven by a ramp at the same rate does the same: its output lags the ramp by about one closed-loop time constant, and Cc, Rz, the Cgd of M7 and the bias line carry what the ramp asks of them. When the ramp ends, the network settles from that state as the linear closed loop, which is the slew phase followed by the linear response. The band and the last exit are taken as the bench takes them, on samples every 0.1 ns with linear interpolation, around the output at the end of the window. The linearisation is that of 0.3 V for both edges, so the two edges differ only in their slew rate.

We chose the ramp over the textbook split, a slew at the slew rate down to the error at which the linear response's steepest slope equals the slew rate, then the linear step response from that error alone. The split scales every slow mode by the remaining error (about 120 mV at tt) and not by the whole step. The slow mode here is the bias line. `doc/stretch_benches.md` takes its kick to come from the output edge through the Cgd of the wide M7 and from the tail node through M5, both in proportion to the whole swing, and it decays with 33 ns in the model (36 to 38 ns in the scratch runs of `doc/stretch_benches.md`). In the model's response at tt the output overshoots by this mode to 0.26 mV near 60 ns, just inside the band, as the scratch runs found. The closed-loop poles at tt are at 4.8 MHz (this mode), 22 MHz and 76 MHz (real), a pair at 102 MHz with damping 0.31, and higher ones. The split gives 40.4 ns rising and 40.3 ns falling at tt, and the plain linear response to the bench's 1 ns edge gives 36.4 ns, which ignores slew. `tests/test_ota_network.py` holds the closed-form response against a transient of the same linear network in ngspice within 5 uV, for a ramp of 15 ns and for the 1 ns edge.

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
| psrr at 1 MHz | within 3 dB | 60.63 dB | 60.88 dB |
| cmrr at 1 kHz | within 3 dB | 72.03 dB (adm 56.82, acm -15.21 dB) | 72.17 dB (adm 56.87, acm -15.29 dB) |
| settling, rising edge | within 25 percent | 42.09 ns (slew 30.99 V/us) | 39.70 ns (slew 28.94 V/us) |
| settling, falling edge | within 25 percent | 41.92 ns (slew 31.76 V/us) | 39.16 ns (slew 31.71 V/us) |

The psrr, cmrr and settling figures come from the real benches at tt on the schematic netlist, `signoff sim signoff/miller_ota.toml psrr cmrr tran --corner tt --schematic -j 3 --out build/signoff_figures` (signoff 1.6c, ngspice-45), read from each bench's `run.log` in that folder and kept in `tests/fixtures/signoff_figures.toml` with the checksum of the sizing record. All four hold at the first attempt, the settling 6 and 7 percent long, so no miss is listed. The 3 dB and 25 percent bounds catch a factor of 2 in either rejection (6 dB) or in the settling, and a rejection of the wrong sign.

The start-up devices M16 to M18 are left out of the current check. They are off in operation, and M17 (0.15 by 10 um) lies outside the tables.
