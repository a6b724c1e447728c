Design review
=============

The plan was reviewed against the specification before design work started. Each finding is kept here with its failing case, its severity, the fix that went into the design (or the reason for none) and the bench, row, test or recorded run that covers it. Rows, benches and tests are the project's own names (signoff/papstack28.toml, tests/). Findings 1 to 10 come from the review of the plan, 11 to 22 from a review of the first cut and of the plan for the drawn core, 23 to 39 from a review of the built design, 40 to 44 from a review of the plan for its second version, and 45 to 56 from a review of that version's first part (51 to 54, the model's and the CPU figures' repairs, are planned). Two cases from a second reading of the plan for the drawn core, which the design already handled, follow in a table of their own.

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
     - bias.sp multiplies iref up to one reference a stack, run at that stack's common-emitter density and near 1.1 V of Vce: five Nx=1 instances for the output stack (3.2 mA) and two for the driver (0.75 mA), so the multiplier runs far above the plan's x10 to x15 (design notes; the first version had eight a reference, finding 26).
     - dcop prints each stack's current and the reference-to-stack density ratio; gain_sigma row (sparam, 30 samples at slow_cold and fast_hot).
   * - 2
     - Divider taps tied straight to the common-base bases absorb about 3.6 mW at OP1dB and make Zk resistive.
     - high
     - Taps bypassed by cap_cmim in bias.sp; each base fed through rppd (1.07 kohm output, 2.15 kohm driver); the stacked-cell fit takes Zk as the feed resistor in parallel with Ck.
     - compress (op1db_dbm, vce_peak_spread_pct and the printed base DC shift); tests/test_stacked_cell.py (feed-resistor cases).
   * - 3
     - A 3 mA driver compresses together with the output stack, and Q-15 matches lose about 1.4 dB each, so slow_cold falls to about 7 dBm.
     - high
     - Driver at 6 mA and output stack at 16 mA (20 mA since finding 41); matches designed from the measured impedances with their coil loss in the simulation. compress prints each stage's compression at the OP1dB step (drv_comp_db, out_comp_db); the README quotes the CI run's figures on the extracted core.
     - compress at every corner (op1db_dbm, and the driver's own swing printed at the OP1dB step).
   * - 4
     - Area mismatch behind a matched input of Q near 5 turns S21 by about 1.4 deg per 1% of area.
     - high
     - Emitter coils (70 pH driver, 20 pH output) in papstack28.sp, sixteen separate instances at every stack position; the references have five (output) and two (driver) since finding 26, which iout_sigma holds.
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
     - bias_overshoot row (enable) at every corner; the project's rows pdis (at most 2 mW) and vce_disabled (at most 1.45 V since finding 28) on enable.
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
     - Output load line lowered from 135 to 100 ohm (match_out), and to 65 ohm at 20 mA in the second version (finding 41), so the stack limits on current with about 0.53 V of swing a device. The common-base devices are current-fed at the emitter from the device below and their bases sit on bypassed taps, so a reversed base current only lifts each base by its IR drop in the feed (design notes).
     - The project's vce_peak_max row (compress.vce_peak_max_v, at most 2.0 V, every corner, extracted); compress prints each base's shift at the OP1dB step and at the top step.
   * - 12
     - A Touchstone file cut inside its last number read mu 0.23; the wide and band files were never compared, so swapped ports gave s21_db -49.9; a 0.2 % frequency error read OP1dB 0.05 dB low; a file with no option line was refused.
     - high
     - A last data line without a line end and incomplete numbers are refused; the files are compared where their grids meet; v(src)'s frequency is fitted from its zero crossings and held to 200 ppm of the plan; Touchstone's defaults are taken.
     - tests/test_measure_sparam.py and tests/test_measure_compress.py with the cases in tests/cases/measure/.
   * - 13
     - Two adjacent 10-cycle windows are 0.36 ns apart, so a 0.02 dB agreement could leave 0.29 dB of a 5 ns thermal tail.
     - medium
     - The last six windows were fitted with an exponential of 5 ns; since finding 34 the step's tail is fitted with a free time constant, and a step counts only when under 0.02 dB is still to come.
     - tests/test_measure_compress.py (exponential tail: the old test passes, the new one refuses); compress's step table prints rest_dB.
   * - 14
     - A dead bias loop read 0 % overshoot; the driver loop's overshoot was judged by nothing; no loop gain was run; every bench ran trim code 100; no bench had an en falling edge.
     - medium
     - enable withholds each overshoot unless its stack settled within 20 % of its design current, and has a falling edge. A command bench, loopgain, opens each beta-helper loop at its follower's input in a copy of the extracted netlist (Tian's two injections since the followers became npn, finding 25). A kick bench pulses every common-base base. A trim bench steps all eight codes.
     - Rows bias_overshoot_drv, loop_pm_out and loop_pm_drv (at least 60 deg), vce_en_rise and vce_en_fall (at most 1.45 V), every corner, extracted; kick_recovery; trim_step_min, trim_step_max, trim_low and trim_high (trim bench, every corner, extracted bias).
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
     - Both planted faults patch the layout script (the bias fault the schematic too) and carry build = "make gds". Leaving the Miller capacitor out was not caught, because the loop kept its phase margin without it (design notes); the second version has no Miller capacitors, and the bias fault puts the bottom plate of the output loop's level-shift capacitor on vss, in the schematic and the layout script alike. The model fault, the intercell series capacitor a decade small, patches only spice/match_inter.sp, since the matches are not drawn.
     - Faults check of signoff/papstack28_core.toml: stack_emitter_open (lvs) and bias_shift_cap_grounded (bias_loop_overshoot); faults check of signoff/papstack28.toml: intercell_cap_small (model_gain).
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
   * - 23
     - Into a 3:1 load at the 50 ohm input 1 dB drive the output stack's top device peaks at 1.86 V at tt and 2.11 V at fast_hot (30 + j40 ohm), past the model's 2.0 V range.
     - high
     - The output stack at 20 mA on a 65 ohm line (70 ohm put 2.02 V on the middle device at 45 deg, design notes); a vswr bench drives the stage above the 50 ohm input 1 dB point of every corner into 3:1, now at sixteen phases (finding 45), and the output stack's Ck are chosen at the worst phase so that the three positions peak alike there (40.0 and 4.0 fF: 1.893 V at 90 deg, fast_hot, -9.5 dBm, with the wiring file and the drawn matches; runs/ck_vswr.log).
     - vce_vswr_max row (vswr, fast_hot, sixteen phases, one run a phase); vswr at every corner in `make crossings` (runs/crossings.log).
   * - 24
     - compress took 1,265 to 1,350 s of analysis against signoff's 1,800 s, and a CI run with other simulations beside it timed out at all three corners.
     - high
     - The bias loops lost their Miller capacitors and their 9 ns tail, so every large compress step dwells about 11 ns (300 cycles) and the top step 16 ns, 2,540 cycles in all; the model bench climbs in 2,340 cycles. Each bench's time-out is at least twice its analysis time in CI.
     - The README's CPU table, from the two-core CI of 2b8fbe8: compress at most 228 s (4.9 reference runs, against 12) and the model bench 168 s (3.6, against 8).
   * - 25
     - The Miller capacitors are not what keeps the bias loops stable (70 deg of margin without the output loop's), and they leave a 9 ns closed-loop tail that sets the long transients' dwell.
     - medium
     - No Miller capacitors. Each beta helper is an npn follower under an hv nmos cascode, its base level-shifted below co by a compensated rppd over rhigh divider, with a shunt capacitor at co and cd as the dominant pole. The loops settle in 2.6 to 6 ns (kick). The planted bias fault moved to the level shift's capacitor.
     - loop_pm_out and loop_pm_drv rows at 60 deg (loopgain by Tian's two injections, tests/test_loopgain.py), the crossings in the design notes; enable's settle_ns; kick_recovery row; fault bias_shift_cap_grounded (bias_loop_overshoot, core configuration).
   * - 26
     - The bias block takes 27 mW of 100 mW: the output reference 13.3 mW and the driver reference 10.0 mW.
     - medium
     - References of five Nx=1 instances (output) and two (driver) at their stacks' densities, fed by a x2 lv nmos multiplier and an hv pmos mirror of x16 and x3.75; the bias block takes about 16 mW at tt.
     - pdc_bias row (dcop, tt, 17 mW) and iout_sigma row (dcop, 30 samples at slow_cold and fast_hot, 6 %).
   * - 27
     - At fast_hot the reference cascodes keep 0.42 V (driver) and 0.53 V (output) of Vce, and the driver cascode's base-collector junction is forward by 0.36 V.
     - medium
     - The follower's level shift puts co between the cascode's base and 1.45 V above eo at every corner, so the cascodes' base-collector junctions stay reverse (about -0.26 to -0.29 V at the three corners, dcop on the extracted bias).
     - bias_vbc_max row (dcop, every corner, 0 V); the crossings in the design notes.
   * - 28
     - Disabled, the top output device holds 1.561 V at fast_hot and 1.591 V with fast transistors and slow passives, at the 1.6 V rating.
     - medium
     - Each chain's disable resistor is split across the t3 tap (3.9 and 2.6 kohm on the output chain) with a second hv pmos switch, and the trickles keep the loops alive while disabled.
     - vce_disabled, vce_en_rise and vce_en_fall rows at 1.45 V (enable, every corner); the fast-transistor, slow-passive crossing in the design notes.
   * - 29
     - The output stack's Metal2 e1 and c3 halves carry 96 % of the current-density rule at OP1dB and 131 to 142 % at the top step at trim 111; only the left e1 tab is labelled.
     - high
     - Both stacks' current buses sized on stacked Metal2 and Metal3 for the highest average current under drive (34.5 mA, 3:1 at fast_hot) with 20 % more, both e1 and both c3 tabs labelled and used (layout/stack_column.py quotes the rule and its source).
     - compress prints each stack's average current at the OP1dB and top steps (iout_op1db_ma, iout_top_ma, idrv_op1db_ma, idrv_top_ma); the layout script's sizing; DRC and LVS of the core configuration.
   * - 30
     - b1 is 140 um of 1 um Metal1, 16 ohm end to end, so the far instances of a row get about 1.6 to 3.4 dB less RF current and 4 to 8 deg more phase than the middle ones.
     - high
     - Every base bus has a TopMetal1 strap stitched to its Metal1 bus between each pair of instances and at both ends; the e1 bus is joined near the middle of each half to a Metal5 feeder, and b1 is fed from a Metal5 bar joined to its strap at the third stitch from each end. The row bench reads 0.23 dB and 2.04 deg at tt against the first version's 1.00 dB and 15.4 deg. The farthest b1 base still sees about 35 pH more than the nearest (Grover's formula), against the plan's 10 pH.
     - row_drive_spread and row_phase_spread rows (row bench, design/wiring.py reads each bus segment's R and partial L from the GDS; tests/test_wiring.py); the first version through the same bench in runs/row_first_version.log.
   * - 31
     - Ck at one end of its bus: the nearest output Q2 instance sees -j80.6 ohm, the farthest 8.3 - j66 ohm.
     - medium
     - Ck2 and Ck3 now sit at the middle of their strapped base buses, with a drawn ground return (finding 48); the Q2 row reads 0.036 dB and 1.83 deg at tt. The output stack's Ck are chosen beside the strapped buses' wiring; the driver's were solved beside its unstrapped buses (signoff/pending, ck_wiring).
     - row bench (the Q2 row with its Ck where the GDS puts it, runs/row_v2_ck_middle.log).
   * - 32
     - The wiring's inductance is not simulated: the output e1 bus adds 2.6 to 6.3 pH to the 20 pH emitter coil, and lumped estimates of all buses move S21 by -0.3 to -0.6 dB and its phase by -8 to -15 deg.
     - medium
     - design/wiring_spice.py reads each stack's b1, e1 and c3 buses from the drawn GDS (R from the sheet and cut resistances, partial L by Grover's and Ruehli's formulas) and writes spice/wiring.sp, one series R and L a port with their coupling, which the top level puts between each stack and its nets, so every bench sees it; each emitter coil is reduced by its e1 bus (60.39 and 12.21 pH). S21 fell by 1.3 to 1.4 dB; via arrays at the b1 feeds and e1 joins took back about 0.7 dB, and the rest is mostly b1's Metal4 feed bar.
     - tests/test_wiring.py (the committed file equals a fresh one from the GDS; the reduction's known answers; the top level puts it at every stack port); every row of the models configuration with the file in.
   * - 33
     - The 1 pF DC blocks are simulated without the feed and plate inductance that the kit's cap_rfcmim model gives a MIM (10 to 15 pH is 1.8 to 2.6 ohm at 28 GHz against the block's 5.7 ohm).
     - medium
     - The 1 pF DC blocks are cap_rfcmim in the drawn input and output matches. The smaller capacitors stay cap_cmim (finding 42); their feed and plate inductance from cap_rfcmim's equations (11 to 13 pH) is recorded, not simulated, since they sit inside extracted cells.
     - sparam and every bench (matches drawn and extracted); wiring_rl in signoff/pending for the recorded inductance.
   * - 34
     - The settling test assumed a 5 ns tail where a free fit finds 10 to 18 ns, and linear interpolation read every cycle's amplitude 0.014 dB low.
     - medium
     - measure/compress.py fits each step's tail with a free time constant (half a cycle to 50 ns) and calls a step settled only when every time constant that fits about as well leaves under 0.02 dB to go; each cycle is resampled by a cubic spline.
     - tests/test_measure_compress.py: a 15 ns tail that the old test passed is unsettled, a known sine reads within 0.002 dB, ill-conditioned and short tails are unsettled.
   * - 35
     - The model's parameter readers let through a negative am_beta (the output flips past the denominator's zero), a last value cut with no line end, 1e-999, a '#' inside a number and a NUL byte.
     - medium
     - Both readers (measure/envelope.py and the SystemVerilog model's) refuse each case, and refuse parameters whose AM-AM or AM-PM denominator reaches zero up to 0 dBm of drive; the fitter raises an error rather than write them, and the model stops at run time if a larger input reaches a zero.
     - tests/test_envelope.py with one file a case in tests/cases/envelope, each read by both readers.
   * - 36
     - The bias block is 503 by 375 um with 8.8 % of it covered by devices, and its references 320 um apart.
     - low
     - The bias is redrawn in rows whose rails share tracks where their spans do not overlap, with Metal5 trunks among their straps and each rail sized for its own pins' current, and its capacitors lie over the device rows: 49,335 um2 (239 by 206 um), against 226,990 um2 at the second version's first drawing and the plan's 50,000 um2.
     - The core configuration's bias.area_um2 (lvs).
   * - 37
     - The trim step falls 6 % short: the switch drop of the switched legs alone, the cascode node moving 37 mV over the codes, and the pmos mirror's channel-length modulation.
     - low
     - Every leg has its own cascode (one replica unit a mirror unit) and a matched per-unit switch, the fixed units' switches always on; a drain resistor in the pmos diode cancels the mirror's output conductance. The trim bench reads 3.113 to 3.137 % a step at the three corners (extracted bias).
     - trim_step_min and trim_step_max rows (trim, within 1 % of the design's 3.125 % step), trim_low and trim_high rows.
   * - 38
     - The intercell match loses 1.68 dB, a third of the driver's power, in its 0.2 nH choke's parallel loss beside a 252 ohm load line.
     - low
     - The drawn intercell match loses 2.23, 1.96 and 2.56 dB (the finding's 1.68 dB took 252 ohm where the series branch presents 361 ohm). Three attempts are recorded in the design notes; the best, a high-pass section at a 74 ohm line, reads 0.90, 0.80 and 1.03 dB on the schematic, so the match stands as drawn.
     - match_inter_loss row (match bench, core configuration), open in signoff/pending with its attempts.
   * - 39
     - Each stack has two substrate ties at the far left of a 155 um row.
     - low
     - ptap strips along the top and bottom of each column, ptaps at both ends of every row, and since finding 56 a ptap between every four instances inside each row.
     - DRC and LVS of the core configuration; the row bench.
   * - 40
     - A 12 mW bias cannot hold a 6 % current sigma: each reference instance at the stack's density costs 2.1 to 2.4 mW, and 6 % needs at least four output-reference instances.
     - high
     - The bias budget is 17 mW at tt, with about five output-reference instances and two for the driver.
     - pdc_bias and iout_sigma rows (dcop).
   * - 41
     - No current and load line in the planned window meets 9 dBm of OP1dB and 2.0 V into 3:1 together (both need at least 21.6 mA at no more than 66 ohm).
     - high
     - Target 8.5 dBm at slow_cold with about 20 mA on a 70 ohm line; compress and vswr run on the schematic before the stacks are redrawn.
     - compress and vswr on the schematic before the redraw (design notes: 70 and 65 ohm lines); op1db row and vce_vswr_max row.
   * - 42
     - The kit's cap_rfcmim is valid from 7 to 75 um a side, so no Ck and not the model fault's 8.6 fF can be drawn as one.
     - high
     - Only the 1 pF DC blocks became cap_rfcmim; each Ck and the intercell capacitor stay cap_cmim. Their feed and plate inductance is computed from cap_rfcmim's equations and recorded in the generated wiring file's header, not simulated, since they sit inside extracted cells (output Ck2 would act as 51.0 fF against 50.0 fF).
     - tests/test_wiring.py (cap_rfcmim's equations at a valid size); wiring_rl in signoff/pending.
   * - 43
     - The macro cannot be a listed cell of the existing configurations: a listed cell gets LVS and extraction and is then what the benches simulate, and the macro holds inductor PCells that Magic cannot extract.
     - medium
     - The macro (layout/macro/macro.py) places the six leaf cells and the eight coils' sites as keep-outs with their terminals as pins, and has its own analog configuration (signoff/papstack28_macro.toml: DRC, LVS, extraction, lef and one DC power row). Its LVS schematic, spice/papstack28_macro.sp, is the top level without its coils and without the wiring file's R and L, which LVS would refuse as ideal elements; the other configurations keep listing leaf cells.
     - signoff run signoff/papstack28_macro.toml; tests/test_macro_netlist.py (the macro's schematic and the simulated top level connect the same devices). Its own wiring in the RF benches is open (signoff/pending, macro).
   * - 44
     - The new transients would take about 3,300 s a corner, 83 minutes on two idle cores.
     - medium
     - vswr runs at fast_hot only in CI, one run a phase, and at every corner in `make crossings`; switching times and the detector's spread are make targets; every bench has a CPU line and the whole CI stays under 8,000 s of analysis.
     - The README's CPU table: the two-core CI of 2b8fbe8 took 24.8 minutes and 2,391 s of analysis (51.5 reference runs against 160).
   * - 45
     - The vswr row's eight phases miss the worst one: at fast_hot the top output device peaked at 2.139 V between 45 and 90 deg (2.113 V at 90); tt reached 2.015 V, so the row's reason was stale.
     - high
     - Sixteen phases, 22.5 deg apart, at fast_hot in CI, with the reason restated from the extracted figures. The output stack's Ck are chosen at the worst phase on the extracted core: 40.0 and 4.0 fF instead of the stacked-cell method's 50 ohm values (70.9 and 13.2 fF), so that the three positions peak at 1.878, 1.827 and 1.893 V at 90 deg. The drive is -9.5 dBm, above fast_hot's input 1 dB point with the wiring file (-10.38 dBm). The Ck choices cost about 1.0 dB of OP1dB (7.97 dBm at slow_cold with the wiring file; signoff/pending, op1db_aim).
     - vce_vswr_max row at sixteen phases (vswr, fast_hot); runs/ck_vswr.log; tests/test_netlist_ck.py holds the netlist to the chosen Ck; vswr at every corner in `make crossings`.
   * - 46
     - The settling test withheld settled figures: a 0.2 mV drift over 250 cycles, fitted at the grid's 300 ns, read as 5 to 6 mV still to go, so 7 of 31 vswr runs printed no figure.
     - medium
     - measure/vswr.py fits time constants only up to three times the fitted span (26 ns at 520 cycles), which the run's own length can tell from a drift, and takes the largest rest over every time constant that fits about as well as the best.
     - tests/test_vswr.py: a flat tail with 0.05 mV of noise and a 0.2 mV drift settles (30 seeds), a 15 ns tail with 5 mV to go does not, as window means and as waveforms; the former 15 ns and known-amplitude tests stay. The vswr row prints all sixteen phases.
   * - 47
     - The row bench put Ck at the middle of its base bus while the layout drew it at the left end, and left out the TopMetal1 joins at the b1 feeds.
     - medium
     - design/wiring.py reads every element's place from the GDS: each Ck's landing and its TopMetal1 path, its Metal5 return to vss, the feeds and the straps with their joins. Ck is now drawn at the middle of its bus (finding 48).
     - tests/test_wiring.py: a drawn layout with Ck at one end is modelled there, one with Ck at the middle and its return, feed stacks reaching the strap; row bench before (runs/row_v2_ck_end.log: Q2 row 1.67 deg at tt) and after (runs/row_v2_ck_middle.log: Q1 row 2.63 deg at tt; that run's Q2 figure, 1.83 deg, still put Ck behind one stitch, which the reader now joins to the strap through the plate: 0.32 deg).
   * - 48
     - Ck's ground plate was 107 um from the e1 port with no drawn path, and a strap put resistance and inductance in series with Ck2.
     - medium
     - Ck2 and Ck3 sit at the middle of their buses, where the TopMetal1 strap runs through the top plate; both bottom plates form a Metal5 plane that runs 17.6 um down to a vss pin beside e1 (output stack, 8.37 um wide, about 7 pH).
     - row bench (the Ck path and return read from the GDS); DRC and LVS of the core configuration. The return in the generated wiring file of every bench is planned (signoff/pending, wiring_rl).
   * - 49
     - The README said the buses run on stacked Metal2 and Metal3, but only the output stack's c3 does.
     - low
     - README and layout/stack_column.py describe the metals as drawn: e1 on Metal2 alone, c3 on stacked Metal2 and Metal3 in the output stack and on Metal2 in the driver.
     - reading of layout/stack_column.py against the README.
   * - 50
     - Two README figures were the first version's, presented as the CI run's: the envelope model's OP1dB and the 30-seed typical record.
     - medium
     - Every README figure names its run and version; the envelope model's paragraph and the 30-seed record are from this version's runs, or marked as older.
     - README against the CI run's build folder (doc/datasheet.py writes the tables from it).
   * - 51
     - The model's AM-AM does not follow the bias code (0.50 dB off at code 000).
     - high
     - Planned: code-dependent compression, checked against transistor transients at codes 000 and 111.
     - Planned.
   * - 52
     - The model over-compresses past its fitted drives (1.75 to 2.17 dB low 8 dB past the 1 dB point).
     - medium
     - Planned: the fit spans the compression transient's top step, the error printed by region.
     - Planned.
   * - 53
     - The parameter reader still accepts a sign-flipped am_beta, am_beta 1e308, and refuses legal files with no final line end or CR line ends.
     - low
     - Planned: am_beta and am_gamma not negative and bounded; a legal last line read.
     - Planned.
   * - 54
     - The CPU figures depend on the machine, and the budget was set on a fast one.
     - medium
     - doc/cpu_table.py (`make cpu-table`) writes the README's CPU table from a whole run's build folder with the machine's reference figure: the two-core CI of 2b8fbe8 took 2,391 s of analysis, 51.5 reference runs of 46.4 s, compress at most 4.9 and the model bench 3.6 reference runs.
     - The README's CPU table (tests/test_cpu_table.py); compress and the model bench as one transient are planned.
   * - 55
     - The bias mirror's two part units stood 88 to 92 um outside its array; 29 % of the block was empty inside its rows.
     - low
     - The part units sit inside the interdigitated array beside its middle, between the dummies (centroids 0.25 and 0.02 um from the array's middle); the block is compacted to 49,335 um2 with its capacitors over the device rows.
     - DRC and LVS of the core configuration; iout_sigma row (dcop, 30 seeds); bias.area_um2 (49,335 um2 with the capacitors over the rows).
   * - 56
     - No substrate tie inside a 140 um row: the farthest common-emitter instance was 22.6 to 26.4 um from one.
     - low
     - Each row's instances stand in groups of four with a ptap in each slot between groups, two ptaps under the Ck plane and one at each end: twenty a stack, the farthest emitter 15.9 um from a tie (output) and 12.0 um (driver).
     - reading of the GDS; DRC and LVS of the core configuration; row bench.

Two cases came from a second reading of the plan for the drawn core, which the design already handled.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Plain rhigh dividers cannot hold the DC Vce within 8 %: Vbe moves by -0.8 mV/K and the supply by 5 %, which gives about 9 % at slow_cold and 8 % at fast_hot before mismatch.
     - high
     - Already in the design: each chain has three Vbe multipliers, so its taps follow VCC/3 + Vbe and 2 VCC/3 + Vbe as the stack's bases do, and the base currents are mirrored into the t2 tap.
     - vce_dc_mismatch row (dcop, 30 samples at slow_cold and fast_hot); runs/crossings.log (supply crossed against process).
   * - S2
     - An emitter coil that cuts the phase slope 3.5 times raises the input resistance 3.5 times and would cost about 5.4 dB a stage, leaving about 8.5 dB of gain and a driver that compresses first.
     - high
     - Already in the design: sixteen instances a position, which average the area draw, and small emitter coils (20 pH output, 70 pH driver); the driver stays far from its own compression at the output stack's 1 dB point.
     - s21 and gain rows, phase_sigma row, drv_comp_db printed by compress.

Cases found in the built second version follow.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - OP1dB reads 5.53 dBm at slow transistors, 85 C, 3.135 V: the base feed holds the output current.
     - medium
     - None kept: lower feeds broke vce_vswr_max or the driver's margin.
     - op1db_slow_hot (open); make compress-crossings.
   * - B2
     - Inductance at vcc or vss takes mu below 1; a fast vcc ramp puts over 1.6 V on the reference cascodes.
     - medium
     - None in the circuit: pin decoupling and a slow rise are operating conditions.
     - Datasheet; no bench.
