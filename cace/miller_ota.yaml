# CACE datasheet of the Miller OTA from the project's own benches.
# cace/make_datasheet.py writes the datasheet that CACE runs into build/cace. It fills each spec
# entry's limits from the row of signoff's configuration that the entry names under `limits`,
# which is a row of signoff/miller_ota.limits.toml or one of our own rows in signoff/miller_ota.toml.
name: miller_ota
description: Two-stage Miller OTA with its own beta-multiplier bias, as a follower at 0.3 V with 2 pF
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  license: Apache 2.0

# make_datasheet.py sets root to the project's root as seen from the written datasheet.
paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace/netlist
  templates: build/cace/templates
  scripts: cace/scripts
  runs: build/cace/runs
  documentation: build/cace/doc

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
  vss:
    description: Ground
    type: ground
    direction: inout
  inp:
    description: Non-inverting input
    type: signal
    direction: input
  inn:
    description: Inverting input
    type: signal
    direction: input
  out:
    description: Output
    type: signal
    direction: output

default_conditions:
  vdd:
    display: Supply
    unit: V
    typical: 1.2
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27

parameters:
  supply_current:
    display: Supply current
    description: Current drawn from vdd, bias cell included, as a follower at 0.3 V
    spec:
      idd:
        display: Supply current
        limits: supply_current
      out_v:
        display: Output voltage
        unit: V
    tool:
      ngspice:
        template: tb_op.sch
        variables: [idd, out_v]
        spiceinit_path: cace/spiceinit
    conditions: &grid
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.08, 1.2, 1.32]

  loop_gain:
    display: Loop gain
    description: Loop gain of the follower with 2 pF through Tian's probe
    spec:
      dc_gain_db:
        display: DC gain
        limits: dc_gain
      gbw:
        display: Unity-gain frequency
        limits: gbw
      pm_deg:
        display: Phase margin
        limits: phase_margin
    tool:
      ngspice:
        template: tb_loop.sch
        variables: [dc_gain_db, gbw, pm_deg]
        spiceinit_path: cace/spiceinit
    conditions: *grid

  # The fit's p2 and zero, each in a parameter of its own on the loop bench. Where the fit leaves
  # one unnamed, the parameter has no value for that condition set, and loop_fit.txt says why.
  loop_p2:
    display: Second pole
    description: Second pole of the loop gain from the rational fit of naspole.loop_fit
    spec:
      p2:
        display: Second pole
        unit: MHz
      p2_pair:
        display: Second pole is a complex pair
      p2_damping:
        display: Damping of the pair
    tool:
      ngspice:
        template: tb_loop.sch
        variables: [null, null, null]
        script: loop_fit.py
        script_variables: [p2, p2_pair, p2_damping]
        spiceinit_path: cace/spiceinit
    conditions: *grid

  loop_zero:
    display: Zero
    description: Lowest zero of the loop gain from the rational fit of naspole.loop_fit
    spec:
      zero:
        display: Zero
        unit: MHz
      zero_lead_deg:
        display: Phase of the zero at the unity-gain frequency
        unit: deg
    tool:
      ngspice:
        template: tb_loop.sch
        variables: [null, null, null]
        script: loop_fit.py
        script_variables: [zero, zero_lead_deg]
        spiceinit_path: cace/spiceinit
    conditions: *grid

  step_response:
    display: Step response
    description: Follower with 2 pF, a step from 0.3 to 0.6 V and back, and the loop gain over the step from a DC sweep
    spec:
      step_gain_db:
        display: Least loop gain over the step
        limits: step_gain
      slew_rise:
        display: Slew rate, rising
        limits: slew
      slew_fall:
        display: Slew rate, falling
        limits: slew
      settle_rise:
        display: Settling to 0.1 percent, rising
        limits: settling
      settle_fall:
        display: Settling to 0.1 percent, falling
        limits: settling
      error_high:
        display: Static error at 0.6 V
        unit: mV
      error_low:
        display: Static error at 0.3 V
        unit: mV
      pbias_kick_rise:
        display: Kick of pbias, rising edge
        unit: mV
      pbias_kick_fall:
        display: Kick of pbias, falling edge
        unit: mV
    tool:
      ngspice:
        template: tb_tran.sch
        # The ends of the 40 dB window are in the data but not read, because the bench can't
        # measure the high end where the window closes below the step (cace/README.md).
        variables: [step_gain_db, null, null, slew_rise, slew_fall, settle_rise, settle_fall,
                    error_high, error_low, pbias_kick_rise, pbias_kick_fall]
        spiceinit_path: cace/spiceinit
    conditions: *grid

  psrr:
    display: Supply rejection
    description: Supply rejection of the follower with 2 pF
    spec:
      psrr_1mhz_db:
        display: Supply rejection at 1 MHz
        limits: psrr
      psrr_dc_db:
        display: Supply rejection at 10 Hz
        unit: dB
    tool:
      ngspice:
        template: tb_psrr.sch
        variables: [psrr_1mhz_db, psrr_dc_db]
        spiceinit_path: cace/spiceinit
    conditions: *grid

  cmrr:
    display: Common-mode rejection
    description: Common-mode and differential gain of the open-loop OTA at 1 kHz with 2 pF
    spec:
      cmrr_db:
        display: Common-mode rejection at 1 kHz
        limits: cmrr
      adm_db:
        display: Differential gain at 1 kHz
        unit: dB
      acm_db:
        display: Common-mode gain at 1 kHz
        unit: dB
    tool:
      ngspice:
        template: tb_cmrr.sch
        variables: [cmrr_db, adm_db, acm_db]
        spiceinit_path: cace/spiceinit
    conditions: *grid

  noise:
    display: Input noise
    description: Input-referred noise density of the follower with 2 pF
    spec:
      vn_1mhz:
        display: Input noise at 1 MHz
        limits: noise
      vn_10khz:
        display: Input noise at 10 kHz
        unit: nV/rtHz
    tool:
      ngspice:
        template: tb_noise.sch
        variables: [vn_1mhz, vn_10khz]
        spiceinit_path: cace/spiceinit
    conditions: *grid

  offset:
    display: Systematic offset
    description: Input offset of the follower without mismatch
    spec:
      vos:
        display: Systematic offset
        limits: offset_systematic
    tool:
      ngspice:
        template: tb_offset.sch
        variables: [vos]
        spiceinit_path: cace/spiceinit
    conditions: *grid

  # One run for each seed, as signoff draws its 40 samples with seeds 1 to 40, and the runs of one
  # temperature are read as one set for the sample standard deviation.
  offset_mismatch:
    display: Offset under mismatch
    description: Input offset of the follower over 40 fixed-seed mismatch samples
    spec:
      vos_sigma:
        display: Offset sigma
        limits: offset_sigma
    tool:
      ngspice:
        template: tb_offset_mismatch.sch
        variables: [vos]
        collate: seed
        script: sigma.py
        script_variables: [vos_sigma]
        spiceinit_path: cace/spiceinit
    variables:
      vos:
        display: Offset
        unit: V
    plot:
      offset_histogram:
        type: histogram
        xaxis: vos
        grid: true
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.2]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20,
                    21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]

  # Plots over temperature, one curve for each corner at 1.2 V. CACE draws a curve for each set of
  # the other conditions, so the full grid would give fifteen. These have no spec entries of their own.
  supply_current_plot:
    display: Supply current at 1.2 V
    description: Supply current over temperature at each corner
    tool:
      ngspice:
        template: tb_op.sch
        variables: [idd, null]
        spiceinit_path: cace/spiceinit
    variables:
      idd:
        display: Supply current
        unit: A
    plot:
      supply_current_vs_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: idd
        grid: true
    conditions: &corners
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.2]

  loop_gain_plot:
    display: Loop gain at 1.2 V
    description: DC gain, unity-gain frequency and phase margin over temperature at each corner
    tool:
      ngspice:
        template: tb_loop.sch
        variables: [dc_gain_db, gbw, pm_deg]
        spiceinit_path: cace/spiceinit
    variables:
      dc_gain_db:
        display: DC gain
        unit: dB
      gbw:
        display: Unity-gain frequency
        unit: Hz
      pm_deg:
        display: Phase margin
        unit: deg
    plot:
      dc_gain_vs_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: dc_gain_db
        grid: true
      gbw_vs_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: gbw
        grid: true
      phase_margin_vs_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: pm_deg
        grid: true
    conditions: *corners
