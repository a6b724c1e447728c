Design review
=============

The plan was reviewed against the specification before design work started. Each finding is kept here with its failing case, its severity, the fix that went into the design (or the reason for none) and the bench, row, test or recorded run that covers it. Rows, benches and tests are the project's own names (signoff/papstack28.toml, tests/). Findings 1 to 10 come from the review of the plan, 11 to 22 from a review of the first cut and of the plan for the drawn core, 23 to 39 from a review of the built design, and 40 to 44 from a review of the plan for its second version. Two cases from a second reading of the plan for the drawn core, which the design already handled, follow in a table of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 100 uA reference sets only about 2 mA through a shared-base mirror, or needs 120 to 480 Nx a common-emitter position at equal density, and gain then tracks the area draw.
     - high
     - bias.sp multiplies iref up to reference legs of eight Nx=1 instances per stack, run at that stack's common-emitter density and near 1.1 V of Vce. Holding equal density with eight reference instances costs 7 mA of reference current, so the multiplier runs far above the plan's x10 to x15 (design notes).
     - dcop prints each stack's current and the reference-to-stack density ratio; gain_sigma row (sparam, 30 samples at slow_cold and fast_hot).
   * - 2
     - Divider taps tied straight to the common-base bases absorb about 3.6 mW at OP1dB and make Zk resistive.
     - high
     - Taps bypassed by cap_cmim in bias.sp; each base fed through rppd (1.07 kohm output, 2.15 kohm driver); the stacked-cell fit takes Zk as the feed resistor in parallel with Ck.
     - compress (op1db_dbm, vce_peak_spread_pct and the printed base DC shift); tests/test_stacked_cell.py (feed-resistor cases).
   * - 3
     - A 3 mA driver compresses together with the output stack, and Q-15 matches lose about 1.4 dB each, so slow_cold falls to about 7 dBm.
     - high
     - Driver at 6 mA and output stack at 16 mA; matches designed from the measured impedances with their coil loss in the simulation. compress prints each stage's compression at the OP1dB step (drv_comp_db, out_comp_db); the README quotes the CI run's figures on the extracted core.
     - compress at every corner (op1db_dbm, and the driver's own swing printed at the OP1dB step).
   * - 4
     - Area mismatch behind a matched input of Q near 5 turns S21 by about 1.4 deg per 1% of area.
     - high
     - Emitter coils (70 pH driver, 20 pH output) in papstack28.sp, sixteen separate instances at every stack position and eight in each reference.
     - phase_sigma and gain_sigma rows (sparam, 30 samples at slow_cold and fast_hot, drawn blocks extracted); the 30-seed sparam run at typical in runs/sparam_tt_30.log.
   * - 5
     - A coil written as L with series R = wL/Q drops 0.43 V of the rail on the top device.
     - high
     - coil.sp keeps a small DC resistance (0.8 ohm/nH) and sets Q 15 at 28 GHz with a parallel resistor.
     - tests/test_coil.py (DC resistance and Q at 28 GHz); vce_dc_mismatch row (dcop).
   * - 6
     - 60-cycle compression steps settle to only one time constant, so OP1dB reads about 0.25 dB optimistic.
     - medium
     - 15 to 25 ns dwell on the steps near and past compression; a step counts only when the drift of its last 10-cycle windows, extrapolated over the 5 ns thermal time constant, leaves under 0.02 dB to go (finding 13), and figures of unsettled steps are withheld.
     - compress; tests/test_measure_compress.py (unsettled waveform and thermal tail refused).
   * - 7
     - The compression run was planned at about 1.8 million points, 27 minutes a corner.
     - medium
     - Three small-signal steps, then 1 dB steps from 2 dB below the input 1 dB point to 3 dB above it and one step at 6 dB above it (finding 16).
     - CPU time of each bench recorded in the README.
   * - 8
     - Disabling with the chains cut floats the taps to vcc, puts 3.2 V on Q1 and stalls the self-heating model at zero current.
     - medium
     - The divider chains stay powered. en low stops the multiplier and leaves a trickle into each reference, so the loop holds the common-emitter bases low and every npn13G2 keeps a few uA, instead of a switch to ground that would leave the stacks at zero current (design notes).
     - bias_overshoot row (enable) at every corner; the project's rows pdis (at most 2 mW) and vce_disabled (at most 1.6 V) on enable.
   * - 9
     - Past about 2 dB of compression at slow_cold the devices cut off for part of each cycle and the run can stop, leaving stale measures.
     - medium
     - Steps reach 3 dB past OP1dB at every corner and 6 dB only at typical; missing steps withhold the figures.
     - compress; tests/test_measure_compress.py (truncated waveform refused).
   * - 10
     - The plan's Vbe slope of -1.9 mV/K overstated the drift of untracked taps (11% instead of about 4.5%).
     - low
     - DC sharing budget corrected to the kit's -0.8 mV/K, and each divider chain carries three Vbe multipliers so that its taps follow Vbe.
     - vce_dc_mismatch row (dcop, 30 samples at slow_cold and fast_hot).
   * - 11
     - At the OP1dB drive the first cut's output stack reached 1.72 to 1.92 V of peak Vce (2.24 V at the top step), over the model card's 1.6 V rating and near its 2.0 V measured range, and its common-base base currents reversed.
     - high
     - Output load line lowered from 135 to 100 ohm (match_out), so the stack limits on current with about 0.53 V of swing a device. The common-base devices are current-fed at the emitter from the device below and their bases sit on bypassed taps, so a reversed base current only lifts each base by its IR drop in the feed (design notes).
     - The project's vce_peak_max row (compress.vce_peak_max_v, at most 2.0 V, every corner, extracted); compress prints each base's shift at the OP1dB step and at the top step.
   * - 12
     - A Touchstone file cut inside its last number read mu 0.23; the wide and band files were never compared, so swapped ports gave s21_db -49.9; a 0.2 % frequency error read OP1dB 0.05 dB low; a file with no option line was refused.
     - high
     - A last data line without a line end and incomplete numbers are refused; the files are compared where their grids meet; v(src)'s frequency is fitted from its zero crossings and held to 200 ppm of the plan; Touchstone's defaults are taken.
     - tests/test_measure_sparam.py and tests/test_measure_compress.py with the cases in tests/cases/measure/.
   * - 13
     - Two adjacent 10-cycle windows are 0.36 ns apart, so a 0.02 dB agreement could leave 0.29 dB of a 5 ns thermal tail.
     - medium
     - The last six windows are fitted with an exponential of 5 ns, and a step counts only when under 0.02 dB is still to come. Dwell was lengthened where runs showed steps unsettled.
     - tests/test_measure_compress.py (exponential tail: the old test passes, the new one refuses); compress's step table prints rest_dB.
   * - 14
     - A dead bias loop read 0 % overshoot; the driver loop's overshoot was judged by nothing; no loop gain was run; every bench ran trim code 100; no bench had an en falling edge.
     - medium
     - enable withholds each overshoot unless its stack settled within 20 % of its design current, and has a falling edge. A command bench, loopgain, opens each beta-helper loop at its follower's gate in a copy of the extracted netlist. A kick bench pulses every common-base base. A trim bench steps all eight codes.
     - Rows bias_overshoot_drv, loop_pm_out and loop_pm_drv (at least 45 deg), vce_en_rise and vce_en_fall (at most 1.6 V), every corner, extracted; kick run in CI; trim_step_min, trim_low and trim_high (trim bench, every corner, extracted bias).
   * - 15
     - Thermal tracking was not measured, and the model leaves out heating between instances.
     - medium
     - A command bench, thermal, finds the common-emitter and reference devices by their nets in the extracted netlist and reads their thermal nodes. Each reference sits in the corner of the bias block that faces its stack. The design notes estimate the mutual heating.
     - Rows self_heating_out and self_heating_ref_out (at most 20 K, every corner); design notes.
   * - 16
     - The compression transient took 1,448 to 1,542 s a corner in CI, near signoff's 30-minute limit, before extraction.
     - medium
     - A plan of 10 steps and 3,830 cycles in place of 18 steps and 5,228, with the dwell set by the thermal tail, and the bias block's extraction simulated with its parallel MOS units merged (design notes). The time is recorded, and the plan's 600 s on an idle machine stands in signoff/pending while it is missed.
     - CPU times in the README, from the CI run and an idle run.
   * - 17
     - The model bench's budget could not hold a settled run.
     - high
     - The model's transient keeps compress's settling test and dwells up to 400 cycles a step near the 1 dB point (2,790 cycles, design notes); a short model_ss bench carries the trim and enable gains and the model's gain, and the model fault aims at it.
     - Row model_agreement (model bench, every corner) and the project's row model_gain (model_ss); both benches print their CPU time, and the model bench's time over the plan's 10 minutes stands in signoff/pending.
   * - 18
     - Repairs that move a block would break LVS if they landed while it was drawn.
     - high
     - The load line, Ck and chain repairs landed before the final drawing, and `signoff extract` ran after every change to a drawn block.
     - DRC and LVS of signoff/papstack28_core.toml in CI.
   * - 19
     - Rapp's AM-AM has no cubic term, so IM3 records would rest on the AM-PM term alone.
     - medium
     - Saleh's AM-AM (a fourth-order term in the denominator held at zero unless the fit needs it) and Saleh's AM-PM, and two transistor two-tone points at typical, 10 and 3 dB below the input 1 dB point, with the model's error at each.
     - runs/im3_model.txt and runs/im3_transistor.txt (`make im3`); tests/test_im3.py (IM3 slope 3 on a cubic device, 5 on a fifth-order one).
   * - 20
     - A fault in spice/bias.sp alone leaves the extracted loop unchanged, and a layout-script patch with no build step leaves the old GDS.
     - high
     - Both planted faults patch the layout script (the bias fault the schematic too) and carry build = "make gds". Leaving the Miller capacitor out is not caught, because the loop keeps its phase margin without it (design notes), so the bias fault grounds the capacitor's top plate instead. The model fault, the intercell series capacitor a decade small, patches only spice/match_inter.sp, since the matches are not drawn.
     - Faults check of signoff/papstack28_core.toml: stack_emitter_open (lvs) and bias_miller_grounded (bias_loop_overshoot); faults check of signoff/papstack28.toml: intercell_cap_small (model_gain).
   * - 21
     - The chains' ratio resistors were rppd where the specification asks for rhigh.
     - low
     - rhigh ratio resistors of one width, at lower ohms so that the Q3 base current's load on the top tap matters less against rhigh's spread, refitted over the corners and crossings.
     - vce_dc_mismatch row (dcop, 30 samples), output_stack_vce_dc and driver_stack_vce_dc rows of the core configuration, runs/crossings.log.
   * - 22
     - `--at` cannot cross passives against transistors.
     - low
     - Corners of their own in crossings/papstack28.toml, which CI does not run.
     - `make crossings`, recorded in runs/crossings.log.
