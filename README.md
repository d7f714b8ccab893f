# Naspole

Naspole turns the multistage-amplifier equations of *Electronics II, Unit 5: Multistage Amplifiers* into sized, drawn and signed-off blocks on IHP SG13G2. Its first block is `miller_ota`, a two-stage Miller OTA for a supply monitor on the 1.2 V core, and its second `brownout_comp`, the monitor's brown-out comparator (section Comparator).

## The design

The OTA has a PMOS input pair (M1, M2) in its own n-well tied to the tail, an NMOS mirror load (M3, M4), a PMOS tail source (M5), and a second stage of M6 and M7. Cc is a MIM capacitor from the first-stage output `n1` to `out`, in series with the nulling resistor Rz. A beta multiplier (M12 to M15 with RB) biases the tail and the second stage, and a start-up branch (M16 to M18) pulls the cell out of its zero-current state and turns off once `nbias` rises. The block biases itself and has no bias pin.

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.2 V core supply |
| vss | supply | ground and substrate tie |
| inp | input | non-inverting input |
| inn | input | inverting input |
| out | output | output, drives 2 pF |

Every size lives in `sizing/miller_ota.toml`, which `naspole size` writes and which is committed. `naspole stamp` writes the sizes into the xschem schematics, and the layout script reads the same file. The section Sizing below and `doc/sizing.md` explain how the sizes are chosen.

## Results

These figures come from the CI run of `.ci/run` on a clean clone of commit 61571d6, which ended `SIGNOFF PASS`. Each row is judged at the eight locked corners and our six own corners on the netlist extracted with wire resistance (`parasitics = "rc"`), and the table gives the worst case and its margin. Two of our corners are at 1.08 V (section Crossing study). The offset sigma is taken over 40 fixed-seed mismatch samples at tt, at each of -40, 27 and 125 degC. The last column gives the worst figure with the 2 um source units of the bias cell, before the crossing study's mend, from the CI run at aaba210 at the eight locked and three own corners of that time.

| row | limit | worst | where | margin | 2 um source units |
|---|---|---|---|---|---|
| dc_gain | at least 50 dB | 51.84 dB | sf_hot_rlow | 1.84 dB | 52.63 dB |
| gbw | at least 40 MHz | 51.00 MHz | ss_hot_1v08 | 27.5 percent | 49.56 MHz |
| phase_margin | at least 55 deg | 59.72 deg | ff_room_rlow | 4.72 deg | 60.1 deg |
| supply_current | at most 400 uA | 313.5 uA | ff_hot | 21.6 percent | 249.9 uA |
| offset_sigma | at most 2.5 mV | 1.49 mV | -40 degC | 1.01 mV | 1.53 mV |
| offset_systematic | within 0.5 mV | 0.22 mV | ss_hot_rlow | 0.28 mV | 0.19 mV |
| startup | at most 5 us | 1.16 us | ff_hot | 3.84 us | 0.99 us |
| startup_current | at least 50 uA | 131.6 uA | ss_cold | 81.6 uA | 139 uA |
| area | at most 6000 um2 | 4477 um2 | layout | 1523 um2 | 4302 um2 |
| startup_hold_current (ours) | at least 50 uA | 131.6 uA | ss_cold | 81.6 uA | 139 uA |
| startup_slow_current (ours) | at least 50 uA | 131.6 uA | ss_cold | 81.6 uA | 139 uA |
| startup_dip_current (ours) | at least 50 uA | 131.6 uA | ss_cold | 81.6 uA | 139 uA |
| step_gain (ours, at 1.2 V) | at least 40 dB | 44.62 dB | ss_room_rlow | 4.62 dB | 45.4 dB |
| step_gain_low_supply (ours, stretch, at 1.08 V) | at least 40 dB | 39.06 dB | ss_hot_rbcs_1v08 | -0.94 dB, listed in `signoff/pending` | |
| slew (stretch) | at least 20 V/us | 20.56 V/us | ss_cold | 0.56 V/us | 21.55 V/us |
| settling (stretch) | at most 50 ns | 57.62 ns | ss_hot_rbcs_1v08 | -7.62 ns, listed in `signoff/pending` | 37.5 ns |
| psrr (stretch) | at least 30 dB | 47.2 dB | ss_hot_rbcs_1v08 | 17.2 dB | 47.5 dB |
| cmrr (stretch) | at least 60 dB | 66.0 dB | ss_hot_rbcs_1v08 | 6.0 dB | 67.4 dB |
| noise (stretch) | at most 30 nV/rtHz | 17.1 nV/rtHz | ss_hot_1v08 | 12.9 nV/rtHz | 17.3 nV/rtHz |
| merit, GBW times 2 pF over the current | 698 MHz pF/mA at tt, 408 at the worst corner (our targets) | 881 and 471 MHz pF/mA | tt and ss_hot_rbcs_1v08 | | 885 and 523 MHz pF/mA |

DRC, LVS and extraction pass, and every planted fault below is caught. Every binding row is met. Two stretch figures miss at ss_hot_rbcs_1v08, where the tran bench's step leaves the follower's 40 dB window, and `signoff/pending` lists both with the reason. The settling at the corners of 1.2 V is 36.9 ns at the most, at ss_cold. The sizes meet every measured target of `doc/sizing.md` but the gain's 53 dB, which `signoff/pending` lists with its attempts (naspole:size:gain_margin). At tt the layout moves the systematic offset by -3.1 uV against the schematic, and `make test` fails past 0.1 mV (`naspole layout-offset`).

## Layout

`layout/miller_ota.py` draws the floorplan from the sizing record with the placement helpers of `layout/placement.py`, and `make` writes a picture to `build/miller_ota.png`. The input pair is drawn in common centroid, four units each in rows ABBA over BAAB with dummies, the mirror M3, M4 interdigitated with dummies, and the PMOS sources as units of one device. `doc/floorplan.md` tells where each device sits and why, and what the dummies and rings are tied to.

## Layout rules

`make rules` checks three rules of our own on the drawn GDS of each block, which `make` and `make test` run before signoff and which fail CI when they fail. `doc/layout_rules.md` explains them. The OTA's figures are those of the CI run at 4ccf43a, the first after the wide-line rule was mended to count two wide lines side by side and the notch of one polygon, and the comparator's those of the CI run at b8a83e8.

| rule | what holds | figure on the OTA | figure on the comparator |
|---|---|---|---|
| guard_ring | every MOS gate lies in a closed ring of its tap, ptap tied to vss around NMOS, ntap in the same n-well tied to the well's potential around PMOS | least ring margin 0.90 um, four rings | least ring margin 0.90 um, five rings |
| lu_b | every point of the N+ areas outside the n-wells lies within 20 um of a substrate tie | farthest N+ 4.125 um from a tie | farthest N+ 2.450 um from a tie |
| wide_space | the kit's wide-line spaces beside lines wider than 0.3 um (Metal1), 0.39 um (Metal2 to Metal5), 10 um and 5 um (TopMetal2) over long runs | least space 0.80 um | least space 0.68 um |

## Datasheet

`make datasheet` characterises the OTA with CACE 2.13.0, which the set-up installs from the registry into `build/venv`. Its datasheet `cace/miller_ota.yaml` runs the project's own benches op, loop, tran, psrr, cmrr, noise and offset at the five process corners, -40, 27 and 125 degC and 1.08, 1.2 and 1.32 V, on the schematic and on the netlist that signoff extracts, and the offset under mismatch with the 40 fixed seeds of signoff. The limits come from signoff's configuration. `cace/README.md` explains the parameters, the run folders and how CACE's templates are written from `xschem/` at build time. Then `naspole/datasheet.py` writes `doc/miller_ota_datasheet.md` and its plots in `doc/datasheet/` from CACE's runs and signoff's table. Every bench that the datasheet names runs in CACE, so none falls back to batch ngspice. The start-up benches stay with signoff alone.

The full grid is 555 simulations on each netlist. The committed document comes from `make datasheet` in the clean clone of the CI run at 61571d6, held to six cores with `taskset -c 2-7` while the two-core CI run of the section CI time ran on the other two, and it took 14.7 minutes of wall time. Its CPU time was not taken. At 1.08 V it finds only the step gain missed, 38.0 dB at the least at ss and 27 degC, which `signoff/pending` lists under naspole:crossings. The GBW holds there since the crossing study's mend (53.26 MHz at ss, 125 degC and 1.08 V on the schematic), and so do the slew and the settling, which the grid takes with typical passives.

`make test` runs a short form of the datasheet, every parameter once at tt, 27 degC and 1.2 V on the netlist of signoff's run, and `naspole cace-compare` then fails where a CACE figure parts from signoff's figure of the same bench by more than 1 percent.

## Hand-over views

The block is handed over as four views. The xschem symbol `xschem/miller_ota.sym` places it in a schematic. The LEF abstract `build/lef/miller_ota.lef`, which `layout/lef.py` writes from the GDS, places and routes it, and signoff's lef check judges it in CI. The Verilog-A model `veriloga/miller_ota.va`, with a model card for each corner in `veriloga/miller_ota.models.spice`, serves system simulation. `veriloga/generate.py` writes both from the sizing record and the CI run at 61571d6, OpenVAF compiles the module to `build/veriloga/miller_ota.osdi`, and `tests/test_views.py` runs it beside the extracted netlist at tt and ss_hot within the bounds of `doc/views.md`. The datasheet is the one of the section Datasheet. `tests/test_pins.py` holds the pins of the symbol, the schematic, its netlist, the LEF and the configuration in one order. `doc/views.md` describes each view, how it is made and what checks it.

## Crossing study

`make crossings` runs the op, loop and tran benches outside CI at 120 crossings on the extracted netlist, every process corner at -40, 27 and 125 degC with the resistors and the capacitors each at bcs and wcs, at 1.2 V and at 1.08 V. The crossings come from `signoff/crossings.toml` through `naspole crossings`, which checks them against the specification's ranges and picks the worst crossing of each row. `doc/crossings.md` gives every crossing's figures from the run at cace935, the mend and the attempts.

The first run found the GBW under 40 MHz at ss, 125 degC and 1.08 V with the capacitor at wcs, because the bias cell's M12 ran out of drain voltage. The PMOS source unit is now 4 um wide, and the GBW there reads 51.00 MHz. Every row holds at all 60 crossings of 1.2 V. These crossings became corners of our own:

| corner | process | temp | res | cap | vdd | why |
|---|---|---|---|---|---|---|
| ss_hot_1v08 | ss | 125 degC | wcs | wcs | 1.08 V | GBW missed there before the mend, and is least there now |
| ss_hot_rbcs_1v08 | ss | 125 degC | bcs | wcs | 1.08 V | GBW missed there before the mend |
| ss_room_rlow | ss | 27 degC | bcs | bcs | 1.2 V | the least step gain at 1.2 V |

These stay in `signoff/pending`. The tran bench's step from 0.3 to 0.6 V leaves the follower's 40 dB window at 1.08 V, because the top of the input range falls with the supply. At the two corners of 1.08 V the stretch row step_gain_low_supply takes the step gain, which misses there, and `signoff/pending` lists it out of reach after three recorded attempts. Every binding row of the OTA is met and the locked list of open items admits none of them, and DR14 holds the binding rows at the 0.3 V common mode at 1.08 V, which both corners meet. The other crossings where the step gain misses, and the stretch misses of slew and settling at 1.08 V, have rows of their own there.

## Benches

Each bench is an xschem testbench in `xschem/`, netlisted into `build/benches/` by `make views`. All but cmrr hold the OTA as a follower, at 0.3 V unless the table says otherwise.

| bench | run | figures |
|---|---|---|
| op | operating point | `idd_ua`, `out_v` |
| loop | AC loop gain with 2 pF through Tian's probe, then a rational fit of it (`doc/loop_poles.md`) | `dc_gain_db`, `gbw_mhz`, `pm_deg`, then from the fit `p2_mhz`, `p2_pair`, `p2_damping` where p2 is a pair, `zero_mhz`, `zero_lead_deg` |
| offset | operating point, with mismatch where the row asks for samples | `vos_mv` |
| startup | supply ramp of 1 us, 20 us in all | `settle_us`, `idd_end_ua` |
| startup_hold | vdd at full supply, the bias cell let go from its zero-current state, 20 us | `idd_end_ua` |
| startup_slow | supply ramp of 10 ms, 12 ms in all | `idd_end_ua` |
| startup_dip | from the operating point at full supply, a dip to `vdip` at 50 us in 10 us, held 100 us, a recovery of 1 ms and 1 ms more | `idd_before_ua`, `vdd_dip_v`, `idd_end_ua` |
| tran | a DC sweep of the input from 0 to 1.2 V, then with 2 pF a step from 0.3 to 0.6 V at 100 ns and back at 1100 ns, each edge 1 ns, over 2.1 us in fixed steps of 0.1 ns | `step_gain_db`, `linear_low_v` and `linear_high_v` where the 40 dB window holds the step, then for each edge `slew_vus` and `settle_ns` (also as `slew_rise_vus`, `slew_fall_vus`, `settle_rise_ns`, `settle_fall_ns`), `error_high_mv`, `error_low_mv`, `pbias_kick_rise_mv`, `pbias_kick_fall_mv` |
| psrr | AC on vdd with 2 pF | `psrr_1mhz_db`, `psrr_dc_db` |
| cmrr | open loop with 2 pF, `out` held near 0.3 V at DC by 1 GH to `inn`, which 1 F ties to the drive, one AC run for each gain | `cmrr_db`, `adm_db` and `acm_db` at 1 kHz |
| noise | input-referred noise with 2 pF, and an AC run on the same grid | `vn_1mhz_nv`, `vn_10khz_nv` |

`settle_us` is the last moment the supply current lies outside 10 percent of its value at 20 us. A current that ends at exactly zero settles only at the end of the run. A bias cell that never started still draws some leakage, which may settle early, so the startup_current row is the one that catches it.

Our own rows hold the supply monitor to 50 uA after a slow ramp, after dips to 0.2, 0.4 and 0.6 V, and after a start from the zero-current state with the supply already up. Only the last needs the start-up branch (at tt, ss_cold, ff_cold and sf_cold in the no_startup_hold fault run), because the bare beta multiplier restarts on a slow ramp and after a dip through its own leakage.

### The step of the tran bench

The tran bench takes the follower's loop gain from the slope s of its DC sweep as s/(1 - s). In the CI run at 61571d6 every corner of 1.2 V keeps at least 40 dB from 0.237 V (sf_hot_rlow, where M6 enters triode at a low output) to 0.675 V (ss_room_rlow, where the tail leaves saturation). A 0.3 V step fits in that window, and we step from 0.3 to 0.6 V so that the low level is the common mode of the other benches. Our own row step_gain holds the least loop gain over the step to 40 dB at every corner of 1.2 V. At 1.08 V the window closes below 0.6 V at ss, so the corners there have the stretch row step_gain_low_supply, which `signoff/pending` lists out of reach (section Crossing study).

Each edge is measured in its own window of 1 us from its input edge, by a measure that names its direction, so a rising edge can't stand in for a falling one. Slew is taken between 20 and 80 percent of the output's own swing. Settling is the last exit from a band of 0.3 mV (0.1 percent of the step) around the level at the window's end, counted from the start of the input edge, and the static error at each level is printed beside it. A measure that fails voids the run, except the two of the window's ends, which the configuration's `may_fail` lets print nothing where a level of the step lies outside the window.

For the hand-sized OTA of the previous release, slew missed at ss_cold, at 15.05 V/us rising and 17.69 V/us falling, because the tail carries only 17.3 uA there in an operating point of the schematic netlist. Settling missed there too, at 54.47 and 51.90 ns. In a scratch copy of the schematic netlist with M5 widened from 14 to 20 um, ss_cold slewed at 21.5 and 29.2 V/us and settled in 45 ns. That copy breaks the offset condition, so the resize must raise M7 with the tail current. The slow tail after each edge follows `pbias`, which the edge kicks by 7 to 10 mV in the CI run. In scratch runs the tail decayed with 36 ns at tt and 47 ns at ss_cold. At tt and ss_cold it peaks near 0.25 mV, just inside the settling band, and at ss_hot_rlow it sets the rising edge's settling. A bypass capacitor on `pbias` removes it, which helps the rising edge at ss_hot_rlow (49.4 to 31.6 ns), but it lengthens the settling at tt and ss_cold, so it does not close the row by itself. `doc/stretch_benches.md` gives every corner's figures, the checks at tt and these scratch runs.

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project. It then rebuilds the views there, or runs the named tests or command.

| fault | patch | must fail |
|---|---|---|
| cc_halved | halves Cc in the sizes file, so the stamped schematic and the drawn cmim halve and nothing else moves | phase_margin |
| offset_mirror | drops the factor 2 of the offset condition where `naspole size` writes M6, after its search, and the copy sizes, stamps and draws again | offset_systematic |
| no_startup | removes M16 to M18 from the schematic, the sizes and the layout | startup_current |
| no_startup_hold | the same patch | startup_hold_current |
| cmim_open | leaves out the TopMetal1 wire from the top plate of Cc in the layout script | lvs |
| zero_gm1 | puts Gm1 in place of Gm2 in the zero of the equation engine | the worked-example tests |
| startup_edge_only | turns M17 into a MOS capacitor from vdd to `start` in the schematic and the layout, so the start-up branch fires only on a supply edge | startup_hold_current |
| guard_ring_removed | leaves the tap out of the top side of the sinks ring in the layout script, which the kit's DRC passes | `make rules` (our own rule script) |
| model_tail_from_m7 | takes the Verilog-A model's falling-edge tail current from the units of M7, and the copy writes the model again | the model's comparison with the extracted netlist (`tests/test_views.py`) |
| inputs_swapped | swaps `inp` and `inn` at the comparator's pair in its schematic and its layout script | the comparator's out_levels |
| hysteresis_removed | writes the comparator's four loads at four fingers each in its sizes, so alpha is 1 | the comparator's hysteresis_present |
| cross_coupling_open | leaves out the Metal3 column from the gate strap of a unit of M8 in the comparator's layout script | the comparator's lvs |
| second_stage_from_pbias | gives M7 its gate from `pbias` again in the comparator's schematic and layout script, as before the power-up mend | the comparator's power_up_out_ratio |

## Comparator

`brownout_comp` watches a divided copy of the supply on `inp` against a reference on `inn`, both near 0.3 V, and pulls `out` low when the supply browns out. It has the OTA's PMOS pair M1 and M2 on the tail M5, NMOS diode loads M3 and M4 with the cross-coupled pair M8 and M9 across them, a second stage that mirrors both sides of the first into its output `o2`, and two inverters M10 to M13 from `o2` to `out`. The cross-coupled pair gives the first stage positive feedback, and its width ratio to the diodes, alpha, sets the hysteresis. In the second stage M6 copies the current of M4 and pulls `o2` down, and M19 copies that of M3 into the PMOS mirror M20 and M7, which pulls `o2` up. M6 has four times the fingers of M19, so `o2` and `out` stay low until the diode M3 carries four times the current of M4, which the first stage passes only as it flips. While the supply comes up, `out` therefore stays low until the first stage has resolved. M21, an NMOS of 0.15 by 10 um gated by `pbias`, holds `o2` low while the bias cell is still off. Once the bias runs it draws 0.28 uA at tt and at most 0.78 uA, at ff and -40 degC, in scratch op runs on the schematic with `out` high at tt and at ff and ss at -40 and 125 degC. In the run at tt M19 draws 7.0 uA through M20. RO, an rhigh bar of 0.5 by 44 um from `out` to `vss`, bleeds the charge that a supply crash can leave on `out`. Without RO, the CI run at cdd19a0 read 0.497 of vdd at ss_cold on the return from the dip to 0 V. A scratch run on its extracted netlist there showed why: `out` kept 0.36 V through the 5 us at 0 V, and nothing pulled it down until the supply was back near 0.5 V. RO reads 143 kohm at tt in a scratch op run of the bar alone, against the 130 kohm that 1360 ohm per square gives over 44 um at the model's effective width of 0.46 um, so it draws 8.4 uA with `out` high at 1.2 V. The comparator has its own instance of the OTA's bias cell with its start-up branch, drawn from the same schematic and sized by the OTA's record.

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.2 V core supply, which may sag to 1.08 V while the comparator decides |
| vss | supply | ground and substrate tie |
| inp | input | monitored voltage, a divided copy of the supply |
| inn | input | reference |
| out | output | high while `inp` lies above the lower trip point after having passed the upper one, low once it falls below the lower one and while the supply comes up until the first stage has resolved, drives 50 fF |

`xschem/make_brownout_comp.py` writes the schematic `xschem/brownout_comp.sch`, and `naspole stamp brownout_comp` writes the sizes of `sizing/brownout_comp.toml` into it. The sizes were chosen from the plan's budgets in scratch runs at the comparator's corners, since the engine does not size the comparator yet. The pair is 72 by 0.5 um. The loads, M6 and M19 are fingers of 1 by 2 um, three for each diode, five for each cross-coupled device, so alpha is 5/3, four for M6 and one for M19. M5 is three units of the OTA's PMOS source, 24 uA at tt, and M20 and M7 are one unit each. Loads of 1 by 1 um spread the hysteresis over the corners by 1.51 to 1 in a scratch run. `tests/test_comparator.py` holds the record to alpha in whole fingers and to the rule of DR19 as the second stage is drawn now, M6 at least twice M19 in fingers for each finger of M7 over M20.

The benches in `xschem/brownout_comp/` come from `make_benches.py` there. op prints the larger supply current of the two output states, with `inp` 80 mV above and below `inn`. hyst ramps `inp` from 80 mV below `inn` to 80 mV above and back in 20 us each way and reads both trip points where `out` crosses half the supply, and the first stage's flips where `n1a` and `n1b` cross. delay finds the lower trip point with the same ramp at its own corner, then steps `inp` in 1 ns from 80 mV above `inn` to 20 mV past the lower trip point and back to 20 mV past the upper one. It fails its measures where `out` does not move to the rail that the input calls for, and prints the settled output's distance from that rail. The start-up benches drive `inp` with a quarter of vdd through an ideal divider against 0.25 V on `inn` and void the run where `out` does not end high. At 1.08 V that leaves `inp` 20 mV above `inn`, 2.68 mV past the upper trip point at ss_hot_1v08 after extraction in the signoff run named below. power_up watches the supply as the monitor does, with `inp` at 0.3/1.1 of vdd behind 10 kohm and `inn` at min(0.3 V, 0.3 vdd) through 1 kohm, so the rising threshold lies near 1.14 V of supply. It ramps the supply from rest in 300 ns, 1 us, 3 us and 30 us, and after a first ramp takes it down in 100 ns to 0, 0.2 and 0.3 V, holds it there for 5 us and brings it back in 1 us and then in 10 us. It prints the largest `out`/vdd while vdd rises from 0.5 V to 1.1 V, or to 1 mV under the top at 1.08 V, in steps of at most 5 ns. `tests/test_power_up_measure.py` runs the bench unchanged on stand-ins that set `out` to a fraction of vdd, and holds it to reading only rising supplies inside that window, to keeping the greatest of two windows in either order, and to failing where the supply never reaches the window.

`layout/brownout_comp.py` draws the comparator with the OTA's placement helpers, and `make` writes the picture below to `build/brownout_comp.png` (`doc/brownout_comp_layout.png` is that picture at e1d9e7e). The pair is in common centroid over two rows with dummies, as in the OTA, and M3, M4, M8 and M9 share one row in common centroid about a middle dummy, because alpha is a ratio of those devices. The bias cell, the second stage and the inverters lie beside them, each MOS group in a closed guard ring of its tap, and RB and RO run along the bottom. The cell is 57.51 by 32.73 um, 1882.0 um2. `doc/floorplan.md` tells where each device sits.

![The comparator's layout](doc/brownout_comp_layout.png)

`signoff/brownout_comp.toml` includes the locked limits and adds our own corners, ss at 125 and -40 degC with wcs passives and ff at 125 degC with bcs at 1.08 V, ss at 27 degC at 1.2 and 1.08 V (DR23), and ss at 85 degC at 1.2 V, where scratch runs put the hysteresis's peak. Every row is judged on the netlist that Magic extracts with wire resistance, and trip_offset_sigma and hysteresis_samples over 40 fixed-seed mismatch samples at tt at -40, 27 and 125 degC. Every simulation runs at reltol=1e-4, because at ngspice's default two Monte Carlo samples of the hyst bench stopped on a time step too small at `out`. The table gives each row's range over the 14 corners in a `signoff run` of the comparator at e1d9e7e and where the worst lies, beside the range on the schematic from `signoff sim --schematic` runs of each bench at the same commit. That run ended `SIGNOFF PASS`. The Monte Carlo rows' range is that of the three sigmas and of the 120 samples.

| row | kind | limit | after extraction | worst at | schematic |
|---|---|---|---|---|---|
| hysteresis | stretch, locked | 20 to 40 mV | 24.24 to 35.70 mV | ff_hot and ss_warm | 24.10 to 35.47 mV |
| delay_fall | stretch, locked | at most 50 ns | 12.54 to 20.18 ns | ss_hot_1v08 | 10.53 to 17.19 ns |
| delay_rise | stretch | at most 50 ns | 23.38 to 33.27 ns | ss_hot_1v08 | 20.35 to 28.93 ns |
| hysteresis_present | binding | at least 10 mV | 24.24 to 35.70 mV | ff_hot | 24.10 to 35.47 mV |
| power_up_out_ratio | binding | at most 0.5 | 0.0002 to 0.0166 | sf_cold | 0.0001 to 0.0155 |
| out_levels | binding | at most 50 mV | 3.20 to 9.36 mV | ss_hot_rlow | 2.99 to 8.96 mV |
| supply_current | binding | at most 150 uA | 33.82 to 83.51 uA | ff_hot | 33.85 to 83.69 uA |
| startup | binding | at most 5 us | 0.914 to 1.04 us | ss_hot_1v08 | 0.911 to 1.03 us |
| startup_current | binding | at least 10 uA | 32.59 to 82.25 uA | ss_cold_1v08 | 32.63 to 82.42 uA |
| startup_hold_current | binding | at least 10 uA | 32.59 to 82.25 uA | ss_cold_1v08 | 32.63 to 82.42 uA |
| trip_follow | binding | at most 3 mV | 0.107 to 0.310 mV | ff_hot | 0.089 to 0.296 mV |
| trip_center | binding | -3 to 3 mV | 0.055 to 0.314 mV | ff_hot | 0.051 to 0.299 mV |
| trip_offset_sigma | binding | sigma at most 2.5 mV | 0.821 to 0.853 mV | tt, -40 degC | 0.832 to 0.848 mV |
| hysteresis_samples | stretch | 20 to 40 mV in every sample | 24.49 to 34.83 mV | tt, -40 degC, sample 39 | 23.70 to 33.79 mV |
| area | binding | at most 3000 um2 | 1882.0 um2 | the bounding box | no layout |

Every row is met after extraction. The hysteresis spreads 1.47 to 1 over the corners and peaks at ss_warm. At tt the falling edge is 2.3 ns and the rising edge 3.3 ns slower than on the schematic. The rising edge waits for M19 to pull the gates of the mirror M20 and M7 down, and is 10.4 to 13.1 ns slower than the falling one at each corner. out_levels reads the high level, which RO's current through M13 holds 4.45 mV under vdd at tt. power_up_out_ratio is greatest at sf_cold, 8.6 mV of `out` at 0.52 V of supply early on the 300 ns ramp, before the bias cell starts. In this run ngspice's operating point for startup_hold at ss_cold converged only by its transient fallback, which signoff notes without failing the run. `naspole layout-offset --row trip_center` sets the extracted trip-point centre beside the schematic's of `tests/fixtures/comparator_center.toml`, and `make test` fails where the layout moves it at tt by more than 0.1 mV. In the signoff run it moves the centre at tt by +2.0 uV, and by at most 16.5 uV at the other corners. In the same run signoff caught the four faults of the section Planted faults, inputs_swapped on out_levels, whose runs at all 14 corners find the output at the wrong rail and give no value, hysteresis_removed on hysteresis_present (0.62 to 1.26 mV), cross_coupling_open on lvs, and second_stage_from_pbias on power_up_out_ratio at 12 of the 14 corners, up to 0.995.

## Equation engine

`naspole.equations` holds the equations of *Electronics II, Unit 5: Multistage Amplifiers* as sympy functions, which take numbers and symbols alike.

| module | contents |
|---|---|
| miller | the two nodal equations of the two-stage amplifier solved for the transfer function, with an optional Rz, its zero and poles, the notes' pole approximations and omega_t = Gm1/Cc |
| stages | the gain of a stage between source and load, a cascade of n stages, and the corners of n stages |
| octc | open-circuit time constants of the CS and CE stages, the cascodes and the pairs CC-CE, CD-CS, CC-CB, CD-CG and Darlington |
| offset | the systematic-offset condition, solved for any one ratio, and the branch currents |
| bias | the beta multiplier's current and resistor, and gm of a device it feeds |
| square_law | square-law device figures, only for the worked examples |

`naspole equations` computes each worked example with the engine's own functions and prints it beside the reference. The notes print every reference but the zero, which is their omega_Z = Gm2/Cc at Gm2 = 0.6 mA/V and Cc = 1 pF. The tests hold each figure within 1 percent. A0 and the CC-CE gain differ most because the notes multiply rounded factors.

```
$ naspole equations
Two-stage MOS operational amplifier, from "Analysis example of a MOS operational amplifier"
  figure            engine reference  unit    error
  ID1                   45        45  uA      0.00%
  ID2                   45        45  uA      0.00%
  ID3                   45        45  uA      0.00%
  ID4                   45        45  uA      0.00%
  ID5                   90        90  uA      0.00%
  ID6                   90        90  uA      0.00%
  ID7                   90        90  uA      0.00%
  ID8                   90        90  uA      0.00%
  VOV1                 0.3       0.3  V       0.00%
  VOV2                 0.3       0.3  V       0.00%
  VOV3                 0.3       0.3  V       0.00%
  VOV4                 0.3       0.3  V       0.00%
  VOV5                 0.3       0.3  V       0.00%
  VOV6                 0.3       0.3  V       0.00%
  VOV7                 0.3       0.3  V       0.00%
  VOV8                 0.3       0.3  V       0.00%
  VGS1                 1.1       1.1  V       0.00%
  VGS2                 1.1       1.1  V       0.00%
  VGS3                   1         1  V       0.00%
  VGS4                   1         1  V       0.00%
  VGS5                 1.1       1.1  V       0.00%
  VGS6                   1         1  V       0.00%
  VGS7                 1.1       1.1  V       0.00%
  VGS8                 1.1       1.1  V       0.00%
  gm1                  0.3       0.3  mA/V    0.00%
  gm2                  0.3       0.3  mA/V    0.00%
  gm3                  0.3       0.3  mA/V    0.00%
  gm4                  0.3       0.3  mA/V    0.00%
  gm5                  0.6       0.6  mA/V    0.00%
  gm6                  0.6       0.6  mA/V    0.00%
  gm7                  0.6       0.6  mA/V    0.00%
  gm8                  0.6       0.6  mA/V    0.00%
  ro1                222.2       222  kOhm    0.10%
  ro2                222.2       222  kOhm    0.10%
  ro3                222.2       222  kOhm    0.10%
  ro4                222.2       222  kOhm    0.10%
  ro5                111.1       111  kOhm    0.10%
  ro6                111.1       111  kOhm    0.10%
  ro7                111.1       111  kOhm    0.10%
  ro8                111.1       111  kOhm    0.10%
  A1                -33.33     -33.3  V/V     0.10%
  A2                -33.33     -33.3  V/V     0.10%
  A0                  1111      1109  V/V     0.19%
  A0_dB              60.92        61  dB      0.14%
  input_low           -2.3      -2.3  V       0.00%
  input_high           1.1       1.1  V       0.00%
  output_low          -2.2      -2.2  V       0.00%
  output_high          2.2       2.2  V       0.00%

Zero of the worked amplifier with Cc = 1 pF, from "Two-stage operational amplifier: frequency response"
  figure            engine reference  unit    error
  f_Z                95.49      95.5  MHz     0.01%

Common-collector common-emitter pair, from "Example of the gain and cutoff frequency of a pair of stages: common collector and common emitter"
  figure            engine reference  unit    error
  gm                    40        40  mA/V    0.00%
  r_pi                 2.5       2.5  kOhm    0.00%
  C_pi               13.92      13.9  pF      0.11%
  R_in                 255       255  kOhm    0.01%
  A_M                 -156      -155  V/V     0.63%
  R_mu1              3.938      3.94  kOhm    0.04%
  R_pi1              63.35      63.4  Ohm     0.07%
  R_mu2              14.14      14.1  kOhm    0.28%
  R_pi2              62.98        63  Ohm     0.04%
  tau_H              37.91      37.8  ns      0.30%
  f_H                4.198       4.2  MHz     0.05%

Common-emitter stage under the same conditions, from "Example of the gain and cutoff frequency of a pair of stages: common collector and common emitter"
  figure            engine reference  unit    error
  A_M               -61.54     -61.5  V/V     0.06%
  R_pi               1.538      1.54  kOhm    0.10%
  R_mu               251.7     251.7  kOhm    0.00%
  tau_H              524.8     524.8  ns      0.00%
  f_H                303.3       303  kHz     0.09%
```

Formulas without a printed example (the cascodes, Darlington, CC-CB, CD-CG and the beta multiplier) each have a hand calculation in the tests and an ngspice run of the same small-signal circuit that agrees within 2 percent.

## Device tables

`naspole tables` sweeps sg13_lv_nmos and sg13_lv_pmos at the five sections of cornerMOSlv.lib, at -40, 27 and 125 degC and at eleven lengths from 0.13 to 8 um, in single fingers 2 um wide. With `--sizes FILE` it adds every finger width and length of that sizing record, and with `--targets FILE` every one that a candidate of that targets file can have, so that each device is looked up at its own finger. `make tables` passes the committed targets file, which makes three nmos and three pmos finger widths and 15 lengths, 1350 ngspice decks. Each deck runs in its own folder with one thread, and sweeps VGS and VDS from 0 to 1.2 V in steps of 25 and 50 mV at VSB of 0, 0.2, 0.4 and 0.6 V. The same command measures the kit's rppd and cmim at bcs, typ and wcs and at each temperature, in nine more decks. The tables go to `build/tables`, one file per device, corner, temperature and finger width, and are never committed. `make tables` took 41 s of wall time and 4.0 CPU-minutes on this 8-core machine at commit 9482e4e, and 107 s and 3.5 CPU-minutes held to two cores with `taskset -c 0,1`. `make test` builds them from source before the tests, which read them.

`naspole.devices.lookup` reads the gm/ID tables and looks a device up in the manner of Jespers and Murmann, *Systematic Design of Analog CMOS Circuits*. It interpolates linearly in L, VDS and VSB between the two neighbouring grid points of each, then along VGS. It refuses a lookup outside the swept range of any coordinate, and a gm/ID above the curve's maximum, below which gm/ID has two VGS values.

| function | gives |
|---|---|
| `load(device, corner, temp, folder, width_um)` | the table of one finger width, after checks of its arrays |
| `at_gm_id(table, gm_id, L, VDS, VSB)` | ID/W, gm/gds, fT, Cgg/W and VGS at that gm/ID |
| `at_vgs(table, VGS, L, VDS, VSB)` | every figure per width at that VGS |
| `vgs_at_id_w(table, id_w, L, VDS, VSB)` | the VGS at which a current per width flows |
| `gm_id_at_vgs(table, VGS, L, VDS, VSB)` | gm/ID at a VGS |
| `gm_id_at_id_w(table, id_w, L, VDS, VSB)` | gm/ID at a current per width |

Figures per width are per um of the finger the sweep used. Cgg includes the gate overlaps, because the model's own cgg leaves them out. The tables also hold cdg, the transcapacitance of the drain's charge, the channel's noise currents sid and sfl, and cfr, the outer fringe of each overlap, which the kit gives a device once however many fingers it has. For the pmos every bias and figure is a magnitude. `naspole tables --plot` draws gm/ID against ID/W, gm/gds and fT for both devices at tt 27 degC, ss 125 degC and ff -40 degC. The chart below comes from the small fixed test table and is written by `build/venv/bin/python doc/make_gm_id_example.py`.

![gm/ID charts of the lv nmos at tt and 27 degC](doc/gm_id_example.png)

## Sizing

`naspole size` (or `make size`) writes the sizing record from the design choices that the record keeps: Cc, the pair's and the mirror's gm/ID, the length of each matched group, the second pole, the place of the zero, the bias current, the GBW that gm1 aims at and a bypass capacitor on `pbias`. It sizes the devices in the order of the architecture, predicts them at all 49 grid points of `naspole predict`, holds them to the targets in `sizing/miller_ota.targets.toml`, draws them with the layout script and writes the record in about 6 s. Each target names a row of the specification or of our own and the margin that the predictions keep inside the row's bound, at every grid point, at tt, or at the points of 1.2 V where the file says so. Two more targets hold the figure of merit, GBW times 2 pF over the supply current. A target that the choices miss stops it with the row, the grid point and the figure, leaving the record as it was. A target that the file marks `listed` names its row of `signoff/pending`, and its miss is printed and stops nothing. `naspole size --choices FILE --rank K` sizes the choices of another record or of candidate K of a candidates file.

`naspole search` searches the choices outside CI with scipy's differential evolution, a fixed seed and a budget of point predictions, both in the targets file. It prints how many candidates it tried and why the rest failed, by the first row each one missed or by headroom at the low supply, how many met each target, and writes its best candidates to `sizing/miller_ota.candidates.toml`. `python -m naspole.measure` (or `make measure`), also outside CI, sizes each of the best candidates into its own copy of the project under `build/measure`, draws it and runs signoff's DRC, LVS, extraction and every bench at every corner there, and holds the figures to the measured targets of the targets file. `doc/sizing.md` gives the steps, the search, its aim, the margins, the measured loop and the attempts.

The targets are those of the resize that signoff measures: 53 dB of gain, 46 MHz of GBW, 60 deg of phase margin, 340 uA, 1.8 mV of offset sigma, 0.3 mV of systematic offset, 4500 um2, 20 V/us, 50 ns, 43 dB of step_gain and the hand-sized OTA's merit, each on the extracted netlist at every corner. The committed record is the search's first candidate. Its predictions meet every target but the gain's 53.25 dB (52.74 dB at ff 125 bcs), which the targets file lists. `tests/test_size.py` fails when the committed record differs from a fresh `naspole size` of its own choices on the tables that CI builds.

`signoff/miller_ota.toml` adds six corners of our own to the eight locked ones. ss at 125 degC with typical passives and ff at 27 degC with both passives at bcs are where the first resize predicted the least GBW and phase margin, and sf at 125 degC with both at bcs is where the hand-sized OTA had its least gain (DR8). The crossing study added three more, which the section Crossing study names. `tests/test_size.py` holds the corners to the record, so that the predicted worst point of each binding row is one of them.

## Predictions

`naspole predict` (or `make predict`) reads the sizing record and the tables and prints the predicted supply current, dc gain, GBW, phase margin, second pole, zero, slew on each edge, offset sigma, input noise at 1 MHz, supply rejection at 1 MHz, common-mode rejection at 1 kHz and settling on each edge at 49 grid points, the five processes at -40, 27 and 125 degC with both passives at bcs, typ and wcs at 1.2 V, and ss -40 wcs, ff 125 bcs, ss 125 wcs and ss 125 with bcs resistors and wcs capacitors at 1.08 V. It also names the worst grid point of each figure. `doc/prediction_model.md` explains the model. On the tables of the timed 8-core CI run below it took 3.9 s for the 45 points at 1.2 V on one core.

`naspole report` (or `make report`, which `make` runs after the sign-off) sets each prediction beside the figure that the last `signoff run` measured for it, at tt and at every other corner of the run, on the netlist extracted with wire resistance. The gains in dB are compared in V/V, and the systematic offset against its row's bound. A figure more than 25 percent off at tt is a miss, and `make test` fails where a miss has no row `naspole:report:FIGURE` in `signoff/pending`. `doc/report.md` explains the errors and the largest ones at the corners. These are its rows at tt and its last lines after the CI run at 61571d6.

```
figure                corner            grid point            predicted  measured  unit       error
supply_current_ua     tt                tt 27 typ                 210.9     211.1  uA         -0.1%
dc_gain_db            tt                tt 27 typ                 55.73     55.73  dB         -0.0%
gbw_mhz               tt                tt 27 typ                 90.12     92.93  MHz        -3.0%
phase_margin_deg      tt                tt 27 typ                 70.45     66.54  deg        +5.9%
p2_mhz                tt                tt 27 typ                 139.2     132.6  MHz        +5.0%
p2_damping            tt                tt 27 typ                0.7949    0.7687             +3.4%
zero_mhz              tt                tt 27 typ                -63.53    -60.03  MHz        +5.8%
zero_lead_deg         tt                tt 27 typ                 54.82     57.14  deg        -4.1%
slew_rise_vus         tt                tt 27 typ                 40.83     35.29  V/us      +15.7%
slew_fall_vus         tt                tt 27 typ                 43.72     45.29  V/us       -3.5%
offset_sigma_mv       tt temp=27        tt 27 typ                 1.312     1.447  mV         -9.3%
offset_systematic_mv  tt                tt 27 typ               0.07604    0.1133  mV         -7.4%
noise_nv              tt                tt 27 typ                 13.26      13.2  nV/rtHz    +0.4%
psrr_db               tt                tt 27 typ                 69.52     69.14  dB         +4.5%
cmrr_db               tt                tt 27 typ                  88.4     89.15  dB         -8.3%
settle_rise_ns        tt                tt 27 typ                 28.09     26.73  ns         +5.1%
settle_fall_ns        tt                tt 27 typ                 27.76     26.29  ns         +5.6%
step_gain_db          tt                tt 27 typ                 50.91     50.64  dB         +3.1%

Misses at tt, more than 25% off
  none
7 of 18 figures lie within 10% at every place, our own goal, which gates nothing
```

The phase margin here is the extracted netlist's, which the layout lowers by about 3 deg. On the schematic the model is within 2 deg at every corner that `tests/test_predict.py` holds. The rising slew at tt reads 15.7 percent high on the extracted netlist, and `naspole:predict:slew_ss_hot` lists the corners where it reads past 15 percent on the schematic. Over the grid the model puts the least dc gain at sf, 125 degC and bcs (51.97 dB), the most current at ff, 125 degC and bcs (312.6 uA), the least GBW at ss, 125 degC, wcs and 1.08 V (49.67 MHz) and the least phase margin at ff, 27 degC and bcs (63.5 deg).

## Set-up

The project needs `signoff`, the project's sign-off command, together with ngspice, xschem, KLayout, Magic, Netgen, OpenVAF (`openvaf`, which compiles the Verilog-A model), the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11. Only a last line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine these two commands are all that is needed:

    make        # size, stamp, netlist, draw and sign off both blocks on the default specification, then print the OTA's report
    make test   # sweep the device tables, run the tests, sign off both blocks without stamping, check the report and run the datasheet at tt

Both make a virtual environment in `build/venv` and install the Python packages of `pyproject.toml` there from the registry: sympy, numpy, matplotlib, scipy (for `naspole search`), pytest, and CACE 2.13.0 with PyYAML (for the datasheet). `make test` leaves the committed schematics alone, because a test compares them with a fresh stamp. It fails where our layout rules fail, where the Verilog-A model parts from the extracted netlist past the bounds of `doc/views.md`, where the report finds a miss at tt without its row in `signoff/pending`, where the layout moves the offset at tt by more than 0.1 mV, and where CACE's short run fails or parts from signoff by more than 1 percent. `.ci/run` installs the Debian packages it needs, makes a `~/.xschem` folder for xschem, calls `make test` and prints `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| naspole/ | the Python package (equation engine, device tables and lookups, predictions, sizing, the search of the choices, stamp, the loop bench's fit, the pole-zero analysis, the report, the layout offset check, the comparison of CACE with signoff, the datasheet document, the Verilog-A model's parameters and its comparison with the extracted netlist, our own ngspice runs, sense check, command line) and our own layout rule script in rules/ |
| cace/ | the CACE datasheet, the writers of its templates and of its limits, the check of its runs and its scripts |
| sizing/ | the sizes of every device, the OTA's written by `naspole size` and the comparator's chosen from its budgets |
| xschem/ | schematics, symbols and testbenches with their netlist rules, the comparator's benches in brownout_comp/, and the generators of the comparator's schematic and benches |
| layout/ | the floorplan script, its placement helpers, the LEF writer and their make rules |
| veriloga/ | the Verilog-A model, its model cards, the figures and generator they come from, and the decks that compare it with the extracted netlist |
| signoff/ | the sign-off configuration of each block, the locked limits and the open items |
| doc/ | design notes and the table of the design review |
| tests/ | tests, with our own inputs in cases/ and patches in faults/ |

## CI time

We timed `bash .ci/run` with an empty HOME on a clean clone on this 8-core machine, with the tables built from source and every corner of the configuration. The CI run of the section Results is the one at 61571d6, which brought in the crossing study's three corners and the wider source units and ended with `SIGNOFF PASS`, the report without a miss at tt and the layout's offset within its limit. There the tables hung on `naspole/size.py`, which the offset_mirror fault patches, so that fault's copy swept them again. At 8f1f57c, which took that prerequisite back out and changed nothing else that CI runs, it passed again on eight cores and held to two with `taskset -c 0,1`. On eight cores the install took 1.0 minute, the tables 2.8, pytest 3.4, the layout and signoff 4.5, and CACE's short run with the report 1.4. The two-core run at 61571d6 shared the machine with `make datasheet` on the other six cores.

At 0907274 CI also builds the LEF and the Verilog-A model, compares the model with the extracted netlist, runs the mended wide-line rule, and signs off the comparator on its schematic at its 14 corners with its two faults. It passed on eight cores in 943 s, alone on the machine, and held to two with `taskset -c 0,1` in 2300 s, while other work of at most two processes ran on the machine and was not kept off those two cores. Of the eight-core run, pytest took 4.8 minutes, the OTA's spec 2.5 and its faults 1.9, and the comparator's spec 0.6 and its faults 1.0.

At 7836249 CI also draws the comparator, runs its rows on the extracted layout at its 14 corners with its two Monte Carlo rows of 40 samples at three temperatures, and plants its three faults. It passed on eight cores in 1437 s, alone on the machine, and held to two with `taskset -c 0,1` in 3030 s, alone on the machine. That was past the budget of 45 minutes. Of the eight-core run, pytest took 5.9 minutes, the OTA's spec 2.9 and its faults 2.2, and the comparator's spec 3.8 and its faults 2.6. The comparator's spec took 972 s of the two-core run, and 834 s held to two cores in a run of its own with the same benches. Most of it goes to the 120 runs of the hyst bench for the Monte Carlo rows, about 8 s each on the extracted netlist on one core.

At b8a83e8 CI also runs the comparator's power_up bench at its 14 corners and plants its fourth fault, second_stage_from_pbias, whose copy runs that bench again. It passed on eight cores in 1115 s and held to two with `taskset -c 0,1` in 2173 s, each alone on the machine, so two cores now meet the budget of 45 minutes. Of the eight-core run, pytest took 3.2 minutes, the OTA's spec 1.4 and its faults 1.2, and the comparator's spec 4.1 and its faults 5.1. Of the two-core run, the comparator's spec took 683 s and its faults 543 s. Both runs used less CPU time than those at 7836249 with more work, 85.7 and 62.4 minutes against 109.2 and 92.1, so the machine ran faster that day, which we did not check by timing 7836249 again.

The commit before the crossing study's work, 3d21c3d, passed in 747 s and 49.0 CPU-minutes on eight cores on the same machine on the same day. The runs of earlier releases below were faster on their own day, 362 s at d894dd5, and 3d21c3d's tables alone took 2.2 minutes here against the 41 s that the section Device tables gives for 9482e4e, so the machine is slower today and the earlier rows do not compare with the new ones.

| commit | cores | wall time | CPU time |
|---|---|---|---|
| b8a83e8 | 8 | 1115 s | 85.7 minutes |
| b8a83e8 | 2 | 2173 s | 62.4 minutes |
| 7836249 | 8 | 1437 s | 109.2 minutes |
| 7836249 | 2 | 3030 s | 92.1 minutes |
| 0907274 | 8 | 943 s | 69.3 minutes |
| 0907274 | 2 | 2300 s | 67.7 minutes |
| 8f1f57c | 8 | 785 s | 52.0 minutes |
| 8f1f57c | 2 | 1717 s | 50.5 minutes |
| 61571d6 | 8 | 974 s | 71.7 minutes |
| 61571d6 | 2 | 2247 s | 67.7 minutes |
| 3d21c3d | 8 | 747 s | 49.0 minutes |
| d894dd5 | 8 | 362 s | 23.4 minutes |
| d894dd5 | 2 | 734 s | 21.2 minutes |
| 92b6716 | 8 | 405 s | 22.3 minutes |
| 92b6716 | 2 | 720 s | 20.7 minutes |
| d75b3a6 | 8 | 329 s | 25.0 minutes |
| aaba210 | 8 | 291 s | 24.4 minutes |
| d1bb4bb | 8 | 255 s | 21.1 minutes |
| d1bb4bb | 2 | 526 s | 16.1 minutes |

The search, the measuring loop and the crossing study run outside CI (DR17). The budget is 45 minutes on two cores.
