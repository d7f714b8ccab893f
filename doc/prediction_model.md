# The prediction model

`naspole predict` reads a sizing record and predicts the OTA's figures at 49 grid points: the five processes at -40, 27 and 125 degC, each with both passives at bcs, typ and wcs, at the core's 1.2 V, and four points at 1.08 V. These are ss at -40 degC with wcs passives and ff at 125 degC with bcs passives (DR14), and ss at 125 degC with wcs passives and with bcs resistors and wcs capacitors, the crossings of `doc/crossings.md` where the GBW missed. A point with split passives takes its resistors from the first corner of its name and its capacitors from the second. Each point sets its own supply for the bias cell, the operating point and the slew. It reads only the tables that `naspole tables --sizes` builds, and names the worst grid point of each figure. The sizing engine of the next release will search with this model, so the model first has to match ngspice on the OTA we have. This note explains it as a colleague would walk through it.

## Tables

Every device is looked up at its own finger width, because the lv nmos carries about 20 percent more current per width in a 9 um finger than in a 1 um one. `naspole tables --sizes sizing/miller_ota.toml` sweeps 2 um fingers for both devices and adds every finger width of the record (1 and 4.5 um for the nmos, 4 and 8.75 um for the pmos). The lengths run from 0.13 to 8 um and take in every length of the record, so the bias devices at 4.2 um and M6 at 1.2 um sit on swept lengths. Besides ID, gm, gds, gmb and the capacitances, the tables hold cdg, the drain charge's transcapacitance, and the channel's thermal and flicker noise currents sid and sfl. They also hold cfr, the outer fringe capacitance that the model puts into each gate overlap. The kit's model card sets it as `cfrw / ng`, so a device of many fingers carries the fringe of one finger in all. The table's single finger carries it whole, and `Tables.state` takes it out of every finger but one, from cgdol, cgsol and Cgg.

The same command measures the kit's rppd and cmim in ngspice at bcs, typ and wcs and at each temperature, and stores them in `passives.npz`. The rppd is measured at 0.1 V at each swept width and at lengths from 1 to 100 um, and its resistance is linear in length, so the lookup is exact in between. The cmim is measured at 1 MHz on a grid of sides from 5 to 75 um.

## Bias

The beta multiplier is solved on each grid point's own tables. M14 is the PMOS diode and carries the current I of M12. M15 copies it into the diode M13 at its own drain voltage, and M12 sits on RB with its bulk on vss, so it sees VSB = I RB. We find the current at which M12, with VGS13 minus I RB on its gate, carries exactly I, which is the notes' VGS13 - VGS12 = I RB. RB comes from the passives table at that point's corner and temperature. The zero-current state also solves the loop, so the search starts above it.

## Operating point

The OTA sits in unity feedback at 0.3 V, as in every bench. M5 and M7 copy the bias line at their own drain voltages. M6 must carry M7's current at VDS = 0.3 V, which sets `n1`. The tail voltage is 0.3 V plus the pair's VSG, which depends on the tail current and on the mirror's VGS, so those three are iterated together. Each device is then looked up at its own VGS, VDS and VSB. The pair's n-well is tied to the tail, so the pair has no body effect.

## Loop

The engine's nodal equations, `naspole.equations.miller.ota_nodes`, hold the whole small-signal network of the loop bench. Each MOS device is a two-port with gate current s (Cgg vgs - Cgd vds) and drain current (gm - s Cdg) vgs + (gds + s Cdd) vds. The nodes are the tail, the mirror, `n1`, the node between Cc and Rz, out, the bias cell's three nodes and inn, and last vdd and inp, which the loop, the poles and zeros and the noise hold at AC ground by dropping their rows and columns, so their numbers are those of the network without them (the same to the last bit at all 45 points). A bypass capacitor Cb from `pbias` to vdd joins the network where the sizing record has a cap_cmim named Cb. The committed record has none. We get the loop gain as the loop bench does, from a voltage and a current injection at inn, T = u / (1 - u). DC gain is read at 10 Hz, GBW at the first falling unity crossing, and the phase margin there.

For p2 and the zero we drive inn from an ideal source, load out with M1's gate, and take the poles and zeros of out over inn as generalized eigenvalues of the network. The bias line `pbias` and the bias cell's node `nbias` each give a real pole with a zero within 5 percent of it (1.49 and 55.5 MHz at tt). Such a doublet barely moves the loop, so it is dropped before we name p2 and the zero. At tt the second and third poles form a complex pair at 82.3 MHz with damping 0.59, and p2 is their natural frequency. The loop bench names its own p2 by the same rules (`naspole.poles`), and `doc/loop_poles.md` gives both methods.

The notes' two-node model is not enough here, because the zero of Rz lies below the crossing and the higher poles set it (DR9). The attempts below record how we got to the present network.

| attempt | model | dc gain | GBW | phase margin |
|---|---|---|---|---|
| 1 | three nodes (mirror, `n1`, out) with Rz, Cgd4, Cgd6 and M1's gate on out, tail and bias as AC ground | 56.77 dB | 54.7 MHz | 79.6 deg |
| 2 | the whole network with cdg, probed as the loop bench probes | 56.82 dB | 56.4 MHz | 71.2 deg |
| loop bench | schematic netlist, tt | 56.87 dB | 58.83 MHz | 70.8 deg |

Attempt 1 came from a scratch run of an earlier version of the model, and attempt 2 is `naspole predict` of that time. Both are at tt with the passives at typ, on the hand-sized OTA.

Attempt 1 missed the phase margin by 8.8 deg. Its operating point was right (every current, gm, gds and Cgg within 0.5 percent of an op of the schematic netlist), and its loop gain followed ngspice within 0.1 dB and 1 deg up to 20 MHz. Above that its phase lagged too little (-135 against -149 deg at 100 MHz, and -170 against -205 deg at 200 MHz). The op showed why. In saturation the drain's charge follows the gate through cdg, which is 69 fF in M1, 99 fF in M6 and 156 fF in M7, while the cgd that the tables held was below 1 fF. A scratch copy of the whole network fed with ngspice's own op values followed the loop bench's phase within 0.2 deg at 100, 200 and 500 MHz once cdg was in, and gave 57.5 MHz and 72.0 deg. Without cdg it gave 55.0 MHz and 81.8 deg. So the tables gained cdg, and the engine gained the whole network.

On the resized OTA the same network read the phase margin 4.7 deg high at tt. We compared it element by element with an op of the stamped schematic at tt, each device's gm, gds, gmb, cgg, cgd, cgs, cdd, cdg, cds, cdb, csb, its overlaps and its junctions, then fed the network with ngspice's own values and set both loop gains beside the loop bench's from 1 to 500 MHz. These were scratch runs on the record of commit 09aaf9c.

| attempt | network | GBW | phase margin | phase parts from the bench by 0.5 deg at |
|---|---|---|---|---|
| 3 | as committed, values from the tables | 57.22 MHz | 67.06 deg | 10.7 MHz |
| 3 | the same network, values from ngspice's op | 62.29 MHz | 62.47 deg | nowhere below 500 MHz (0.04 deg at most) |
| 4 | tables with the fringe of one finger per device | 62.23 MHz | 62.69 deg | nowhere below 500 MHz |
| loop bench | schematic netlist | 62.30 MHz | 62.41 deg | |

So the network was right and some values were not. The currents, gm, gds, gmb, cdg and the intrinsic capacitances agreed within 1 percent for every device but M5 (gds 3.7 percent high). The overlaps did not. The tables gave cgdol and cgsol 19 percent high in the pair (5 fingers), 43 percent high in M6 (12 fingers) and 26 percent high in M7 (30 fingers), and exact in the single-finger devices. Putting ngspice's values into one device at a time moved the phase margin by 3.9 deg for M6 and by 0.6 deg or less for any other, and putting in only the Cgd of every device gave 61.5 deg. The kit's card divides the fringe by the number of fingers, so M6 carries 1.8 fF of fringe on each overlap, where the tables gave it 12 times that. The extra 20 fF of Cgd6 sits across n1 and out without Rz. The loop gain near the crossing falls only about 7 dB a decade above the zero of Rz, so 0.45 dB too little gain there moved the crossing down by 8 percent, and the phase falls 1.5 deg per MHz there. Attempt 4 is the committed model. It follows the loop bench within 0.5 deg and 0.2 dB from 1 to 500 MHz, and `tests/test_predict.py` holds that at tt.

The drain junction of a many-finger device is still scaled by its area alone, which reads it up to 5 percent high in M7. Its effect on the phase margin is below 0.2 deg.

## Slew

The tran bench reads each edge's slew between 20 and 80 percent of its step. The tail current charges Cc and the gate-drain capacitance of M6 on both edges, and M7 must also carry it and the load on the rising edge. On a falling input M2 takes the whole tail current and the tail node follows the input to its low level, where M5 keeps its full current, so the falling edge is the tail current of the 0.3 V operating point over Cc and Cgd6.

On a rising input M2 turns off, M1 carries the whole tail current, and the tail node climbs a VSG of M1 above the output. Near the top of the step M5 keeps only about 0.2 V of drain voltage, and at tt its current falls from 30 to 24 uA there in the bench's waveforms. So `slewing_tail` finds the tail current with M1 carrying all of it at seven output levels from 20 to 80 percent of the step, and the rising edge's time between those levels is the integral of the inverse rate.

The rising edge also jumps. M6 is cut back at once, the output runs ahead of Cc by Rz times the current in Cc, and it stalls when the pair leaves its fully steered state while Cc's plate catches up. At ss_hot the stall sits 2 mV under the 80 percent level, so the bench's figure there hangs on it. We varied single parts of the schematic at ss_hot in the tran bench (scratch runs on this record):

| change at ss_hot | rising slew | falling slew |
|---|---|---|
| none | 14.82 V/us | 28.39 V/us |
| load 1.9 pF, 2.1 pF | 14.28, 19.52 V/us | 27.64, 28.87 V/us |
| Rz 3 percent shorter, longer | 15.29, 14.37 V/us | 26.57, 30.20 V/us |
| Cc 3 percent smaller, larger | 21.49, 13.94 V/us | 29.82, 26.56 V/us |

A model within a few percent of the waveform can still read that edge anywhere between these, so the rising edge at ss_hot stays a listed miss in `tests/test_predict.py` and in `signoff/pending`. We recorded four attempts against the tran bench on the schematic (the first three in scratch runs, the last the committed model).

| attempt | rising edge at tt, ss_hot, ss_cold | falling edge at tt, ss_hot, ss_cold |
|---|---|---|
| 1, both edges from the 0.3 V operating point | +10.0, +73.1, +17.1 percent | -0.9, -7.7, +1.4 percent |
| 2, the rising edge from the follower held at 0.6 V | -15.4, +22.9, -10.8 percent | as 1 |
| 3, a transient of tail, mirror, n1, Cc and out with currents from the tables | +27.9, +88.6, +8.9 percent | -6.6, -11.9, -8.3 percent |
| 4, the slewing tail integrated from 20 to 80 percent | +2.1, +49.8, +11.1 percent | as 1 |
| tran bench | 22.91, 14.82, 12.48 V/us | 25.90, 28.39, 14.67 V/us |

Attempt 2 puts M2 half on at the top, and attempt 3 keeps the capacitances of the 0.3 V operating point, among them the 216 fF gate-source capacitance of M2, which nearly vanishes once M2 turns off. Attempt 4 is within 15 percent at every edge of these corners but ss_hot's rising one, and within 12 percent at ff_room_rlow and ss_hot_rlow.

## Noise

Each device's thermal and flicker noise current flows from its drain to its source. We sum their densities at out at 1 MHz through the open-loop network and refer the sum to the input by the open-loop gain.

## Supply rejection

The psrr bench holds the follower at 0.3 V with 2 pF and AC 1 on the supply, and prints `psrr_1mhz_db`, minus the dB of v(out)/v(vdd) at 1 MHz, so it is positive when out moves less than vdd. The model drives the node vdd of the same network with 1, joins inn to out as the follower does, holds inp at AC ground and solves for out at 1 MHz (`Network.psrr`). The supply reaches the network through the sources of M5, M7, M14 and M15, their gate and drain capacitances and Cb where there is one. `pbias` follows vdd through the diode M14, so the gates of M5 and M7 largely move with their sources.

## Common-mode rejection

The cmrr bench runs the OTA open loop with 2 pF, with out held near 0.3 V at DC by a large inductor to inn, and prints `cmrr_db` = `adm_db` - `acm_db` at 1 kHz, each gain from its own AC run: plus and minus 0.5 on inp and inn for the differential gain, 1 on both for the common-mode gain. The model drives inp and inn of the same network in the same two ways, with vdd at AC ground and out loaded by the 2 pF alone, and takes out over the differential and over the common-mode input (`Network.cmrr`). Its operating point is the follower's at 0.3 V, which is where the bench's inductor holds the output. Like the bench it has no mismatch, so it gives the systematic CMRR only.

## Settling

The tran bench steps the follower's input from 0.3 to 0.6 V in an edge of 1 ns and back, and takes the last exit from a band of 0.3 mV (0.1 percent of the step) around the output's level at the end of its window of 1 us, counted from the start of the input edge. The rising and the falling edge are measured apart.

The model (`step_response` and `settling`) drives inp of the follower's network with a ramp of 0.3 V at the predicted slew rate of that edge (`slew`), or in the bench's 1 ns where the slew rate is faster, and takes the linear network's exact response in closed form from its modes, since the input is piecewise linear. While the amplifier slews, its output ramps at the slew rate with the tail current in Cc. A linear follower driven by a ramp at the same rate does the same: its output lags the ramp by about one closed-loop time constant, and Cc, Rz, the Cgd of M7 and the bias line carry what the ramp asks of them. When the ramp ends, the network settles from that state as the linear closed loop, which is the slew phase followed by the linear response. The band and the last exit are taken as the bench takes them, on samples every 0.1 ns with linear interpolation, around the output at the end of the window. The linearisation is that of 0.3 V for both edges, so the two edges differ only in their slew rate.

The figures of this paragraph are those of the hand-sized OTA. We chose the ramp over the textbook split, a slew at the slew rate down to the error at which the linear response's steepest slope equals the slew rate, then the linear step response from that error alone. The split scales every slow mode by the remaining error (about 120 mV at tt) and not by the whole step. The slow mode here is the bias line. `doc/stretch_benches.md` takes its kick to come from the output edge through the Cgd of the wide M7 and from the tail node through M5, both in proportion to the whole swing, and it decays with 33 ns in the model (36 to 38 ns in the scratch runs of `doc/stretch_benches.md`). In the model's response at tt the output overshoots by this mode to 0.26 mV near 60 ns, just inside the band, as the scratch runs found. The closed-loop poles at tt are at 4.8 MHz (this mode), 22 MHz and 76 MHz (real), a pair at 102 MHz with damping 0.31, and higher ones. The split gives 40.4 ns rising and 40.3 ns falling at tt, and the plain linear response to the bench's 1 ns edge gives 36.4 ns, which ignores slew. `tests/test_ota_network.py` holds the closed-form response against a transient of the same linear network in ngspice within 5 uV, for a ramp of 15 ns and for the 1 ns edge.

## Bypass capacitor

A record may hold a Cb from pbias to vdd, which the sizing writes where its choice `bypass_pf` is above 0. The model puts it into the network, so it reaches the loop, the settling and the supply rejection. We drew Cb as a cmim into a copy of the schematic netlist and ran the loop and tran benches at tt and ss_cold, beside the model on a copy of the record with the same Cb. `doc/bypass_study.py` makes this table.

| Cb pF | corner | phase margin deg, model / bench | settling rise ns, model / bench | settling fall ns, model / bench | pbias kick rise mV |
|---|---|---|---|---|---|
| 0 | tt | 67.62 / 67.35 | 59.2 / 57.8 | 58.7 / 52.9 | 8.79 |
| 0 | ss_cold | 77.88 / 78.54 | 78.4 / 75.6 | 77.4 / 68.3 | 7.25 |
| 0.5 | tt | 67.04 / 66.77 | 60.7 / 59.5 | 60.4 / 54.9 | 6.68 |
| 0.5 | ss_cold | 77.14 / 77.81 | 79.8 / 77.5 | 78.8 / 70.4 | 5.41 |
| 1 | tt | 66.72 / 66.45 | 61.7 / 60.3 | 61.2 / 55.9 | 5.42 |
| 1 | ss_cold | 76.75 / 77.42 | 80.5 / 78.5 | 79.5 / 71.6 | 4.33 |
| 2 | tt | 66.37 / 66.10 | 62.5 / 61.0 | 61.9 / 56.9 | 3.95 |
| 2 | ss_cold | 76.35 / 77.03 | 81.1 / 79.3 | 80.2 / 72.9 | 3.10 |
| 4 | tt | 66.07 / 65.81 | 63.0 / 61.4 | 62.3 / 57.5 | 2.57 |
| 4 | ss_cold | 76.02 / 76.70 | 81.5 / 79.7 | 80.6 / 73.8 | 1.99 |

Cb cuts the kick of the bias line to a third at 4 pF, but the kick then decays more slowly, and the settling grows by 1.7 to 4.6 ns at every value up to 4 pF on both corners. That is DR18 of the design review, pbias already carries about 1.3 pF of gate capacitance, except that no Cb up to 4 pF broke even here, not even at ss_cold. The phase margin falls by 0.3 to 1.8 deg. The model follows the bench's trend, its phase margin within 0.7 deg and its settling 1.4 to 3.7 ns long on the rising edge. So the sizing's grid holds only `bypass_pf = 0`.

## Offset

The offset prediction aims at the expected sigma of the extracted netlist, in which the kit's mismatch library draws each finger on its own. For M1 to M4 it sums the threshold, mobility, width and length terms of that library, each taken per finger and averaged over the fingers. Each device's gm and current come from its operating point, and the slope of its current with length from the tables at the swept lengths around its own. `doc/offset_extraction.md` derives the terms and finds the cause of DR12. The extraction does not raise the sigma, and the gap came from the fixed seeds.

At tt the model gives 1.368, 1.315 and 1.223 mV at -40, 27 and 125 degC. A wider draw of 300 samples on the extracted netlist, `signoff sim signoff/miller_ota.toml offset --samples 300`, read 1.346, 1.296 and 1.202 mV, and `tests/test_predict.py` holds the model within 15 percent of it at 27 degC. signoff's 40 fixed seeds read 1.157, 1.111 and 1.029 mV in the whole run of this sizing, 14 percent under the wider draw. That is within the spread of a sigma of 40 samples, which is why the check reads the wider draw. A sizing aimed at 1.8 mV as signoff reads it already allows for that spread (`doc/sizing.md`).

## Checks against ngspice

These tests in `tests/test_predict.py` compare the predictions for the committed sizes with a second simulation on the schematic netlist. The currents and capacitances come from an op of the op bench at tt and the loop gain from the loop bench at tt, both run by the test. The corner figures come from `signoff sim` runs kept as fixtures with the checksum of the sizing record, `tests/fixtures/signoff_corners.toml` for the loop and tran benches at tt, ff_room_rlow, ss_hot_rlow, ss_hot and ss_cold, and `tests/fixtures/signoff_figures.toml` for the psrr, cmrr and tran benches at tt. Each corner is compared at its grid point.

| check | limit | predicted | ngspice |
|---|---|---|---|
| drain current of M1 to M7 and M12 to M15 | within 10 percent | 17.79, 35.58 and 162.8 uA in M1, M5 and M7 | within 0.6 percent of each |
| Cgg, Cgd, Cdg and Cdd of M1 to M7 | within 5 percent | | within 2.2 percent of each |
| loop gain from 1 to 500 MHz at tt | within 0.5 deg and 0.2 dB | | 0.12 deg and 0.01 dB apart at most |
| dc gain, five corners | within 1 dB | 56.71 dB at tt | 56.76 dB at tt |
| GBW, five corners | within 10 percent | 63.8, 72.1 and 43.1 MHz | 63.9, 72.5 and 43.6 MHz at tt, ff_room_rlow and ss_hot_rlow |
| phase margin, five corners | within 2 deg | 67.6, 61.3 and 77.6 deg | 67.4, 60.8 and 77.3 deg at tt, ff_room_rlow and ss_hot_rlow |
| slew of each edge, five corners | within 15 percent | 23.4 and 25.7 V/us at tt | 22.9 and 25.9 V/us at tt, the rising edge at ss_hot a listed miss |
| offset sigma at 27 degC | within 15 percent | 1.315 mV | 1.296 mV (extracted, 300 samples) |
| psrr at 1 MHz and at 10 Hz | within 3 dB | 60.0 and 80.6 dB | 60.0 and 79.2 dB |
| cmrr at 1 kHz | within 3 dB | 75.8 dB | 75.9 dB |
| its differential and common-mode gain | within 1 and 3 dB | 56.7 and -19.1 dB | 56.8 and -19.2 dB |
| settling, rising and falling edge | within 25 percent | 59.2 and 58.7 ns | 57.8 and 52.9 ns |

Every figure that a fixture holds is read by some check, so a fixture figure moved past its check's bound fails a test. The 3 dB and 25 percent bounds catch a factor of 2 in either rejection (6 dB) or in the settling, and a rejection of the wrong sign.

The start-up devices M16 to M18 are left out of the current check. They are off in operation, and M17 (0.15 by 10 um) lies outside the tables.
