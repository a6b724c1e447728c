Design review
=============

The plan was reviewed against the specification before design work started. Each finding is kept here with its failing case, its severity, the fix that went into the design (or the reason for none) and the bench, row, test or recorded run that covers it. Rows, benches and tests are the project's own names (signoff/papstack28.toml, tests/).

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
     - Driver at 6 mA and output stack at 16 mA; matches designed from the measured impedances with their coil loss in the simulation. In the CI run (schematic) OP1dB is 10.01 dBm at slow_cold, and at tt the driver is 0.04 dB into compression at the output stack's 1 dB point.
     - compress at every corner (op1db_dbm, and the driver's own swing printed at the OP1dB step).
   * - 4
     - Area mismatch behind a matched input of Q near 5 turns S21 by about 1.4 deg per 1% of area.
     - high
     - Emitter coils (70 pH driver, 20 pH output) in papstack28.sp, sixteen separate instances at every stack position and eight in each reference. Gain sigma 0.18 dB and phase sigma 1.74 deg at worst (signoff run, schematic).
     - phase_sigma row (sparam, 30 samples at slow_cold and fast_hot); the 30-seed sparam run at typical recorded in runs/sparam_tt_30.log.
   * - 5
     - A coil written as L with series R = wL/Q drops 0.43 V of the rail on the top device.
     - high
     - coil.sp keeps a small DC resistance (0.8 ohm/nH) and sets Q 15 at 28 GHz with a parallel resistor.
     - tests/test_coil.py (DC resistance and Q at 28 GHz); vce_dc_mismatch row (dcop).
   * - 6
     - 60-cycle compression steps settle to only one time constant, so OP1dB reads about 0.25 dB optimistic.
     - medium
     - 30 ns dwell near compression; a step counts only when its last two 10-cycle windows agree within 0.02 dB, and figures of unsettled steps are withheld.
     - compress; tests/test_measure_compress.py (unsettled waveform refused).
   * - 7
     - The compression run was planned at about 1.8 million points, 27 minutes a corner.
     - medium
     - Three small-signal steps, then 1 dB steps over the last 14 dB only, with 30 ns only on the three steps around the 1 dB point. 280,727 points and 784 to 799 s a corner in the CI run (schematic).
     - CPU time of each bench recorded in the README.
   * - 8
     - Disabling with the chains cut floats the taps to vcc, puts 3.2 V on Q1 and stalls the self-heating model at zero current.
     - medium
     - The divider chains stay powered. en low stops the multiplier and leaves a trickle into each reference, so the loop holds the common-emitter bases low and every npn13G2 keeps a few uA, instead of a switch to ground that would leave the stacks at zero current (design notes). enable at tt (signoff sim, schematic): 0.89 mW disabled, largest disabled Vce 1.33 V.
     - bias_overshoot row (enable) at every corner; enable also prints disabled power and the largest disabled Vce.
   * - 9
     - Past about 2 dB of compression at slow_cold the devices cut off for part of each cycle and the run can stop, leaving stale measures.
     - medium
     - Steps reach 3 dB past OP1dB at every corner and 6 dB only at typical; missing steps withhold the figures.
     - compress; tests/test_measure_compress.py (truncated waveform refused).
   * - 10
     - The plan's Vbe slope of -1.9 mV/K overstated the drift of untracked taps (11% instead of about 4.5%).
     - low
     - DC sharing budget corrected to the kit's -0.8 mV/K, and each divider chain carries three Vbe multipliers so that its taps follow Vbe. Worst DC Vce error 3.04% over 30 seeds at fast_hot in the CI run (schematic).
     - vce_dc_mismatch row (dcop, 30 samples at slow_cold and fast_hot).
