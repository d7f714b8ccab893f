# Hand-over views

The Miller OTA is handed over as four views of one block. Each stands for the signed-off layout and is checked against it or against the schematic that the layout matches.

| view | file | what it is for | made by | checked by |
|---|---|---|---|---|
| symbol | `xschem/miller_ota.sym` | placing the block in a schematic | written in xschem's format, not generated | every bench instantiates it, and the pin-order test |
| LEF abstract | `build/lef/miller_ota.lef` | placing and routing the block | `layout/lef.py` from the GDS | signoff's lef check, and the pin-order test |
| Verilog-A model | `veriloga/miller_ota.va` with `veriloga/miller_ota.models.spice` | system simulation | `veriloga/generate.py` from the sizing record and a CI run | the comparison with the extracted netlist below |
| datasheet | `doc/miller_ota_datasheet.md` | the block's figures over corners | CACE and signoff (see the README) | every figure names the run that made it |

## Pins

The symbol, the LEF abstract and the Verilog-A module give the same pins in the same order, which is also the order of the schematic's pin instances, the `.subckt` line of its netlist and the `ports` of the cell in `signoff/miller_ota.toml`. `tests/test_pins.py` holds the symbol, the LEF, the schematic, the netlist and the configuration to one another and fails on a pin that any of them lacks. The module's order is held only by the comparison below, whose decks connect it by position.

| pin | direction | LEF use |
|---|---|---|
| vdd | inout | POWER |
| vss | inout | GROUND |
| inp | input | SIGNAL |
| inn | input | SIGNAL |
| out | output | SIGNAL |

## LEF abstract

`layout/lef.py` reads the drawn GDS in KLayout and writes `build/lef/miller_ota.lef`, and `make views` runs it after the layout script. The abstract is MACRO miller_ota of CLASS BLOCK with its origin at the lower left corner of the cell's bounding box, where the layout script puts it, and a SIZE equal to that box, 87.56 by 51.135 um.

Each pin is the whole merged shape of metal under its text label in the top cell, written as rectangles on the label's layer. The pins come in the symbol's order with the symbol's directions. The vdd pin is the Metal1 of the PMOS sources' tap ring with the source straps joined to it, and the vss pin the Metal1 of the sinks' tap ring. The rest of the supply nets' metal and every other piece of metal from Metal1 to TopMetal2 is obstruction on its own layer. The pins of the kit's PCells inside the subcells are not read.

| pin | layer | DIRECTION | USE |
|---|---|---|---|
| vdd | Metal1 | INOUT | POWER |
| vss | Metal1 | INOUT | GROUND |
| inp | Metal2 | INPUT | SIGNAL |
| inn | Metal2 | INPUT | SIGNAL |
| out | Metal2 | OUTPUT | SIGNAL |

The script writes no file where a pin of the symbol has no label or a label has no metal under it, where a label names no pin of the symbol, where two labels of one name sit on different shapes, or where two pins share a shape.

signoff's lef check judges the abstract against the GDS in every CI run. It holds the size, each pin on its own net's metal and all metal under a PIN or an obstruction. It does not judge the order of the pins, which the pin-order test holds, together with the directions and uses against the symbol.

## Verilog-A model

### What it models

The model is the OTA as a designer uses it at system level. It takes the block's pins in the same order and draws its supply current from vdd to vss.

- The input pair sees the differential input plus the offset and an input-referred noise source with a white and a 1/f part.
- The first stage is a transconductance into Cc with the resistance that sets the dc gain, so Cc and that resistance make the dominant pole. Its current is limited smoothly to the tail current, with a lower limit on a rising output, where the tail source loses drain voltage as the tail node climbs (the section Slew of the prediction model's notes).
- The second pole is a pole pair with its natural frequency and damping, followed by the zero.
- The output stage drives the output pin as a stiff source. It can source the current of M7 less what Cc takes on a rising edge, and sink 1 mA, more than any load of the specification asks.
- The first stage's output is held between the rails' limits, so the output swings between `swing_low` above vss and `swing_high` below vdd and recovers from a clamp without a long wind-up.

The model leaves out the supply and common-mode rejection, the start-up of the bias cell, mismatch and the input capacitance. Its poles do not move with the load. They are those of the 2 pF of the specification, on which every bench runs.

### How it is made

`veriloga/generate.py --run CLONE/build/signoff/miller_ota --commit HASH` reads the run logs of a CI clone's sign-off and copies the figures that the model takes into `veriloga/miller_ota.figures.toml`, with the sha256 of the sizing record. It then writes the module with the parameters of tt as its defaults, and a model card for each corner of the configuration into `veriloga/miller_ota.models.spice`. Without `--run` it writes both from the committed figures. The committed figures come from the CI run at 61571d6, the run of the README's Results, on the same sizing record. `tests/test_behaviour.py` fails where the committed model or cards differ from what the generator writes, or where the figures come from another record.

| parameter | source |
|---|---|
| `gain_db` | the loop bench's dc gain at the corner |
| `p1_hz`, `p2_hz` | solved so that the model's loop crosses unity at the loop bench's GBW with its phase margin |
| `p2_damping`, `zero_hz` | the sizing record's prediction at the corner's grid point |
| `offset_v` | the offset bench at the corner |
| `cc` | the record's choice `compensation_pf` |
| `rise_current` | the tran bench's rising slew at the corner times Cc |
| `fall_current` | the op bench's supply current times the share of M5 among the record's PMOS source units (6 of 26) |
| `source_current` | the share of M7 (18 of 26) less `rise_current` |
| `supply_current` | the op bench's supply current |
| `swing_low`, `swing_high` | the ends of the tran bench's 40 dB window of the follower |
| `noise_white`, `noise_flicker` | the noise bench at 10 kHz and 1 MHz, split into a white and a 1/f part |

The loop bench's own fit finds no pole pair or no zero at six of the corners, so the pair's damping and the zero come from the prediction model, which gives them at every grid point. The pair also stands for the higher poles that a single pair leaves out. At tt it lies at 108 MHz, below the loop bench's fitted pair at 132.6 MHz, because the model's loop needs their phase at the crossing.

The two corners at 1.08 V get no card. Their step's top of 0.6 V lies above the follower's 40 dB window, so the run gives no upper end of the window there (doc/crossings.md).

### Using it

OpenVAF compiles the module: `make build/veriloga/miller_ota.osdi` runs `openvaf veriloga/miller_ota.va -o build/veriloga/miller_ota.osdi`. ngspice loads it with `osdi build/veriloga/miller_ota.osdi` in `.spiceinit` or a control section. A netlist includes the cards and names the corner's card.

    .include veriloga/miller_ota.models.spice
    N1 vdd vss inp inn out miller_ota_tt

The model is a view for the user's system simulation. It stands in no signed-off block and in no bench of the specification's rows.

### What checks it

`tests/test_views.py` runs three decks of our own on the model and on the RC-extracted netlist that `signoff extract` writes, each in its own folder, at tt and at ss_hot (ss, 125 degC, both passives at wcs, the slowest corner at 1.2 V). The decks take their measures from the specification's op, offset, loop, tran and noise benches, with the same load of 2 pF. `veriloga/compare_loop.spice` holds the follower at 0.3 V, prints the supply current and the offset, and breaks the loop at inn with a voltage and a current injection. `veriloga/compare_step.spice` steps the follower from 0.3 to 0.6 V and back and reads each edge's slew between 20 and 80 percent and its settling into 0.1 percent of the step. `veriloga/compare_noise.spice` reads the input-referred noise. A figure past its bound in the next section fails the test, and so does a figure that either view does not print.

The gain, GBW, phase margin, offset, supply current, noise and rising slew are parameters taken from the same run at the same corner, so their rows show that the model's structure and the loop fit give back what they were given. The falling slew, from the tail current over Cc, and the settling of both edges follow from the model's structure alone. The planted fault `model_tail_from_m7` takes the falling edge's tail current from the units of M7, and the comparison catches it on the falling slew in every CI run.

## Bounds

| figure | printed as | bound |
|---|---|---|
| dc gain | `gain_db` | 1 dB |
| unity crossing of the loop | `gbw_mhz` | 10 percent |
| phase margin | `pm_deg` | 5 deg |
| slew of each edge | `slew_rise_vus` and `slew_fall_vus` | 15 percent |
| supply current | `idd_ua` | 5 percent |
| settling of each edge | `settle_rise_ns` and `settle_fall_ns` | 20 percent |
| offset at 0.3 V | `vos_mv` | 10 percent |
| input noise at 10 kHz and 1 MHz | `noise_10khz_nv` and `noise_1mhz_nv` | 10 percent |

The bounds of the offset and the noise are ours. The offset's 10 percent is the plan's for this view, and the noise's catches a density given as a power.

## Comparison

The table is `build/views/compare.md` from the clean clone of the CI run at e99ddab, which passed with `SIGNOFF PASS` and caught the fault `model_tail_from_m7`. The difference is the model's less the extracted netlist's, in percent of the extracted figure where the bound is relative.

| corner | figure | model | extracted | difference | bound |
|---|---|---|---|---|---|
| tt | gain_db | 55.73 | 55.73 | +0.00 dB | 1 dB |
| tt | gbw_mhz | 92.93 | 92.93 | +0.00 percent | 10 percent |
| tt | pm_deg | 66.47 | 66.54 | -0.07 deg | 5 deg |
| tt | slew_rise_vus | 37.79 | 35.29 | +7.06 percent | 15 percent |
| tt | slew_fall_vus | 47.99 | 45.29 | +5.95 percent | 15 percent |
| tt | idd_ua | 211.1 | 211.1 | +0.02 percent | 5 percent |
| tt | settle_rise_ns | 25.18 | 26.74 | -5.81 percent | 20 percent |
| tt | settle_fall_ns | 24.07 | 26.29 | -8.45 percent | 20 percent |
| tt | vos_mv | 0.1131 | 0.1133 | -0.16 percent | 10 percent |
| tt | noise_10khz_nv | 72.85 | 72.85 | +0.00 percent | 10 percent |
| tt | noise_1mhz_nv | 13.2 | 13.2 | +0.00 percent | 10 percent |
| ss_hot | gain_db | 53.39 | 53.39 | -0.00 dB | 1 dB |
| ss_hot | gbw_mhz | 67.01 | 67.01 | +0.00 percent | 10 percent |
| ss_hot | pm_deg | 73.79 | 73.84 | -0.05 deg | 5 deg |
| ss_hot | slew_rise_vus | 33.53 | 33.12 | +1.22 percent | 15 percent |
| ss_hot | slew_fall_vus | 46.24 | 43.91 | +5.33 percent | 15 percent |
| ss_hot | idd_ua | 232.3 | 232.3 | +0.02 percent | 5 percent |
| ss_hot | settle_rise_ns | 31.04 | 31.79 | -2.35 percent | 20 percent |
| ss_hot | settle_fall_ns | 29.55 | 30.69 | -3.71 percent | 20 percent |
| ss_hot | vos_mv | 0.1811 | 0.1814 | -0.21 percent | 10 percent |
| ss_hot | noise_10khz_nv | 87.63 | 87.63 | -0.00 percent | 10 percent |
| ss_hot | noise_1mhz_nv | 16.29 | 16.29 | -0.00 percent | 10 percent |

Every figure lies within its bound at both corners. The gain, GBW, phase margin, offset, supply current and noise, which the model takes from the run, come back within 0.1 dB, 0.1 deg and 0.3 percent. The rising slew, whose current the model takes from the run's slew, reads 7 and 1 percent fast between the 20 and 80 percent levels. The falling slew, which the model takes from the tail current over Cc alone, reads 6 and 5 percent fast. Both edges settle 2 to 9 percent sooner in the model. We take this to be the bias line's slow mode after each edge, which the prediction model's notes find in the tail of the settling (section Settling) and which the model leaves out, but we have not run a model that has it.
