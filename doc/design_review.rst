Design review findings
======================

This is the project's table of the findings in *Design review of the plan* (DR1 to DR7, DR8 to DR13 of its second round, DR14 to DR18 of its third and DR19 to DR23 of its fourth) and of the cases in *Cases from a second review of the plan* that held for our design, with one finding of our own at the end. Figures named "CI run" come from the ``signoff run`` inside the timed ``.ci/run`` of the README. Figures named "scratch run" come from ngspice runs made while picking the sizes or probing a case, on a plain netlist or a copy of the schematic netlist, and are not in the repository.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 34 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - GBW under 40 MHz at tt and ss_hot with a 10/1 input pair
     - serious
     - M1 and M2 are 35/1 um and give gm1 = 222 uS at the tt operating point. Cc (24 by 24 um) and Rz (6 kOhm) put the left-half-plane zero below the crossing, which lifts the crossing above gm1/(2 pi Cc) in place of the budget's smaller Cc. The worst corner is ss_cold, not ss_hot.
     - the gbw row at every corner, and the test of DR1 in ``tests/test_size.py``, which holds the least GBW that the sizing predicts over every grid point to 40 MHz. The hand-sized OTA read 48.5 MHz at ss_cold. For the resized OTA, ``naspole report`` after the CI run of the README sets the least GBW predicted over the grid, 48.43 MHz at ss 125 degC wcs, beside signoff's least, 49.84 MHz at ss_hot.
   * - DR2
     - DC gain under 50 dB at ff_hot when gds is read at 0.6 V
     - serious
     - M3 and M4 are 2 um long as budgeted and M6 is 1.2 um long, so the gain at ff_hot holds at the real drain voltages. The phase margin includes the mirror pair.
     - the dc_gain row at every corner, 52.75 dB at ff_hot in the CI run of the resized OTA (50.1 dB for the hand-sized one), and the lookup test that compares ID, gm and gds of each device at VDS = 0.3 V from the tables with a direct operating point
   * - DR3
     - offset sigma near 3.2 mV against 2.5 mV
     - serious
     - M1 and M2 have W L = 35 um2 and M3 and M4 have 14 um2, sized for at most 1.8 mV. gm3/gm1 is 0.72 at tt, above the budget's 0.5, and the threshold terms give 1.18 mV. ``doc/offset_sizing.md`` records both attempts.
     - the offset_sigma row, 40 fixed-seed samples at tt at -40, 27 and 125 degC, 1.16 mV at -40 degC in the CI run of the resized OTA (1.46 mV for the hand-sized one). The offset_systematic row at every corner, at most 0.16 mV.
   * - DR4
     - the start-up row passes a bias cell that never starts
     - serious
     - startup_current reads the supply current 20 us after the ramp. Our start-up branch senses the DC state, since M18 holds ``start`` low only while ``nbias`` is up, and our startup_hold_current row lets the cell go from its zero-current state at full supply.
     - the startup and startup_current rows at all eight corners, and the faults no_startup (caught at ss_cold and sf_cold) and no_startup_hold (caught at tt, ss_cold, ff_cold and sf_cold) in the CI run
   * - DR5
     - the cc_halved fault halves gm1 too and goes unseen
     - serious
     - the sizes file holds Cc apart from gm1, the tail and Rz, and the patch halves Cc there, so only the stamped schematic and the drawn cmim change
     - the cc_halved fault, caught by phase_margin at every corner (35.95 deg at ff_room_rlow) in the CI run of the resized OTA
   * - DR6
     - CI over 60 minutes on two cores
     - minor
     - CI is timed on 8 cores and held to two cores
     - the README's CI time, 1115 s on 8 cores and 2173 s on two at b8a83e8, with the comparator's sign-off on its extracted layout and its power-up bench, within the budget of 45 minutes on two cores
   * - DR7
     - current growth to ss_hot_rlow taken as 1.6 times tt
     - minor
     - the budget uses 1.8 times
     - the supply_current row, 211 uA at tt and 250 uA at ff_hot (1.18 times tt) in the CI run of the resized OTA, against 169 uA and 299 uA (1.77 times) for the hand-sized one

Findings of the second round
----------------------------

The rows of the first round and DR9 to DR12 were written for the hand-sized OTA, and their CI figures are that OTA's. ``naspole size`` now writes the sizes, and the README gives the resized OTA's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 34 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR8
     - the locked corners miss the worst point for DC gain, sf at 125 degC with both passives at bcs
     - serious
     - ``naspole size`` keeps its margins at all grid points of ``naspole predict``, 45 at 1.2 V and, since DR14 and the crossing study, four at 1.08 V. ``signoff/miller_ota.toml`` adds our own corners at the grid points where the chosen sizes are predicted worst for gbw (ss 125 degC typ) and phase margin (ff 27 degC bcs), and keeps sf_hot_rlow, the hand-sized OTA's worst point for gain. The resized OTA's gain is worst at ff_hot, a locked corner. Since the resize with Cc of 1.35 pF its GBW is predicted least at ss 125 degC bcs, the locked ss_hot_rlow.
     - ``tests/test_size.py``, which fails when a binding row's worst predicted point has no corner, and the rows at all eleven corners in CI. The phase margin's worst measured corner is our own ff_room_rlow.
   * - DR9
     - the engine's two-node transfer function gives 27 percent too much GBW and 14 deg too much phase margin, because the zero of Rz lies below the crossing
     - serious
     - ``naspole predict`` uses the engine's whole small-signal network of the loop bench (``ota_nodes``), every device a two-port with the transcapacitance cdg of its drain's charge, probed as the loop bench probes. Adding only the mirror pair and Cgd6 still gave 8.8 deg too much phase margin, because cdg (69 fF in M1, 99 fF in M6, 156 fF in M7) delays the drain currents above 20 MHz. ``doc/prediction_model.md`` records both attempts.
     - ``tests/test_predict.py``, which holds the prediction within 1 dB, 10 percent and 2 deg of the loop bench on the schematic netlist at tt, ff_room_rlow, ss_hot_rlow, ss_hot and ss_cold (67.6 against 67.4 deg at tt, 61.3 against 60.8 deg at ff_room_rlow, 77.6 against 77.3 deg at ss_hot_rlow), the loop gain within 0.5 deg and 0.2 dB from 1 to 500 MHz at tt, and each device's Cgg, Cgd, Cdg and Cdd within 5 percent of the op, and ``tests/test_ota_network.py``, which holds the engine's loop gain within 0.01 percent of ngspice running the same network. On the resized OTA the model had read the phase margin 4.7 deg high, because its tables gave every finger of a device the outer fringe that the kit gives the whole device. ``doc/prediction_model.md`` records the attempts.
   * - DR11
     - the tran bench's low level of 0.15 V leaves the follower's linear range, where M6 enters triode at ff_hot
     - serious
     - The tran bench sweeps the follower's input at DC and takes the loop gain from the slope. Every corner holds 40 dB from 0.246 V (ff_hot) to 0.637 V (ss_hot_rlow), so the step runs from 0.3 to 0.6 V. Settling is measured to 0.3 mV around each level's own end, and the static error at each level is printed beside it.
     - our own row step_gain, the least loop gain over the step, at all eight corners, 42.2 dB at ss_hot_rlow in the CI run, and the bench's ``linear_low_v`` and ``linear_high_v`` at every corner in ``doc/stretch_benches.md``
   * - DR10
     - a sizing run again in the offset_mirror fault's copy finds no candidate
     - serious
     - ``naspole size`` writes M6 from the offset condition applied to the written M4, M5 and M7, after the search. The fault's patch drops the factor 2 there and rounds the half to whole fingers, so the search and its choice are unchanged and only the written M6 has 4 of its 9 fingers.
     - the offset_mirror fault, whose copy runs ``make size stamp views`` and must fail offset_systematic
   * - DR12
     - signoff's offset sigma on the extracted netlist reads 1.24 to 1.33 times the Pelgrom method and the schematic
     - serious
     - The extraction does not raise the sigma. With 2000 samples in scratch runs the extracted netlist reads 1.161 mV and the schematic 1.221 mV at 27 degC. signoff's 40 fixed seeds draw the mirror's thresholds 17 percent wide for the extracted device list, and the same seeds serve every temperature. ``naspole predict`` aims at the expectation on the extracted netlist, finger by finger, with the kit's threshold, mobility, width and length terms. ``doc/offset_extraction.md`` gives the runs and the terms.
     - ``tests/test_predict.py``, which holds the prediction at tt (1.315 mV) within 15 percent of a draw of 300 samples on the extracted netlist at 27 degC (1.296 mV). signoff's 40 seeds read 1.111 mV for the present sizes.
   * - DR13
     - the DR1 test, p2 and the current test name the wrong corner or device
     - minor
     - The DR1 test takes the least GBW over every grid point. p2 is the natural frequency of the pair where the second and third poles are complex. The drain-current test covers the signal and bias devices only.
     - ``tests/test_size.py`` (least predicted GBW 43.11 MHz at ss 125 degC bcs), ``tests/test_predict.py`` for p2 and the currents. The loop bench prints p2 from a fit of its response at every corner, with its damping where it is a pair, ``naspole report`` sets it beside the prediction, and ``tests/test_loop.py`` holds it to a pole-zero analysis at tt (``doc/loop_poles.md``).

Findings of the third round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 34 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR14
     - the low supply lies outside the search, and at ss_cold and 1.08 V the tail leaves saturation
     - serious
     - ``naspole predict`` adds ss at -40 degC with wcs passives and ff at 125 degC with bcs passives, both at 1.08 V, to its grid. Every target holds there at the 0.3 V common mode, and they are screening points of every candidate. Where the pair's VSG puts the tail node above the supply, at 0.3 V or while the rising output slews, the model raises a headroom error and the search counts the candidate as failed by headroom, which bounds the pair's gm/ID from below. The crossing study (``doc/crossings.md``) added ss at 125 degC at 1.08 V, with wcs passives and with bcs resistors and wcs capacitors, to the grid and to signoff's corners, after the bias cell's wider source units lifted the GBW there from 37.39 to 51.00 MHz. The tran bench's step to 0.6 V still leaves the follower's 40 dB window at 1.08 V, so step_gain_low_supply stands in ``signoff/pending`` out of reach.
     - the record's predictions at both points (58.5 dB, 48.0 MHz and 85.2 deg at ss_cold and 1.08 V), ``tests/test_predict.py`` for the headroom error, and the count of failures by headroom that ``naspole search`` prints
   * - DR15
     - short lengths raise the systematic offset, which the offset condition on W/L alone does not see
     - serious
     - The model predicts the offset as (I4 - I3)/gm2 from the tables' currents at the real drain voltages, and the targets hold it to 0.3 mV at every grid point, the low supply included. M4 and M6 share one length and M5 and M7 another, so the notes' condition holds as written.
     - ``tests/test_size.py``, with a case just inside and just past 0.3 mV on each side, and the offset_systematic row at every corner in CI
   * - DR16
     - a candidate measured only at its predicted worst points can miss at the true worst corner
     - serious
     - ``naspole.measure`` (``make measure``, outside CI) sizes each of the search's best candidates into its own copy of the project, stamps, netlists and draws it there, and runs signoff's DRC, LVS, extraction and every bench at every corner of the configuration. It holds the figures to the measured targets of the targets file, and the candidate to commit is the one that meets every target with the largest least margin. The first loop stopped before any figure: the layout script drew each of the four best candidates with n1 open or shorted to vss, and LVS failed, which the script now mends (``doc/sizing.md``). The committed candidate meets every measured target but the gain's 53 dB (52.75 dB at ff_hot), which ``signoff/pending`` lists as naspole:size:gain_margin.
     - ``tests/test_measure.py``, which holds the judge to each bound just inside and just past it, picks the worst corner in both orders and refuses to judge a layout that fails DRC, LVS or extraction
   * - DR17
     - a search inside CI could pass the CI budget on two cores
     - serious
     - ``naspole search`` runs outside CI and writes its best candidates to ``sizing/miller_ota.candidates.toml``. The record keeps its candidate's continuous choices, and ``naspole size`` writes the same sizes from them in about 6 s on 8 cores, in CI and in the offset_mirror fault's copy.
     - ``tests/test_size.py``, which holds the committed record to a fresh write from its own choices, and the offset_mirror fault in CI
   * - DR18
     - a small Cb on pbias lengthens the settling, and a Cb must be charged at start-up
     - minor
     - The model takes Cb, and ``doc/bypass_study.py`` drew 0.5 to 4 pF into the schematic at tt and ss_cold. Every value lengthened the settling, so the search's bounds hold Cb at zero and no candidate has one. The start-up with a Cb is not checked, because no Cb is drawn.
     - the table of ``doc/prediction_model.md``

Findings of the fourth round
----------------------------

The fourth round read the comparator's plan. Its findings carry no severity in the review. The figures below are those of the extracted layout in the signoff run of the README's section Comparator.

.. list-table::
   :header-rows: 1
   :widths: 6 22 40 32

   * - id
     - failing case
     - fix
     - covered by
   * - DR19
     - the second stage trips inside a state of the first
     - M6 copies M4 and pulls ``o2`` down, and M19 copies M3 into the PMOS mirror M20 and M7, which pulls it up, all in whole fingers of one shape. With M6 at four fingers against the one of M19 and M7 equal to M20, the stage trips where M3 carries four times the current of M4, which the first stage passes only while it flips. Our binding rows trip_follow and trip_center hold the output's trip points to the first stage's.
     - ``tests/test_comparator.py``, with M6 just at the rule and one finger under it, and the rows trip_follow (0.310 mV at the most, at ff_hot) and trip_center (0.314 mV at the most, at ff_hot)
   * - DR20
     - the rule of a current ratio alpha misreads the trip points
     - The hand sizing read the trip points from the hyst bench alone. The model that solves the first stage's fold comes with the engine's sizing of the comparator.
     - not covered yet, listed as naspole:comparator:sizing in ``signoff/pending``
   * - DR21
     - the spread of the hysteresis does not fit the targets
     - A pair of 72 by 0.5 um and loads in fingers of 1 by 2 um with alpha = 5/3 kept the spread to 1.46 over 107 scratch runs at five processes, eight temperatures and both supplies (24.3 to 35.5 mV). The first scratch design, a 40 um pair with loads in fingers of 1 by 1 um and alpha = 8/5, spread 1.51, and loads 4 um long or longer slowed the first stage past the delay target.
     - the hysteresis row at the comparator's 14 corners, from 24.24 mV at ff_hot to 35.70 mV at ss_warm (1.47 to 1), and hysteresis_samples, 24.49 to 34.83 mV over 40 mismatch samples at each of three temperatures
   * - DR22
     - the supply current and the start-up are read in the state that draws least
     - The op bench runs both states and prints the larger current. The start-up benches drive inp with a quarter of vdd through an ideal divider, fail where out does not end high, and hold our own limit of 10 uA.
     - the supply_current row (83.51 uA at ff_hot), the startup_current and startup_hold_current rows (32.59 uA at the least, at ss_cold_1v08), and the fault inputs_swapped, which out_levels catches
   * - DR23
     - the hysteresis peaks between the locked temperatures
     - ss at 27 degC at 1.2 and 1.08 V are our corners, and so is ss at 85 degC, where scratch runs put the peak of the hand-sized comparator, whose bias rises with temperature. The grid points of the sizing that are worst for a row come with the engine.
     - the hysteresis row at ss_room, ss_room_1v08 and ss_warm, where it is greatest of the 14 corners (35.70 mV)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - case
     - failing case
     - what we found
     - covered by
   * - 1
     - a fast supply ramp starts the bias cell by itself, so the start-up rows pass with a useless branch
     - It holds in part. With M16 to M18 removed, the 1 us ramp started the cell at six corners and left it off only at ss_cold and sf_cold. A 10 ms ramp and each dip with a 1 ms recovery restarted the bare cell at every corner in scratch runs, so the slow cases cannot tell a good branch from none. Let go from its zero-current state at full supply, the bare cell stayed off at tt, ss_cold, ff_cold and sf_cold in the CI run, and with the branch it started at all eight. The startup_edge_only fault plants a branch that fires only on an edge, M17 turned into a MOS capacitor from vdd to the start node. In a trial run of the resized OTA with the common-centroid layout it started the cell on the 1 us ramp at all eleven corners, and the hold bench left the cell off at tt (0.002 uA).
     - our own rows startup_hold_current, startup_slow_current (10 ms ramp) and startup_dip_current (dips to 0.2, 0.4 and 0.6 V) at all eight corners, held to 50 uA, and the no_startup_hold and startup_edge_only faults.
   * - 2
     - the comparator's inverter reverses the sense of ``inp`` and ``inn``
     - It holds for the plan. The comparator needs its own port table with the output high while ``inp`` is above ``inn``, its input gates swapped to allow for the inverter, and a delay bench that fails on the wrong output level.
     - the pin table of the README's section Comparator, the delay bench, whose measures fail where ``out`` sits at the wrong rail, and the fault inputs_swapped, which out_levels catches

Finding of our own
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - failing case
     - fix
     - covered by
   * - ``out`` rose with the supply
     - M7 pulled ``o2`` up before the first stage resolved, on power-up and after dips. The second stage now mirrors both sides, M21 holds ``o2`` low, and RO bleeds ``out``.
     - the row power_up_out_ratio
