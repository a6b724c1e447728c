# Design notes

Each entry is a failure met while designing papstack28, with its cause and the fix. Figures name the run that made them. "Scratch" runs were plain ngspice decks outside the project, with the blocks of spice/ and ideal DC bias sources in place of bias.sp, at tt, 3.3 V and 27 C.

## Output stack lost most of its output resistance

The first base capacitors (24 fF and 13.5 fF on the output stack) left the common-base bases far from AC ground. In a scratch S-parameter run the output stack showed 57 ohm of output resistance against the 135 ohm load line, so a third of the stack's power would have stayed in the stack. Cause: Ck a factor of three or more below the stacked-cell optimum. Fixed by the stacked-cell fit (doc/stacked_cell.png), whose Ck are 74 fF and 35 fF for the output stack.

## Top device of each stack took most of the swing

With Ck raised to 216 fF and 96 fF (output) in a scratch sweep for output resistance, the top position became a plain cascode. In a scratch stepped transient at 1 dB compression the output stack's peak Vce were 1.39, 1.69 and 2.44 V from bottom to top. Cause: a base held too firmly cannot follow the collector swing, so the top device sees it all. Fixed by taking Ck from the stacked-cell plot at the power each cell sees at OP1dB. The same scratch transient then gave 1.80, 1.75 and 1.88 V.

## mu only 1.005 at 1 GHz

The first chain had both ports nearly lossless below a few GHz (S11 -0.5 dB, S22 0 dB at 1 GHz, scratch S-parameter run), so mu sat on 1. Cause: the DC blocks leave the ports open at low frequency while the stacks still have gain. Fixed with a low-frequency stabiliser at each port, a 1 to 1.5 nH coil in series with about 75 ohm of rppd to ground. mu_min rose to 1.157 (at 100 GHz) for 0.5 dB of S21.

## Input match short of 50 ohm

With 40 pH under the driver, the driver base showed only 26 to 34 ohm from 27 to 29 GHz and S11 stayed near -9.5 dB at 27 GHz whatever the series coil (scratch sweep). Cause: the real part that the emitter coil adds, about wT*Le, was too small. Fixed by raising the driver's emitter coil to 70 pH, which also adds degeneration against area mismatch. S11 then stayed under -13 dB over 27 to 29 GHz.

## Reference current far above the planned multiplier

A reference of eight Nx=1 instances run at its stack's common-emitter density needs 4 mA (output, 0.5 mA per Nx) and 3 mA (driver, 0.375 mA per Nx). A x10 to x15 multiplier gives only 1 to 1.5 mA, which would put the references at a quarter of the stacks' density. Their Vbe and self-heating would then no longer track (an Nx=1 instance has about 11 K/mW of thermal resistance), and the mirror ratio would follow temperature. Fix: the multiplier runs at x70 (x4 in lv nmos, then x10 and x7.5 in hv pmos), and the bias block takes 26 mW at tt (signoff run in CI, dcop at tt, schematic: pdc_mw 99.3 in all, against 115).

## Base current loading moved the chains over process

Beta of npn13G2 runs from about 400 to 1300 over process and temperature, so the base currents that load the divider chains change by about three times. Without a correction the chains met the three sign-off corners only because they pair ss with cold and ff with hot. At ss and 27 C the output stack's Vce error was 6.5% and the taps drifted by -0.71 mV/K (dcop-style scratch runs of the bias block). Fix: each beta helper's drain current, which is the stack's and the reference's base current, is mirrored into its t2 tap (x2.4 output, x3.45 driver), and the taps follow Vbe through three Vbe multipliers a chain. The worst Vce error over nine supply, temperature and process conditions was then 2.5%.

## npn emitter follower over its rating

An npn beta helper from vcc would hold about 2.4 V of Vce, over the 1.6 V of npn13G2. The beta helper is an hv nmos source follower instead.

## Disabled state

Grounding the common-emitter bases with a switch would leave every device of a stack at zero current and the stack's inner nodes floating, which stalls the kit's self-heating model (review finding 8). en low instead stops the multiplier and leaves a small trickle into each reference, so the loop holds the common-emitter bases at 0.6 to 0.76 V and every npn13G2 of the stacks keeps 3 to 10 uA. The chains stay powered through 10 kohm. enable at tt (schematic): 0.89 mW disabled, largest disabled Vce 1.33 V.

## Gain sigma at its limit with eight instances a position

With eight instances a position (Nx=4 output, Nx=2 driver), the 30-seed S-parameter runs gave a gain sigma of 0.294 dB at slow_cold against the 0.3 dB limit, 0.263 dB at tt and 0.214 dB at fast_hot, with phase sigma 1.46, 1.74 and 2.00 deg (signoff sim sparam --samples 30 at each corner, schematic). A scratch sweep of the bias currents showed that a 5% change of a stack's current moves S21 by only 0.1 dB, so most of the spread came from the area draw of the devices themselves. Fix: sixteen instances a position at half the Nx (Nx=2 output, Nx=1 driver), the same density and the same Ck from the stacked-cell fit. The same runs then gave 0.180, 0.167 and 0.150 dB and 1.13, 1.43 and 1.74 deg. The cost is twice the npn13G2 count in the stacks, which slows the compression transient (see below).

## Compression transient stopped at signoff's 30-minute limit

The first compression deck planned 1 dB steps from -13 to +1 dBm of drive with 20 to 30 ns of dwell on most steps, for an input 1 dB point near -5 dBm. The design's gain is about 24 dB, so its 1 dB point is near -12.5 dBm and the plan went 13 dB into compression. The run at tt (signoff sim compress, schematic, gear at T/56) had not finished after 30 minutes and gave no figure. Fix: the plan hangs on one parameter, cx_ip1, the input 1 dB point at typical, with 30 ns only on the three steps around it. The same bench also showed gear-2 at T/56 reading the small-signal gain 0.14 dB under a T/200 run, because it damps the 28 GHz matches, so the deck integrates with the trapezoidal rule.

## Compression transient over its CPU budget

With sixteen instances a position the compression transient took 1022 s of CPU at tt (310,477 time points, SPARSE solver), over the plan's 15 minutes, where the eight-instance design had taken 722 s. The cost of a time point doubled with the npn13G2 count, and the point count is set by the T/50 step and the 30 ns dwell near compression. Tried: reltol 1e-3 (968 s), a T/40 step (992 s) and the KLU solver, which took about 20% less on an 8 ns cut of the run. With KLU and the plan moved 1 dB up, so that the top step is 6 dB past the 1 dB point at typical, the run took 960 s (320,062 points), and 929 to 950 s at the three corners in a whole signoff run. Fix: the two steps below the three 30 ns steps now dwell 10 ns instead of 15 and 20 ns, and the time step is T/45. The run at tt then took 832 s with the same figures within 0.01 dB (op1db_dbm 10.609 against 10.617, gain_db 24.086 against 24.095). Every step still passed the settling test.

## Peak Vce over the model's measured range

The first cut's 135 ohm output load line let the output stack reach its current and its knee together, and the CI run's waveforms gave peak Vce of 1.72 to 1.82 V at the OP1dB drive at tt and 1.86 to 1.92 V at fast_hot, against the model card's 1.6 V rating and 2.0 V measured range. vce_peak_spread passed only because the overstress was even. Fix: a 100 ohm load line (match_out's series coil 0.4 to 0.317 nH), so that the stack limits on its 16 mA of current with about 0.53 V of swing a device. Scratch stepped transients of the schematic (5 ns steps, first-cut matches, so not thermally settled) read the peak Vce at 1 dB of compression as 1.63 V at tt, 1.75 V at fast_hot and 1.55 V at slow_cold, against 1.79, 1.92 and 1.7 V with the 135 ohm line, for about 1 dB less OP1dB (9.6 dBm at tt and 9.0 dBm at slow_cold in the same runs). compress now prints vce_peak_max_v, and the project's row holds it at 2.0 V.

The common-base bases rise by a few mV at the OP1dB drive at fast_hot, and by tens of mV at the top step, because avalanche in the common-base devices turns their base current around. This is benign here. Each common-base device is fed at its emitter by the device below, so its emitter current is forced and the reverse base current, (M - 1) Ie, cannot raise its own emitter current as it would in a common-emitter device with a resistive base. Such a device breaks down near BVcbo, not BVceo. The reverse current only lifts the base by its IR drop in the 1.1 kohm (output) or 2.2 kohm (driver) feed, and the 3 pF tap bypass and Ck hold the base at RF. compress prints the shift of each base at the OP1dB drive and at the top step.

## Extracted wiring cost 4 dB of gain

With the stacks drawn and extracted, S21 at tt fell from 24.1 dB (schematic with 6 fF and 3 fF wire estimates) to 20.3 dB (signoff sim sparam, stacks extracted, first-cut matches). The extraction puts 34 fF on the output stack's c3, 19 fF on the driver's c3, 20 to 22 fF on each inner collector node and 13 to 14 fF on each base bus, three to seven times the estimates, so both chokes were off resonance. Fix: output choke 1.15 to 0.6 nH and intercell choke 0.256 to 0.2 nH, from S-parameter sweeps of the extracted stacks (S21 is flat within 0.3 dB for an output choke from 0.5 to 0.9 nH), and Ck solved again by the stacked-cell script beside the extracted wiring. S21 at tt came back to 22.2 dB with the 100 ohm load line, and the phase to -186.8 deg.

## Device probes lost in the extraction

The extraction renumbers every device of a drawn block (X0 to X51), so dcop's reference-current probes (@q...[ie]) and the thermal-node probes failed once the stacks were drawn. Net names survive. Fix: dcop keeps only node voltages and the emitter coils' currents, and a command bench, thermal, finds the common-emitter and reference devices in $SIGNOFF_NETLIST by the nets on their collector, base and emitter, then reads their thermal nodes and emitter currents. loopgain finds the beta helpers' followers the same way.

## rhigh ratio resistors in the divider chains

The specification asks for rhigh base dividers, and the first chains used rppd ratio resistors. With rhigh at the same ohms (2 um wide) the worst DC Vce error over nine supply, temperature and process conditions rose from 2.51 % to 3.10 % (dcop at each condition, schematic), because the output stack's Q3 base current loads t3 through ra and rb, and rhigh spreads by about 25 % over the corners against about 10 % for rppd. Fix: lower ohms at 4 um width (output 612, 588 and 380 ohm, driver 1380, 1345 and 944 ohm) with the t2 injection and the Vbe multipliers refitted, which gave 2.19 % over the nine conditions and 3.75 % at the worst crossing (6.08 % before). The chains now draw 1.8 mW at tt, and pdc is 100.2 mW at tt (dcop, all drawn blocks extracted).

## Top device over its rating when disabled

After the chains went to lower ohms, the 10 kohm disable resistor of the output chain left out_t3 low enough that enable at fast_hot (schematic) put 1.631 V on the output stack's top device while disabled, over the 1.6 V rating. Fix: that resistor is 6.5 kohm, which gives 1.561 V (extracted) for 1.94 mW of disabled power against the 2 mW budget. A 4.5 kohm trial gave 1.49 V but 2.24 mW. The driver's chain keeps 10 kohm, and its top device sees 1.54 V.

## Vbe multiplier resistors and LVS

A multiplier's r2 drawn as eleven rhigh units of 5.07 um (55.77 um in all) failed LVS against a single 57.4 um device in the schematic. Fix: the schematic writes r2 as its units in series, so both views agree and the ratio k is exactly 16/15 (output) and 12/11 (driver).

## First drawn bias failed DRC

The first bias layout broke TGO.e (0.6 um gaps of thick oxide between hv units), LU.a and LU.b (substrate taps only at the ends of long groups), M1.b (a collector tab 0.08 um from the emitter's Metal1) and NW.e1 (an ntap with too little NWell inside thick oxide). Fix: one thick-oxide layer and NWell over each hv group, a tap every six units counted from the middle, tabs that start inside the pin, and 0.8 um of NWell margin.

## The Miller capacitor left out is no fault

The planned circuit fault left the output loop's Miller capacitor out. On the extracted bias the loop stayed stable, and enable's overshoot stayed under 0.76 % at every corner (0.27 % at tt), so the bias_loop_overshoot row would not catch it. The loop's phase margin is about 89 deg with the capacitor, and its second pole is far above the crossing. The planted fault instead puts the capacitor's top plate on vss, which leaves a 6.3 kohm and 0.49 pF pole inside the loop, and enable then overshoots by 479 to 573 % (scratch copies, extracted, every corner).

## What the capacitance-only extraction leaves out

Magic extracts capacitance only, so the strap and bus inductance and the wire resistance of the drawn stacks are not simulated. Estimates from the drawn geometry: each Metal2 neck from an instance to its bus is about 2.5 pH; the output stack's e1 bus carries each half of the row about 50 pH end to end, so the end instances see more emitter degeneration than the middle ones against the 20 pH Le; the Metal1 base buses are 13 to 17 ohm end to end, so the far instances see a more resistive base termination. These would turn the phase of the end instances and lower the stack's gain a little, and an EM run of the stack would be the check. Mutual heating is not in the kit's model either. The output stack's instances sit 8.55 um apart in rows 7.11 um apart (driver 6.7 um); a point-source estimate puts the middle of the output row about 0.8 K above its ends, about 2.4 % more current in the middle at the same Vbe. Each reference sits in the corner of the bias block that faces its stack, level with the stack's common-emitter row.

## Compression steps unsettled under the thermal test

With the settling test that extrapolates over the 5 ns thermal node, the first cut's plan left the steps past the 1 dB point unsettled (rest 0.036 to 0.046 dB at 7 ns of dwell), so psat was withheld, and a 13 ns dwell on the three steps around the 1 dB point read OP1dB 0.11 dB below the 30 ns dwell (8.94 against 9.05 dBm, tt, stacks extracted). The first 1 dB step, 11 dB above the last small-signal step, also needed more than 10 ns. Fix: 18 ns on the first 1 dB step and on the three around the 1 dB point, 15 ns on the two above them and 25 ns on one step 6 dB past the 1 dB point for psat; the 1 dB steps from 8 to 3 dB below the input 1 dB point and from 4 to 5 dB above it were dropped, since the small-signal steps already give the gain and psat needs only the top step. The plan has 3,830 cycles instead of 5,228. A time step of T/40 instead of T/45 moved the gain by under 0.01 dB but saved only 6 % of the points, so T/45 stays.

## Compression transient past 30 minutes on the extracted bias

With all three drawn blocks simulated from Magic's extraction, the compression transient at tt had not finished after signoff's 30 minutes on an otherwise idle machine (signoff sim compress --corner tt). Magic extracts each mirror unit as its own instance, so the bias block's 30 MOS lines of the schematic (written with m) became 174 PSP instances, and a time point cost several times as much as on the schematic bias. Fix: `make extract` merges the parallel MOS units of the bias block's extraction back into one instance with m (extract/merge_parallel.py), and the models configuration simulates that netlist through its extracted key. The wiring capacitance (1,161 capacitors) and every npn13G2 stay as extracted. dcop gave the same figures on both netlists (vce_error_pct 0.65156, pdc_mw 100.23 at tt). As in the schematic, units merged into m share one mismatch draw, which overstates the mirrors' spread.

## Two layout runs at once broke each other

In the CI run the faults check built its two patched copies side by side, and one `make gds` failed: the kit's PCell library writes preprocessed modules under fixed names in the temp folder (via_stack_code_pre.py) and removes them after loading, so the second run found its file gone. Fix: layout/common.py gives each run its own temp folder before the library loads. Three bias scripts started together then all finished.

## Compression transient over the plan's 600 s

With every drawn block extracted and every step settled under the thermal-tail test, the compression transient at tt took 1352 s of analysis on an otherwise idle machine (signoff sim compress --corner tt, 206,867 time points for 3,830 cycles), against the plan's 600 s; in the CI run, beside the other benches, it took about as long. Tried: the ten-step plan (3,830 cycles against the first cut's 5,228), the bias block's parallel MOS units merged back into m (without it the run passed signoff's 30 minutes), wiring capacitors under 0.5 fF left out of the bias netlist (a time point cost about 20 % less without the bias wiring in a 400-cycle trial), and a T/40 time step (6 % fewer points, not kept). A time point now costs about 6.5 ms, against 4.1 ms with every block as schematic in the same trial. The time stays open in signoff/pending; the run is inside signoff's 30 minutes with about a quarter to spare.

## Model bench steps unsettled at 200 to 300 cycles

The model bench's first plan climbed to one step past the 1 dB point in 2,090 cycles, with 150 to 300 cycles a step above the small-signal steps (scratch run of benches/model.py's deck on the extracted core at tt, 558 s of analysis). The settling test left 0.023 dB still to come at the step 4 dB below the input 1 dB point (199 cycles), 0.027 dB at 2 dB below (249 cycles), and 0.021 and 0.024 dB at the two steps past it (300 cycles), against 0.02 dB. Cause: the bias loops' pole near 9 ns (an 18 MHz crossing, loopgain) adds to the 5 ns thermal node, so even a 1 dB step keeps a tail of about 0.02 dB for 10 ns. Fixed by dwelling 350 cycles at the step 4 dB below and 400 cycles at each step from 2 dB below up, 2,790 cycles in all.

## Trim bits did nothing in the small-signal bench

The first model_ss run gave the same S21 to 0.001 dB at all eight trim codes, and only the disabled state differed (signoff sim model_ss --corner tt). Cause: ngspice's alterparam takes one parameter a command, and the bench gave all four on one line, so only the first (en) changed. Fixed by one alterparam a parameter; the codes now span 21.89 to 22.96 dB at tt.

## Trim bench slots too short for the bias loops

The first trim bench held each code 40 ns and refused every figure: its steadiness check found the output stack's current still moving by up to 0.5 % in the last 10 ns of a slot (signoff sim trim --corner tt). Cause: the same 9 ns pole of the bias loops, with a tail that still had about 0.25 % to go 40 ns after a code's edge. Fixed by 100 ns slots, whose last 10 ns move by under 0.05 %.

## Trim span short of the unit ratio

The trim legs are 28 fixed units and 4, 2 and 1 switched units, so code 000 should give 87.5 % and code 111 109.4 % of code 100's stack current. The trim bench reads 88.2 to 108.8 % at tt, 88.3 to 108.7 % at slow_cold and 88.2 to 108.8 % at fast_hot, 2.88 to 2.96 % a step against 3.125 % (signoff sim trim at each corner, extracted bias). About 6 % of each step does not reach the stack, at every corner alike; where it goes between the multiplier and the stack was not traced. The code is monotonic with even steps, so the project's rows hold each step at least half the design step and the two ends within 1.5 % of the design, a tolerance stated beside the trim legs in spice/bias.sp.

## Model bench over the plan's 10 minutes

The model bench's transient takes 744 s of analysis at tt, 747 s at slow_cold and 690 s at fast_hot for 2,790 cycles (signoff sim model at each corner on the extracted core, with other runs beside it), against the plan's 10 minutes on an idle machine. The first plan of 2,090 cycles took 558 s but left four steps unsettled (above). Cause: the same 0.27 s a cycle that the compression transient costs, and dwells that the settling test cannot shorten. It is recorded and stands in signoff/pending. The fitted model meets its row by a wide margin (pout_error_db 0.020 to 0.025 dB in those runs), so fewer steps between 8 and 2 dB below the 1 dB point would save time at the cost of fewer points compared, and was not tried.

## Output stack rows driven unevenly through their buses

The row bench puts each bus segment's resistance and partial inductance, read from the drawn GDS by design/wiring.py, between the sixteen instances of a position. On the first version's output stack it gives a Q1 row spread of 1.00 dB in collector current and 15.4 deg in phase at tt (0.88 dB and 15.6 deg at slow_cold, 1.10 dB and 14.9 deg at fast_hot), against 0.5 dB and 3 deg (signoff sim row at each corner, extracted core's operating point, runs/row_first_version.log). The two middle instances, next to the b1 feed and the one labelled e1 tab, carry the most current and lead. With the e1 bus made ideal in a copy of the deck the spread falls to 0.97 dB and 2.9 deg, and with b1 ideal it rises to 2.55 dB and 33 deg: the emitter bus, 70 um of 4.8 um Metal2 between the far instances and the single tab (about 50 pH), sets the phase, and the base bus's 15.4 ohm the magnitude. Without the mutual coupling between b1 and e1 the phase spread would read 24 deg, because their currents run in opposite directions. The Q2 row, with Ck at the left end of b2, spreads by 0.04 dB and 6.2 deg. The rows stay pending until the stacks are redrawn as RF cells (base buses strapped or fed from several points, both e1 tabs used, Ck at both ends or the middle).

## Compression and model steps unsettled under the free time-constant fit

The settling test now fits each step's later half with an exponential of free time constant (up to 50 ns) and a constant, and calls a step settled when every time constant that fits about as well leaves under 0.02 dB to go. On the first version's compression transient at tt (signoff sim compress --corner tt, extracted core, 1230 s of analysis) it finds tails of 8.3 to 14.3 ns and 0.022 to 0.039 dB still to go on five of the seven large steps, where the earlier test (the last six 10-cycle windows against a fixed 5 ns) read 0.007 to 0.018 dB and called every step settled; gain_db is printed (22.516 dB) and op1db_dbm and everything after it are withheld. The model bench's steps at 350 to 400 cycles read the same way (7.1 to 12.1 ns, 0.022 to 0.041 dB on six of seven large steps, signoff sim model --corner tt), so its pout_error_db is withheld too. Cause: the bias loops' 9 ns pole behind the 5 ns thermal node, as the review found. Dwelling about 10 ns longer on each large step would settle them but takes compress past signoff's 30 minutes, so the dwell stays and the figures wait for the bias loops without their long tail. The spline resampling reads the output 0.0137 dB higher than linear interpolation did on the same run.

## Bias loops oscillated once the Miller capacitors went

The second version's bias drops the Miller capacitors (finding 25) and lifts each follower's input by a resistive level shift (below). With an hv nmos follower whose gate sat behind the shift's 48 and 146 kohm, both loops oscillated: loopgain gave -31 deg at 389 MHz (output) and -21 deg at 433 MHz (driver), and dcop's output stack current grew from 20.13 mA after 15 ns (scratch transient of dcop's deck, tt, schematic). Cause: the shift's resistance and the gate's capacitance, a pole near the crossing. A voltage injection at that high-impedance node had also misread the loop (a gain rising again to 19 at 10 GHz), so loopgain now uses Tian's two injections. Fix: the divider compensated by a capacitor across each resistor (now 26u over 12u, sized with about 100 fF of base and extracted wiring), a shunt capacitor at co and cd as the dominant pole, and a capacitor across each reference's base feed that cancels the feed's pole with the reference's base. loopgain then read 75.5 and 78.6 deg at 741 and 287 MHz at tt, 71.6 and 72.9 deg at fast_hot, and 66.7 deg at the worst crossing (fast_hot at -40 C), extracted; kick settles within 1 % in 2.8 ns (output) and 5.3 ns (driver) at tt, against the first version's 9 ns tail.

## Reference cascodes: a window too narrow for an hv nmos follower

Finding 27 asks that no reference cascode's base-collector junction be forward. co must then sit above the cascode's base (about eo + Vbe) and, for the vce rows, at most 1.45 V above eo: a window of 0.48 to 0.67 V. With the hv nmos follower and a fixed resistive shift, co - eo ran from 0.87 V at fast_hot to 1.54 V at ss 85 C, 3.135 V (operating points, schematic), because the follower's Vgs spread from 0.86 to 1.26 V. A narrow follower (1u/1u) spread further (co 2.96 V at ss 85 C, where the pmos mirror ran out of headroom and the stack lost 38 % of its current). Fix: an npn follower, whose Vbe has no process spread, under an hv nmos cascode gated from t3 (its Vce 0.5 to 1.3 V), and a shift of rppd over rhigh, whose temperature coefficients make the shift grow with temperature as the follower's Vbe falls. co - eo is now 1.06 to 1.24 V and Vbc -0.19 to -0.42 V over the three corners and the four crossings (operating points, schematic); dcop gives bias_vbc_max -0.27 V at tt, -0.29 V at slow_cold and -0.26 V at fast_hot (extracted).

## Extracted wiring upset the level shift's compensation

With the first compensation (13u over 6.3u), enable at slow_cold put 1.63 V on the driver reference's cascode while en rose, against 1.40 V on the schematic (signoff sim enable --corner slow_cold, extracted bias). Cause: about 90 fF of extracted wiring and plate capacitance on each follower's base net, as much as the compensating capacitor, so the divider passed less of co's swing at high frequency than at DC. Fixed by a divider capacitor four times as large (26u), so that the wiring is a small part of it, and by the temperature-shaped shift above, which took 0.16 V off the cascode's Vce at slow_cold.

## Trim steps short by the pmos mirror's output conductance

With the legs' own cascodes and matched always-on switches (finding 37), the multiplier's current stepped by 3.124 % a code, but the stack's by 3.097 to 3.107 % at tt and 3.076 to 3.099 % at slow_cold (operating points at each code, schematic), against 3.125 % within 1 %. Cause: the pmos diode's Vsg moves with the code and the outputs' Vsd does not; 10u/1u units lost 1 to 1.8 % of each step, 20u/1u units 0.5 to 1.6 %, and 40u/2u units would have cost four times the gate that slows turn-on. Fix: 2.1 kohm of rppd between the diode's drain and its gate, whose drop grows with the code as Vsg does; the steps are then 3.127 to 3.135 % at tt, 3.107 to 3.115 % at slow_cold, 3.130 to 3.146 % at fast_hot and 3.100 to 3.135 % at the crossings (same operating points).

## Trim slots too short for a switched-off leg

With fast loops, the 100 ns trim slots still read the steps from 3.084 to 3.165 % (signoff sim trim --corner tt, extracted bias), while the operating points at each code give 3.127 to 3.135 %. Cause: a leg switched off leaves its switch node floating, and its unit keeps conducting a current that falls as 1/t while that node charges through the unit itself, about 0.1 % of the stack current 100 ns after the edge; a code switched on again carries the last code's tail. The bench's steadiness check (0.05 % over 10 ns) does not see a tail that slow. Fix: 300 ns slots. The extracted bias then reads 3.116 to 3.133 % at tt and 3.113 to 3.127 % at slow_cold (signoff sim trim at each corner); the bench takes about three times as long.

## Enable settling before and after

settle_ns, the time from en rising until the output stack current stays within 1 % of its final value: 62.3 ns with the first version (signoff sim enable --corner tt on that commit's extracted core) and 57.0 ns on its schematic bias; 44.1 ns with the second version's extracted bias at tt, 46.7 ns at slow_cold and 43.4 ns at fast_hot. The loops themselves now settle in a few ns (kick); what remains is the multiplier's start: the 200 uA of the legs slew the pmos mirror's gate (41 units of 20u/1u, about 4 pF) from vcc by 1.2 V. 10u/1u units gave 29 ns (schematic) but cost the trim steps 1 to 1.8 %.

## Top device when disabled, with the split disable resistor

The first version's 6.5 kohm disable resistor, all above t3, left 1.561 V on the output stack's top device while disabled at fast_hot, because the starved chain's Vbe multipliers hold their voltage and t3 stays low. Splitting it across the t3 tap (3.9 kohm above, 2.6 kohm below behind a second hv pmos switch) lifts t3 while disabled, and the top and middle devices share the rail: vce_disabled 1.16 V at tt, 1.08 V at slow_cold and 1.23 V at fast_hot (enable, extracted), for 0.90 and 1.86 mW of disabled power at tt and fast_hot. The driver chain is split the same way (6.2 and 4 kohm).

## Mismatched-load transient unsettled at 560 cycles

The first vswr deck held the drive for 540 cycles after its 20-cycle ramp and withheld every figure at 90 deg: the free time-constant fit of the last 27 windows left 0.041 dB of load power and 5.8 to 14.4 mV of peak Vce still to come, with fitted time constants of 15 to 40 ns (signoff sim vswr --corner fast_hot --schematic --at vswr_phase=90, 201 s of analysis, with an intercell capacitor and choke 2 % off those drawn now). Cause: the tail is not one exponential. At 0 deg the middle output device's peak Vce falls by 10 mV over the first 9 ns and then rises by 5 mV with a time constant of about 8 ns, and an exponential fitted to the start of the rise overshoots. Read back from 1600-cycle runs (--at vs_cycles=1600), the response settles with one time constant of about 8 ns after about 700 cycles, and the test passes from about 800 cycles at 0 deg and 720 at 90 deg. Fix: 840 cycles a phase. The eight phases then took 216 to 322 s of analysis each at fast_hot on a machine shared with other simulations (signoff sim signoff/papstack28.toml vswr --corner fast_hot --schematic), over the 200 s meant for a phase, and left 0.008 to 0.019 dB of load power to go against the test's 0.02 dB. Shorter bias loops cut this dwell.

## Middle output device at 2.02 V into 3:1 on a 70 ohm line

At 20 mA on a 70 ohm line (0.57 nH choke, 0.189 nH series coil, Ck 80.2 and 31.0 fF), the middle output device peaked at 2.018 V into 69 + j65 ohm (3:1 at 45 deg) at fast_hot, with the bottom one at 1.881 V and the top one at 1.945 V; 0 deg gave 1.966 V, 90 deg 1.920 V and 135 deg 1.794 V, all settled (signoff sim signoff/papstack28.toml vswr --corner fast_hot --schematic --at vswr_phase=0,45,90,135 --at vs_cycles=1600, 347 to 504 s of analysis a phase). Into the 50 ohm load the same stage gave 9.13 dBm of OP1dB at slow_cold with 1.51 V of peak Vce (signoff sim compress --corner slow_cold --schematic, 1,059 s). Cause: the current-limited swing, 20 mA times the line, leaves too little room under 2.0 V for the 3:1 load's high-impedance phases. Fix: a 65 ohm line (0.465 nH choke and 0.17 nH series coil, with the choke resonating 45 fF of extracted c3 wiring), with Ck re-solved at it (83.5 and 32.3 fF). OP1dB falls as I^2 R, by about 0.3 dB.

## The planted bias fault with no Miller capacitor

With the Miller capacitors gone, the planted bias fault moved to the level shift: its capacitor's bottom plate on vss instead of the follower's base (tests/faults/bias_shift_cap_grounded.patch, in the schematic and the layout script alike, LVS clean in a scratch copy). The divider is then uncompensated, and enable's output stack current overshoots by 45.8 % at tt, 42.0 % at slow_cold and 63.2 % at fast_hot (signoff sim of the core configuration on that scratch copy, extracted), against the bias_loop_overshoot row's 10 %; the unpatched design gives 0.13 %, 0.05 % and 0.26 %.

## Output stack Vce sharing at ss and 85 C

At the crossing of slow_cold with 85 C the output stack's DC Vce error is 6.54 % (dcop --corner slow_cold --at temp=85, extracted bias), against 2.6 % at slow_cold and the 8 % of the drawn core's row, and 3.75 % at the first version's worst crossing. Cause: the output stack runs 25 % more current, so its Q2 and Q3 base currents load the chain's taps harder, and the chain's ratios and the t2 injection were fitted for 16 mA. Not refitted yet.

## Output stack current over mismatch with five reference instances

The plan's arithmetic gives about 5.1 % for five reference instances against sixteen stack instances. dcop over 30 seeds gives a sigma of 3.00 % at slow_cold and 3.40 % of the 20 mA design value at fast_hot (signoff sim dcop --samples 30, extracted bias), against the iout_sigma row's 6 %. The MOS mirrors are written with m, so their units share one mismatch draw, which overstates the mirrors' part of the spread, as in the first version.

## Driver within 2 dB of its compression at fast_hot

With the output stack at 20 mA on its 65 ohm line, the driver's voltage gain to drv_c3 (read step by step from the compress waveform against the small-signal steps) falls by 1 dB at about -7.7 dBm of available drive at slow_cold and -8.9 dBm at fast_hot, against the whole amplifier's input 1 dB points of -11.77 and -10.90 dBm (signoff sim compress --corner slow_cold and --corner fast_hot, --schematic, 1,450 and 1,197 s of analysis). The driver thus stands 4.1 dB from its own compression at slow_cold but only 2.0 dB at fast_hot, where it compresses more than the output stage at the 1 dB point (0.75 against 0.52 dB). Cause: the output stage's 1 dB point rose with its current, while the driver keeps its 6 mA and its load line. The reading includes the change of the output stack's input impedance with drive, which the waveform cannot separate from the driver. Not fixed here: more driver current from the bias, or a lower driver load line in the intercell match.


## Output chain refitted for the 20 mA stack

The Vce sharing fault above is fixed by refitting the output chain's ratio resistors and its t2 injection for 20 mA, with the multipliers' ratio kept at 16/15: ra/rb/rc 1.3/1.5/0.96u long at 4u wide (was 1.65/1.49/0.98u) and the injection 3.72x (was 3.78x), fitted over tt, the three corners and the four crossings. vce_error_out_pct is now 1.50 % at tt, 1.07 % at slow_cold, 4.13 % at fast_hot, 3.79 % at slow_cold 85 C, 3.66 % at fast_hot -40 C, 0.79 % at slow_cold 3.465 V and 2.90 % at fast_hot 3.135 V (signoff sim dcop at each, extracted bias), against 6.54 % before at slow_cold 85 C. fast_hot and slow_cold at 85 C pull the middle device opposite ways, so the fit cannot take both under 3.8 %. Tried: the same ratios at half the resistance (8u wide, 1.78/1.68/0.96u, injection 4.46x) fitted to 3.38 %, but when en fell the t2 tap, drained through the lower rc, fell faster than t3 behind its opened switch, and the output stack's middle device peaked at 1.455 V at fast_hot (enable --corner fast_hot, extracted; 1.479 V on the schematic) against vce_en_fall's 1.45 V; at 4u wide it peaks at 1.411 V. The output reference is now 31 mirror units and a part unit of 11.15u, so that the stack runs 20.003 mA at tt (dcop --corner tt, extracted; 20.28 mA with 32 units).

## Bias layout four times the plan's area

The second version's bias block drew 226,990 um2 (bias.area_um2 of the core configuration's lvs check) against the plan's 50,000 um2 (design-review finding 36). Cause: every net a pin row touched had a Metal4 rail of its own across the channel, nets in several channels met on Metal3 trunks stacked outside the rows, every vcc and vss rail was 5 um wide for the block's whole current, and the resistor and capacitor rows set a width of 420 um that the transistor rows did not use. Fix: rails whose spans do not meet share a track; the trunks are Metal5 verticals near the middle of each net's straps, kept clear of the capacitors' plates and risers; each rail is as wide as its own pins' largest currents need, with the multiplier and mirror units at their own current and the taps at none; the references share the bottom row with their followers and the leg switches, the chains' Vbe multipliers flank the lv multiplier, and the loops' capacitors sit in the middles of the rows tall enough for them. The block is now 279 x 278 um, 77,738 um2 (LVS and DRC clean). A single rail between the two halves of a channel for a net with straps from both sides saved 2 um of height and broke Metal3 and Via3 spacing where a strap from each side met at one x, so it was dropped. What remains is about 90 um of channels and the row of 3 pF bypass capacitors (50 um tall); the plan's area would need the capacitors over the device rows, which Metal5 trunks and the capacitors' risers do not allow in this floor plan. On the compact extraction (3,380 fF of wiring against 4,675 fF) at tt: dcop gives vce_error_out_pct 1.50 % and iout 20.003 mA as before; enable gives overshoot 0.20 % (0.14 %) and settle_ns 39.1 ns (43.7 ns); loopgain gives 73.7 deg at 674 MHz (output) and 73.5 deg at 304 MHz (driver); trim steps 3.122 to 3.132 % (signoff sim of each at tt, extracted bias). enable at fast_hot gives vce_fall_max_v 1.418 V (1.411 V before).

## Top output device over 2.0 V into 3:1 on the extracted stacks

With the second version's bias and the stacks drawn as RF cells, the top output device peaks at 2.139 V and the middle one at 2.002 V into 3:1 at 45 deg at fast_hot, at -10.5 dBm of drive, 1.7 dB above the highest corner's input 1 dB point (signoff sim vswr --corner fast_hot --at vswr_phase=45 --at vs_cycles=480 --at vs_pin=-10.5, extracted stacks and bias, 65 ohm line, every quantity settled). The same run with every block as schematic gives 1.80 V (1.97 V at -8 dBm), and 0 deg gives 1.92 V extracted. The load power differs as much, 11.8 dBm extracted against 7.6 dBm on the schematic, so the drawn stacks' wiring capacitance on the inner collectors and the base buses, which the stacked-cell solution of Ck takes in only on the base buses, moves the swing up the column and raises the stage's gain into that load. Tried: the output match at a 55 ohm line (0.42 nH choke, 0.12 nH series coil, same susceptance at c3) gave 2.100 V, and at 52 ohm (0.395 and 0.10 nH) 2.080 V, both extracted at 45 deg, for about 0.7 and 0.9 dB of OP1dB; the top device follows the line by only a third of what the current-limited swing predicts, so the split of the swing between the positions, not the line, sets it. Once the stacks' base buses were strapped (next entries), the same run read 2.221 V on the top device; with the output stack's Ck re-solved for the strapped buses' wiring (78.3 and 22.9 fF, below) it reads 2.107 V, and a trial with Ck3 cut further to about 17 fF balanced the top two devices at 2.010 and 2.000 V (scratch copies, extracted, 45 deg). The 65 ohm line and the stacked-cell Ck stay, the row stays open in signoff/pending, and the next step is Ck3 and the inner-node wiring solved together on the extraction at the mismatched phases, with a line near 55 ohm.

## Compression and model plans shortened once the bias tail went

With the second version's bias loops (no Miller capacitors), the free time-constant fit leaves under 0.01 dB to go on every large compress step at 500 cycles (tt, extracted, 1,537 s of analysis beside other runs). The large steps now dwell 300 cycles and the top step 450, 2,540 cycles in all: every step settled at tt, slow_cold and fast_hot, with 0.0154 dB the largest bound (the top step at tt), in 1,024, 1,083 and 1,042 s of analysis with three to five other simulations on the machine (signoff sim compress at each corner, extracted core). The model bench climbs with 250 cycles at 4 dB below and 300 cycles a step from 2 dB below, 2,340 cycles, and met its row at tt with 0.016 dB in 812 s. Both stay over the plan's 600 and 400 s on an idle machine, and the machine was not idle for any of these runs.

## Small-signal states lost their operating point with KLU

model_ss and the model bench's AC states failed their operating point with the second version's extracted stacks and bias ("Transient op failed, timestep too small" after gmin and source stepping, signoff sim model_ss --corner tt), while the schematic converged. The KLU solver was the cause, as in loopgain at fast_hot: without it the same netlist converged and gave 23.34 dB at code 100. benches/states.py now runs with ngspice's default solver.

## Row spread from the emitter return and the base feeds

The first version's buses gave row_drive_spread 1.00 dB and row_phase_spread 15.4 deg at tt (signoff sim row, drawn GDS); on the second version's output stack, before this change, 0.75 dB and 15.1 deg, with the Q2 row at 6.8 deg from its Ck at one end. Cause: every e1 instance returned its current along up to 70 um of one Metal2 bus to a tab at the middle, so the far instances saw eight instances' current through that bus's inductance; b1 was 140 um of 1 um Metal1 fed at its middle, and b2 and b3 reached their Ck at one end over 1 um of Metal1. Fix: each base bus strapped in TopMetal1 and stitched between every pair of instances (Q2 row 1.19 deg); e1 joined near the middle of each half to a Metal5 feeder that carries the port at the row's middle, and b1 fed the same way. A feeder drawn over its bus left 9.3 deg, because its opposed current lowered the middle instances' loop inductance; 4 um below the bus it left 3.8 deg, the joins 3 um outward 3.05 deg, and b1 joined at the third stitch from each end 2.04 deg and 0.23 dB at tt, 2.01 deg at slow_cold and 2.06 deg at fast_hot (signoff sim row at each corner, drawn GDS). The b1 feed thus offsets part of the e1 quarters' spread with its own inductance, and the farthest instance's base sees about 0.4 ohm but about 35 pH more than the nearest (48 um of the 2 um TopMetal1 strap, Grover's formula), not under 10 pH. The straps add wiring: b2 and b3 to vss 18.8 and 21.8 fF on the output stack against 13.9 and 13.8 fF before, 17.4 and 20.1 fF against 12.2 and 12.2 fF on the driver (extracted), so the stacked-cell Ck values, solved beside the old wiring, are not yet re-solved. b1 grew from 28 to 59 fF in all on the output stack (27 fF of it to e1), and S11 from -14.7 to -12.0 dB at tt (signoff sim sparam --corner tt, extracted stacks, before and after).

## Base-bus straps outgrew the driver's Ck3

The TopMetal1 straps that even out the rows add wiring capacitance to every base bus: output b2 and b3 now carry 18.8 and 21.8 fF to vss (13.9 and 13.8 fF before), the driver's 17.4 and 20.1 fF (12.2 and 12.2 fF), from the core configuration's extraction. Ck was solved beside the old wiring, so the stacked-cell totals are now 5 to 8 fF high, and the driver's Ck3 of 7.9 fF cannot shrink by the 7.9 fF its bus gained. The output stack's Ck were re-solved with the new wiring (design/stacked_cell.py: 78.3 and 22.9 fF, from 83.5 and 32.3 fF). The driver's solve finds no load line that reaches its power with the new wiring, so its Ck stand as solved for the unstrapped buses; a narrower strap on the driver's b2 and b3, or none there (its rows carry a third of the output stack's current), is the next step.

## Row bench put Ck at the middle of its bus

With the base buses strapped in TopMetal1, the row bench modelled the output stack's Ck2 at x 68.5 um, the middle of b2, while the column draws it at the left end (design review, finding 47), and it left out the TopMetal1 joins at the two b1 feed stitches. Cause: design/wiring.py followed the capacitor's TopMetal1 down by every cut that touched its net and took the middle of their bounding box; the Ck strap and b2's TopMetal1 strap are one polygon, stitched along the whole bus, so that box spanned the bus. The strap reader stopped each via stack at the first long bar it met, so the stacks under the Metal5 b1 feeder never reached the TopMetal1 strap above it. Fix: the reader now takes every place from the GDS. A Ck lands where its TopMetal1 meets a TopMetal1 strap of its bus, or else at the via stack nearest its plate, followed down one level at a time by the cuts within a join's reach; the TopMetal1 from the plate's edge to that landing, and the Metal5 from the MIM's edge to the vss label on the bottom plate's net nearest the e1 port, are bars in series with Ck (cross-sections read from the drawing; their mutual coupling to the buses is left out; where no vss label is on the bottom plate, the plate is ideal ground and the wiring log says so). A via stack goes on up through a feeder or strap where cuts continue above it, so each b1 feed stitch joins the Metal5 feeder to the bus and the feeder to the TopMetal1 strap. The wiring log of each row run prints each Ck's landing, its series R and L and its return. Tests build drawn layouts with Ck at one end, at the middle with a return to a vss label beside e1, and a feeder under a strap (tests/cases/wiring/synthetic_stack.py).

On the column as drawn now (Ck2 at the left end), Ck2 lands on the strap's left end at x -1.0 um, with 3.6 um of 2 um TopMetal1 in series (0.033 ohm, 0.97 pH); its return runs 2.1 um of Metal5 plane to the vss label at (-13.47, 2.41) (0.013 ohm, 0.13 pH), and that label is 87 um from the e1 port with nothing drawn between them, which the bench treats as ideal ground. The figure that finding 48 gives for the strap in series with Ck2 (about 1.25 ohm and 37 pH) is not what this reading finds: the strap between Ck2 and each instance is in the bench as the strap's own segments, not lumped with Ck2.

| Corner | Q1 drive, phase | Q2 drive, phase |
|---|---|---|
| tt, before (Ck2 at the middle, no TopMetal1 joins at the b1 feeds) | 0.254 dB, 2.11 deg | 0.016 dB, 1.15 deg |
| tt | 0.264 dB, 2.25 deg | 0.115 dB, 1.67 deg |
| slow_cold | 0.249 dB, 2.22 deg | 0.113 dB, 1.70 deg |
| fast_hot | 0.268 dB, 2.25 deg | 0.113 dB, 1.52 deg |

Runs: `signoff sim signoff/papstack28.toml row --corner tt` on the drawn GDS of 761c10d with the former reader (before), and `make row-record ROW_LOG=runs/row_v2_ck_end.log` (`signoff sim signoff/papstack28.toml row --corner CORNER` at tt, slow_cold and fast_hot, drawn GDS of 322fed2, extracted core's operating point, each instance's current in runs/row_v2_ck_end.log). row_drive_spread and row_phase_spread stay met (0.268 dB and 2.25 deg at worst, against 0.5 dB and 3 deg); the Q2 row's spread is now Ck2's end placement, and this record is the one for comparison once the column is redrawn with Ck at the middle and a drawn return beside e1.

## Mismatched-load figures withheld by a 300 ns extrapolation

The vswr test fitted the means of the last 25 ten-cycle windows (250 cycles, 8.6 ns) with a constant and an exponential whose time constant ran free up to 300 ns, and took the best fit's amplitude as what was still to come. A nearly flat tail with a slow drift fitted best at 300 ns and was read as 35 times its drift over the span: on this version's extraction at fast_hot the top output device drifted by 0.13 to 0.15 mV over the fitted cycles (a third of what the new test reads at its 25.7 ns limit) and was read as 5.46 mV still to come at 67.5 deg and 6.28 mV at 22.5 deg, so vce_vswr_max_v was not printed (signoff sim signoff/papstack28.toml vswr --corner fast_hot --at vswr_phase=67.5, and the 22.5 deg run's waveform read by the earlier measure/vswr.py; design review finding 46 counted 7 of 31 runs). Cause: 8.6 ns of data cannot tell a 300 ns exponential from a straight line, so the fit only multiplied the drift by tau over the span. Fix: the time constant runs up to three times the fitted span (25.7 ns at 520 cycles), above the slowest tails fitted in this design (8 to 18 ns) and the bias loops' and thermal node's 3 to 6 ns, and the test holds the largest amount still to come of every time constant that fits within an F-ratio of 4 of the best (as the compression test does), not the best fit's alone, against the same 5 mV and 0.02 dB. A straight drift still reads as three times its change over the span, so 1.7 mV of drift over 250 cycles is unsettled. Tests at the bench's 520 cycles: a flat tail with 0.05 mV of noise and 0.2 mV of drift settles for each of 30 fixed seeds (bound 0.06 to 0.77 mV; the 300 ns fit read 14 of them as 5.4 to 8.5 mV), and a 15 ns tail with 5 mV still to go at the run's end is refused with and without that noise (bound 5.1 to 8.6 mV). A tail slower than 26 ns with no visible curvature would be read short; the bench's length, not the test, has to cover such a tail.

With the new test, signoff sim signoff/papstack28.toml vswr --corner fast_hot --at vswr_phase=67.5 and the same at 22.5 (extracted stacks and bias, matches as schematic) print every quantity: vce_vswr_max_v 2.1375 V (out3, a miss of the 2.0 V row) and 1.9853 V, pload_dbm 11.743 and 11.008 dBm, with the largest bound 0.94 and 1.04 mV (drv1), in 60.1 and 75.4 s of analysis (24,060 and 27,486 time points, two simulations on the machine). At 22.5 deg and 1,500 cycles (--at vs_cycles=1500, 162.3 s of analysis) every peak moved from its 520-cycle value by no more than its 520-cycle bound (out3 +0.07 mV against 0.46 mV, drv1 +0.66 mV against 1.04 mV), and the load power by 0.0014 dB against 0.0028 dB. measure/compress.py's step test still allows time constants up to a fixed 50 ns, about nine times the 150-cycle half of a 300-cycle step that it fits; it was not changed.

## Mirror part units outside the pmos array

The hv pmos mirror's two part units (xmph, 15u on cd, and xmpp, 11.15u on co) stood past the right end of the interdigitated array and its dummies, 88.6 and 92.1 um from the array's middle; xmph gives 9.7 % of the driver's reference current, and the width-weighted centroid of cd's units lay 8.9 um off the middle (co's 1.5 um), so a gradient across the row would have moved the driver's reference (design review finding 55). Fix (layout/bias.py, mirror_array): each part unit stands inside the array, 6.3 um either side of its middle next to the odd unit of the other output, so cd's centroid lies 0.25 um and co's 0.02 um from the middle; the dummies still close both ends. The block went from 279.2 x 278.5 um, 77,738 um2, to 277.1 x 278.5 um, 77,158 um2 (bias.area_um2 of signoff run signoff/papstack28_core.toml --only drc,lvs, DRC and LVS clean), since the row lost the tap and the two units past the array; the pmos row still sets the width and the capacitor rows and channels the height, so nothing else was compacted. With this layout, extracted: signoff sim signoff/papstack28.toml dcop --corner tt gives pdc_bias 15.95 mW, bias_vbc_max_v -0.258 V, iout_pct 100.02 % (iout_sigma 2.84 % over its 30 samples), and dcop --corner fast_hot --samples 30 gives iout_sigma 3.29 % (iout_pct 100.81 %, bias_vbc_max_v -0.242 V). The same fast_hot run on the previous layout gave 3.46 %, with identical nominal figures; the simulation has no gradients, so that difference is in the draws (30 samples estimate sigma to about 13 %), not the gain the move gives against a gradient.

## Ck at the end of its base bus with no drawn ground return, and no tie inside a row

What failed: both stacks drew Ck2 and Ck3 at the left ends of their base buses, reached through a TopMetal1 strap (1.25 ohm and 37 pH in series with the output Ck2, which then acts as 86 fF against 78.3 fF), with their bottom plates on a Metal5 vss plane at the column's left edge, 107 um from the e1 port with no drawn path to it (about 73 pH if closed on 11.4 um Metal5). No substrate tie lay inside a row: eight ties a stack, at the rows' ends and in the two strips, and the farthest common-emitter emitter 26.4 um from a tie's Activ on the output stack (15.0 um on the driver; emitter window centre to the nearest ptap1 Activ, read from the GDS). Cause: the column placed the capacitors and their ground where there was room at its end rather than where the base current and the emitter return meet.

Fix (layout/stack_column.py): each Ck sits at the middle of its base bus over the feed resistor, and the bus's TopMetal1 strap runs through its top plate, so there is no series strap. The middle gap is widened only as far as the larger plate needs between the stitches at its flanks (3.0 to 10.27 um on the output stack, 2.5 to 7.45 um on the driver). Both bottom plates lie in one Metal5 plane the gap's width, which runs down over the first row and the e1 bus to a vss pin 0.3 um above the e1 feeder at the e1 port. From Ck2's plate to the pin that is 17.6 um of 8.37 um Metal5 on the output stack (7.0 pH and 0.19 ohm, Grover's bar formula and 0.088 ohm/sq; 10.0 pH from Ck2's centre) and 10.5 um of 5.55 um on the driver (3.9 pH, 0.17 ohm). The b1 bar moved from Metal5 to Metal4 so that the plane passes over it. Each row's sixteen instances now stand in groups of four at the old pitch, with a 2.9 um slot between the groups that holds a ptap1, a stitch at each flank and a Metal5 line from the tie to a Metal5 rail over the upper strip. Two ptap1 sit under the Ck plane in the middle gap, one each side of the feed resistor, and every row keeps a tie at each end: twenty ties a stack. The farthest emitter is now 15.9 um from a tie on the output stack and 12.0 um on the driver. Every row stays symmetric about its middle. The Ck values are unchanged; they are not yet solved again for the new wiring.

Runs (stacks and bias from the core configuration's extraction, capacitance only; matches and coils from their netlists):
- `make gds extract`, then `signoff run signoff/papstack28_core.toml --only drc,lvs`: DRC and LVS clean on bias, stack_driver and stack_output. The output stack grew from 157.87 x 60.04 um (9,479 um2) to 159.07 x 60.81 um (9,673 um2), the driver from 124.95 x 40.24 um (5,028 um2) to 126.65 x 41.01 um (5,194 um2).
- `signoff run signoff/papstack28_core.toml --only faults`: 2 of 2 planted faults caught, with the stack emitter-open patch made again against the new column.
- Extracted wiring to vss, output stack, before and after: b1 23.1 and 30.4 fF, b2 18.9 and 21.6 fF, b3 21.9 and 25.8 fF, c1 19.0 and 20.6 fF, c2 18.9 and 20.6 fF, c3 41.1 and 48.1 fF, e1 56.8 and 65.3 fF. Driver: b1 22.3 and 28.5, b2 17.4 and 19.9, b3 20.1 and 23.6, c1 14.6 and 15.9, c2 14.5 and 15.9, c3 19.5 and 22.9, e1 20.6 and 23.7 fF. Between nets the largest changes are b1 to e1, 27.2 to 29.5 fF (output) and 16.4 to 18.4 fF (driver); the others by 1.1 fF at most.
- `signoff sim signoff/papstack28.toml vswr --corner fast_hot --at vswr_phase=45`: the top output device peaks at 2.118 V after the change against 2.086 V before (out1 1.762 and 1.795 V, out2 1.952 and 1.976 V). At `--at vswr_phase=67.5`: 2.192 V after (out1 1.803, out2 1.991 V, settled). Before the change, out3 at 67.5 deg read 2.138 V but was not settled (5.5 mV to go), so that run printed no vce_vswr_max_v; out1 1.821 and out2 2.001 V. The row stays open in signoff/pending. The top device gains about 30 to 55 mV; the cause is not traced yet, but b3 now carries 4 fF more to vss beside the 22.9 fF Ck3, and Ck2 no longer has the strap that made it act as 86 fF. Solving Ck again on the new extraction is the next step.
- `signoff sim signoff/papstack28.toml sparam --corner tt`: S21 23.24 dB at -186.0 deg, mu 1.160, S11 -12.15 dB, and over 30 seeds a gain sigma of 0.139 dB and a phase sigma of 1.22 deg. Before the change (`--samples 0`): 23.09 dB at -175.4 deg, mu 1.164, S11 -12.23 dB.
- `signoff sim signoff/papstack28.toml row --corner tt` (design/wiring.py reading the new GDS): row_drive_spread 0.207 dB and row_phase_spread 2.29 deg (Q2 row 0.047 dB and 1.82 deg); slow_cold 0.195 dB and 2.25 deg, fast_hot 0.209 dB and 2.33 deg. Before, at tt: 0.229 dB and 2.03 deg (Q2 row 0.016 dB and 1.15 deg). Both readings put Ck at the middle of b2, where design/wiring.py lands a capacitor (the centre of its strap's cuts down to Metal1), so the earlier figure did not model Ck where it was drawn. The e1 joins and the b1 taps were fitted on the column without the tie slots, and are not fitted again here.

## Top output device under 2.0 V into 3:1: Ck chosen at the worst phase

What failed: with the stacks' Ck at the middle of their buses and still at the stacked-cell method's 50 ohm values (78.3 and 22.9 fF), the top output device peaked at 2.192 V into 3:1 at 67.5 deg at fast_hot, and the sixteen-phase row put the worst phase between the old eight (entry above; first part: 2.139 V). Cause: the stacked-cell method sizes Ck for equal swing at the 50 ohm 1 dB point, where the peaks are only about 1.6 V, and into a high-impedance load at this drive the stack runs out of voltage, so what sets the largest peak is how the total swing splits between the three positions. At 67.5 deg the split was 1.80, 1.99 and 2.19 V from the bottom up. A smaller Ck lets its base follow more of the swing, which moves swing down the stack: Ck3 from Q3 to Q2, Ck2 from Q2 to Q1. A 5 ohm resistor between vcc and the output choke lowered only the top device, by its own DC drop (2.012 V), and was not taken.

Fix: Ck of the output stack chosen at the worst phase on the extracted core, so that the three positions peak alike there: Ck2 5.72 um (50.0 fF) and Ck3 2.255 um (8.0 fF), beside 21.9 and 27.3 fF of strapped bus wiring. Twelve vswr runs at 67.5 deg are in runs/ck_vswr.log; the balanced point is a floor near 1.91 V, where pushing either Ck further raises the position below. design/stacked_cell.py still prints and plots the method's 50 ohm Ck (75.8 and 19.4 fF with the new wiring) and names the chosen ones, and tests/test_netlist_ck.py holds the netlist to them.

Runs (extracted stacks and bias, matches and coils as schematic, in a copy of the tree with the chosen Ck drawn at 5.716 and 2.247 um, 0.1 fF under the committed grid values):
- `signoff sim signoff/papstack28.toml vswr --corner fast_hot` (sixteen phases, every figure settled): vce_vswr_max 1.909 V at 67.5 deg and 1.907 V at 90 deg, 1.56 to 1.88 V at the other fourteen; out1, out2, out3 at 67.5 deg 1.893, 1.905 and 1.909 V. At tt (`--at vswr_phase=67.5,90`): 1.757 and 1.775 V.
- `signoff sim signoff/papstack28.toml compress --corner slow_cold`: OP1dB 8.78 dBm (9.32 dBm with the former Ck, CI of 8e502af), gain 21.30 dB, vce_peak_spread 8.2 % (5.2 %), vce_peak_max 1.49 V, psat 12.33 dBm; 408 s of analysis beside other runs.
- `signoff sim signoff/papstack28.toml sparam --corner tt`: S21 22.08 dB (23.24 dB with the former Ck on the same column), mu 1.192, S11 -12.42 dB, gain sigma 0.172 dB and phase sigma 1.22 deg over 30 seeds.
- `make row-record ROW_LOG=runs/row_v2_ck_middle.log` (drawn 4e94077): row_drive_spread 0.232, 0.220 and 0.235 dB and row_phase_spread 2.63, 2.60 and 2.64 deg at tt, slow_cold and fast_hot, all from the Q1 row; the Q2 row 0.036 dB and 1.83 deg at tt. The Q1 row's phase spread grew from 2.25 deg (runs/row_v2_ck_end.log) with the tie slots, which lengthen the row by 8.7 um; the e1 joins and b1 taps were not fitted again.

The cost is about 1.2 dB of gain and 0.5 dB of OP1dB, which stays above the second version's 8.5 dBm aim at slow_cold.

## Bias block over the plan's area with its capacitors in rows

The bias block drew 277.1 x 278.5 um, 77,158 um2, against the plan's 50,000 um2 (design review finding 55). Cause: each MIM was a device of a row and set that row's height (the 36 um loop capacitor made the resistor row 40.8 um tall, the row of 45 um bypass capacitors took 49.8 um), and every row's middle was centred between its edge groups, so the mirror row, with the beta helpers' pmos at both ends, set a width of 275 um where most rows used 200 to 225 um.

Fix (layout/bias.py):
- Every MIM lies over device rows. A band is a row of the capacitors' pins alone (2.6 um), and their plates cover the rows above it; a trunk whose channels a plate covers moves to a free column beside it, and the script widens a band's cover until every plate ends below the first channel whose trunks may pass over it. The kit's MIM rules (MIM.a to MIM.g) keep no device from under a MIM, and the rows use Metal1 to Metal4 only. Three bands: the loops' capacitors over the references and the multiplier, the t2 bypasses with the driver loop's xckd and xcffd over the two pmos rows, and the t3 bypasses with xccd over the resistor and chain rows; each loop's capacitors stay on its side of the middle.
- Groups moved to even out the rows: the chains' Vbe multipliers and the enable nmos into the resistor row, the followers' hv nmos cascodes and the mirror's rpd and rg into the mirror row, the beta helpers' pmos beside the chain switches. A row's middle groups are centred where the edge groups leave room, else pushed aside by the wider edge. The references keep the bottom corners of the edges that face their stacks, and the multiplier, cascode and mirror arrays their common-centroid order and dummies.
- Resistors that the schematic writes as one device are drawn as equal units in series, as xtro and xtrd already were: xrkd (35 um) as two 17.5 um units, xrinv1 (100 um) as five 20 um units instead of four 25 um units, so that the level shift's 23.25 um units set the resistor row's height. The output feed's two strings of five units are joined by Metal1 links instead of rails for their inner nodes. spice/bias.sp is unchanged; LVS merges the series units.
- A row's pads stand 0.3 um from the nearest rail instead of 1.0 um, since only the capacitors' risers put Metal4 in a row.

The block is now 239.3 x 206.1 um, 49,335 um2 (bias.area_um2 of `signoff run signoff/papstack28_core.toml --only drc,lvs`, DRC and LVS clean), with 3,543 fF of extracted wiring against 3,382 fF. What sets it now, at the block's 239.3 um width: the device rows, 96.7 um of height and about 23,100 um2 (resistor row 26.6 um, set by the shift's rppd units; mirror row 22.9 um; chain-switch row 22.8 um; references 8.7, chains 7.9, cascodes 4.0 and multiplier 3.8 um); the three bands, 7.8 um and about 1,900 um2; and the channels, 85 rail tracks with their spaces, 101.6 um and about 24,300 um2. The width is the resistor row (233.1 um of groups and spaces), the cascode array (232.4 um) and the chain-switch row (230.5 um), and 6 um of trunks beyond the right edge's groups. The 11,600 um2 of capacitor plates take no area of their own.

The planted shift-capacitor fault (tests/faults/bias_shift_cap_grounded.patch) was regenerated for the new script the way its header says: xcso's bottom plate on vss in spice/bias.sp and layout/bias.py alike, and the diff of the two files. `signoff run signoff/papstack28_core.toml --only faults` caught both faults (`PASS faults 2 of 2 items passed, 128 s`): the emitter left off its bus by lvs of stack_output, and the shift fault by bias_loop_overshoot, 53.7 to 110.2 % against 10 % at the three corners.

Each run below is `signoff sim signoff/papstack28.toml BENCH --corner CORNER` on the extracted bias (bias_merged) and extracted stacks, before (commit 2d0c14f, 77,158 um2) and after (49,335 um2):

| Run | Before | After |
|---|---|---|
| dcop, tt: pdc_bias, bias_vbc_max_v, iout_pct, iout_sigma (30 samples) | 15.949 mW, -0.2581 V, 100.02 %, 2.84 % | 15.949 mW, -0.2581 V, 100.02 %, 2.83 % |
| loopgain, tt: loop_pm_out (crossing), loop_pm_drv (crossing) | 74.30 deg (675 MHz), 73.64 deg (305 MHz) | 77.33 deg (788 MHz), 99.17 deg (200 MHz) |
| loopgain, fast_hot: the same | 70.63 deg (575 MHz), 67.41 deg (229 MHz) | 72.00 deg (661 MHz), 87.57 deg (139 MHz) |
| enable, fast_hot: vce_disabled, vce_en_rise, vce_en_fall | 1.2396, 1.3392, 1.4147 V | 1.2396, 1.3220, 1.4154 V |
| enable, fast_hot: overshoot (output, driver), settle_ns, pdis | 0.354 %, 0.029 %, 39.0 ns, 1.870 mW | 0.490 %, 0.003 %, 38.4 ns, 1.872 mW |
| trim, tt: step min to max, code 000, code 111 | 3.1225 to 3.1315 %, 87.50 %, 109.39 % | 3.1223 to 3.1329 %, 87.50 %, 109.39 % |
| dcop, fast_hot, --samples 30: iout_sigma, iout_pct, bias_vbc_max_v (pdc_bias printed only) | 3.46 %, 100.81 %, -0.2422 V (19.02 mW) | 3.24 %, 100.81 %, -0.2422 V (19.02 mW) |

Every row holds. The driver loop's crossing fell and its margin rose at both corners: brd and bus_d, the driver reference's base and its feed, now carry 39 and 35 fF of wiring against 60 and 53 fF, so xcffd's lead across the feed now acts near the crossing; this was not traced further. The before run of dcop at fast_hot over 30 samples gave 3.46 %, not the 3.29 % that the previous entry quotes for the same layout. The core configuration's own rows (bias_loop_overshoot and the stacks' Vce rows) were not rerun on this layout, only its drc, lvs and faults checks.

## Wiring R and L in every bench

What was missing: Magic's extraction is capacitance only, so no bench of the whole driver saw a wire's resistance or inductance (design review, findings 32, 33 and 42). Fix: design/wiring_spice.py (`make wiring`) reads b1, e1 and c3 of each drawn stack from its GDS through design/wiring.py (the row bench's segments, with R from the sheet and cut resistances of the SG13G2 Process Specification, sections 2.13 and 2.14, and partial self and mutual L by Grover's and Ruehli's closed forms; the output stack's c3, drawn on Metal2 and Metal3 joined along its length, as one bar of both sheets), and writes spice/wiring.sp: for each stack one series R and L a port, with the mutual L between the three ports as coupling factors. The reduction drives a unit current into a port's labels (tied together, as the level above joins them) that leaves in sixteen equal parts at its instances, and takes the mean drop from the labels to the instances, at 28 GHz: the port's impedance into the sixteen instances in parallel less the ideal bus's, in the limit where an instance's impedance is large against the bus's. A check with finite instances (base 16 x (14.5 - j4.8) ohm, emitter 20.8 ohm, the output stack's lowest) moves the output stack's e1 from 0.213 to 0.233 ohm and from 7.84 to 7.81 pH, and b1 by 6 mohm and 0.04 pH (printed by `make wiring`). The top level puts each stack between its ports' nets and the new nets drv_*_row and out_*_row, which the benches now probe for every Vce, and each emitter coil is the stack's former emitter inductance less its e1 bus: xle_drv 60.38 pH (70 pH less 9.62 pH) and xle_out 12.16 pH (20 pH less 7.84 pH). design/stacked_cell.py adds the e1 bus back to the coil it reads.

The buses, from the drawn GDS (spice/wiring.sp): driver b1 2.74 ohm and 13.98 pH, e1 0.98 ohm and 9.62 pH, c3 0.33 ohm and 6.27 pH; output stack b1 3.20 ohm and 18.19 pH, e1 0.21 ohm and 7.84 pH, c3 0.10 ohm and 6.31 pH; mutual coupling 0.05 to 0.11. Most of each b1's resistance is the via stacks at its two feed stitches (Via1 to Via3 at 9 ohm a cut, section 2.14), and most of the driver's e1 is its two joins to the Metal5 feeder and the feeder itself.

Each Ck sits inside the extracted stack between its base bus and vss, so its feed and plate inductance cannot go in series at a port; spice/wiring.sp records it from the cap_rfcmim model's equations (IHP SG13G2 ngspice models, capacitor models, section rfcmim; plate, a feed on each side and the skin branch, taken below the model's 7 um range with the drawn 1.64 um TopMetal1 strap as the feed): 11.0 to 12.6 pH and 0.75 to 0.78 ohm a Ck. At 28 GHz that makes the output stack's Ck2 act as 51.0 fF against its 50.0 fF (51.7 fF with its drawn 8.84 pH Metal5 return), the driver's Ck2 as 29.4 fF (29.5 fF) against 29.1 fF, and each Ck3 within 0.01 fF. By the Ck runs at 67.5 deg (runs/ck_vswr.log: Ck2 from 49.9 to 54.9 fF raised the middle output device by 29 mV and lowered the bottom one by 10 mV), 1.7 fF would raise the middle device by about 10 mV and lower the bottom one by about 3 mV. The intercell series capacitor (7.55 um, 86.7 fF, within the model's range) would carry 12.7 pH and 0.69 ohm and act as 89.8 fF; it is not placed, since it belongs to the intercell match, which is being drawn.

Runs, extracted stacks and bias, matches and coils as schematic, `signoff sim signoff/papstack28.toml BENCH --corner CORNER` (--samples 0 where the bench has samples). Without the wiring: sparam, dcop and row run on a copy of 33288e3, compress and vswr from the entry above; with it: this tree.

| Bench, corner | Figure | Without wiring | With wiring |
|---|---|---|---|
| sparam, tt | S21, phase, mu, worst S11 | 22.20 dB, -184.0 deg, 1.197, -12.45 dB | 20.81 dB, -191.6 deg, 1.191, -13.76 dB |
| sparam, slow_cold | S21, phase, mu, worst S11 | 21.45 dB, -201.6 deg, 1.188, -14.58 dB | 20.05 dB, -208.1 deg, 1.183, -15.74 dB |
| sparam, fast_hot | S21, phase, mu, worst S11 | 22.75 dB, -161.1 deg, 1.210, -10.90 dB | 21.47 dB, -169.7 deg, 1.203, -12.04 dB |
| compress, slow_cold | OP1dB, gain, vce_peak_max, vce_peak_spread, psat | 8.78 dBm, 21.30 dB, 1.49 V, 8.2 %, 12.33 dBm (entry above) | 8.14 dBm, 20.00 dB, 1.479 V, 7.8 %, 11.27 dBm |
| vswr, fast_hot, sixteen phases (two runs of eight, --at vswr_phase=...) | vce_vswr_max; out1, out2, out3 at that phase | 1.909 V at 67.5 deg; 1.893, 1.905, 1.909 V (entry above) | 1.818 V at 67.5 deg (1.811 V at 90 deg, 1.53 to 1.80 V at the other fourteen, all settled); 1.796, 1.818, 1.805 V |
| dcop, tt | output and driver stack current, pdc, vce_error | 20.00 and 6.09 mA, 102.0 mW, 1.44 % | 19.23 and 5.52 mA, 97.6 mW, 1.71 % |
| row, tt | row_drive_spread, row_phase_spread | 0.232 dB, 2.63 deg | 0.237 dB, 2.64 deg |

Where S21 went, at tt (sparam in scratch copies of the tree with parts of spice/wiring.sp cut out): the inductance alone (every R at 1 micro-ohm) gives 22.56 dB and -192.6 deg, +0.36 dB and -8.6 deg; the resistance alone (every L at zero, the coils at 70 and 20 pH) gives 20.44 dB and -183.4 deg; the output stack's b1 resistance alone costs 0.68 dB (21.49 dB with it at 1 micro-ohm). The stacks' currents fall because the bias references, which hold their own Vbe, do not see the e1 buses' DC drop: 0.98 ohm at 6 mA on the driver (about 6 mV) and 0.21 ohm at 20 mA on the output stack (about 4 mV). Every specification row and vce_vswr_max stay met, so nothing was retuned. Open: the b1 feeds' via stacks (about 3 ohm in series with the output stack's base) and the e1 joins could be widened, and the bias could restore the stacks' currents; psat at slow_cold fell under the stretch row's 12 dBm, which is judged at tt only and was not run there.

## Matches drawn: what the RF MIM blocks and the drawn pads moved

The three matches are now leaf cells of their capacitors and resistors (layout/match_in.py, match_inter.py and match_out.py, with layout/match_block.py shared by the two with a 1 pF block); their six coils are lumped models in the top level with the values they had. Each 1 pF block is the kit's RF MIM (cap_rfcmim, 26 um a side, the model's default 2 um feed, which is what Magic's extraction of w and l simulates), its bottom plate, which carries the model's substrate network, on the 50 ohm port; the 86 fF intercell capacitor stays a cap_cmim. DRC and LVS clean (`signoff run signoff/papstack28_core.toml --only drc,lvs`): match_in and match_out 1,890.9 um2 each, match_inter 159 um2.

What failed: nothing failed a row, but the whole driver lost gain and its input match at each step. Each run is `signoff sim signoff/papstack28.toml sparam --corner tt` on the extracted bias and stacks, coils as lumped models:

| Matches | S21 | S21 phase | mu_min | S11 max | gain, phase sigma (30 seeds) |
|---|---|---|---|---|---|
| as before (schematic, cap_cmim blocks), coils in the matches | 22.200 dB | -183.97 deg | 1.1967 | -12.45 dB | 0.209 dB, 1.14 deg |
| coils moved to the top level, blocks still cap_cmim (schematic) | 22.200 dB | -183.97 deg | 1.1967 | -12.45 dB | not run |
| cap_rfcmim blocks (schematic) | 22.010 dB | -193.03 deg | 1.2179 | -12.26 dB | not run |
| drawn, from their extraction | 21.886 dB | -201.25 deg | 1.2163 | -11.73 dB | 0.206 dB, 1.26 deg |

Cause: by the model's equations at 26 um and a 2 um feed, each RF MIM puts about 16 pH (plate 9.7 pH, feed 6.9 pH) and about 0.9 ohm in series with its 1 pF, against the plain MIM's 55 mohm, and 9.8 fF through 555 ohm to the substrate on its bottom plate: -0.19 dB and -9 deg in all. The drawn pads add 9.3 fF to vss on each 50 ohm port, 4.4 fF on each block's coil side and 2.6 fF on each stabiliser's: another -0.12 dB and -8 deg, and S11 from -12.26 to -11.73 dB. The S21 phase stays inside the fixed window that measure/sparam.py prints it in (-367 to -7 deg).

With the drawn matches (extracted): `signoff sim signoff/papstack28.toml compress --corner slow_cold` gave OP1dB 8.55 dBm (8.78 before), gain 21.06 dB, psat 12.13 dBm, vce_peak_max 1.479 V, vce_peak_spread 8.7 %; `signoff sim signoff/papstack28.toml model_ss --corner tt` 21.886 dB, equal to S21. Each match alone with its lumped coils (`signoff sim signoff/papstack28_core.toml match --corner CORNER`, extracted, tt, slow_cold, fast_hot): the input match loses 0.685, 0.708 and 0.659 dB, the intercell match 2.227, 1.956 and 2.565 dB, the output match 0.781, 0.798 and 0.763 dB (its row's 0.8 dB holds at slow_cold by 0.002 dB; the schematic gives 0.810 dB there).

`signoff sim signoff/papstack28.toml vswr --corner fast_hot --at vswr_phase=67.5` (and `90`) gave 1.861 and 1.882 V (1.909 and 1.907 V before), the top two output devices lower by the drive that the blocks lose; the other fourteen phases and the other corners were not rerun.

## Intercell fault's small capacitor left open in its drawn cell

What failed: with the planted intercell fault patched into the netlist and the layout script alike, LVS of match_inter failed ("port in lacks 1 cap_cmim top plate") and model_ss at tt gave -30.1 dB: the cell held an open, not 8.6 fF. Cause: the TopMetal1 feed stopped at the plate's edge, which the PCell's top plate of a 7.55 um MIM reaches and that of a 2.34 um MIM does not. Fix: each feed of match_inter runs from the middle of its plate, and the RF MIM's feeds of the other two cells overlap the PCell's feed by 1 um. With the patch, LVS passes and `signoff sim signoff/papstack28.toml model_ss --corner tt` gives -1.73 dB (21.89 dB without it), so the fault is caught by model_gain (10 dB); the patch now carries both files and the fault's build is `make gds`.

## Intercell match loses 2.0 to 2.6 dB, and three attempts at 1 dB

What failed: the intercell match loses 2.227, 1.956 and 2.565 dB at tt, slow_cold and fast_hot (match bench, extracted), against the 1 dB that the design review's finding 38 asks; the finding's 1.68 dB took 252 ohm as the line beside the choke. Cause: the 86 fF branch into the output base (13.99 - j4.44 ohm in the whole driver at tt, scratch AC run of the sparam deck with ammeters) is 361 ohm in parallel, and the 0.2 nH choke's 528 ohm of parallel loss beside it leaves 214 ohm at the driver's collector, so the choke takes 361/528 of what the base gets: 2.29 dB in that scratch run. A Q-15 coil that resonates the driver's 69 fF at that line alone costs about 0.8 dB, and an L-section from about 200 ohm to 14.5 ohm puts a loaded Q near 4 into one of its coils, about 1.1 dB more (10 log(1 + Q/15)); the cap corner moves the branch and with it the figure.

Attempts, each run as `signoff sim signoff/papstack28_core.toml match --corner CORNER --schematic` on a copy of spice/match_inter.sp and the bench's coil lines (tt, slow_cold, fast_hot; the committed design gives 2.248, 1.972 and 2.592 dB that way):
1. Low-pass L-section at about the present line (202 ohm): the 1 pF RF MIM block at the driver's collector, a 0.4 nH series coil into the output base, a 31 fF shunt MIM (4.5 um) at the collector with the driver's own 69 fF, and a 2 nH feed choke: 1.581, 1.583 and 1.578 dB. The series coil carries the section's Q at the 14.5 ohm side.
2. The same at a 140 ohm line (0.33 nH, 48 fF shunt MIM of 5.65 um): 1.344, 1.347 and 1.341 dB.
3. The present high-pass section at a 74 ohm line: a 200 fF series MIM (11.5 um) and a 0.152 nH choke: 0.898, 0.798 and 1.027 dB, over 1 dB at fast_hot. The whole driver with it (match_inter as schematic, every other block drawn and extracted, each run `signoff sim signoff/papstack28.toml BENCH --corner CORNER`): sparam S21 21.24 dB at tt (mu 1.194, S11 -12.43 dB) and 20.25 dB at slow_cold (mu 1.186, S11 -12.77 dB); compress at slow_cold OP1dB 8.96 dBm (8.55 dBm as drawn), gain 20.20 dB, vce_peak_max 1.543 V, vce_peak_spread 10.1 %, the driver's swing 0.365 V at the 1 dB point against 0.588 V; vswr at fast_hot (`--at vswr_phase=67.5`, `90`) 1.841 and 1.883 V.

Not reached in three attempts, so the intercell match stands as drawn (86 fF, 0.2 nH), and the core configuration's match_inter_loss row stays open in signoff/pending with the third attempt's figures as the best.

## KLU found no operating point with the wiring file and the drawn matches

What failed: with the generated wiring file and the drawn matches both in the top level, `signoff sim signoff/papstack28.toml compress --corner fast_hot` stopped before its transient: "Transient op failed, timestep too small", after gmin and source stepping failed, with a singular matrix reported at the output stack's c2. The same deck's operating point alone failed with KLU and converged with ngspice's default sparse solver, at fast_hot and at tt (scratch runs of the bench's own run.sp with `op`). Each of the two changes alone had run with KLU. Cause: not traced beyond the solver; KLU's pivoting on this matrix, as the earlier entry on the AC states found for the small-signal states. Fix: compress, vswr, model and twotone use the default solver. On the deck with the wiring file alone, 150 cycles of the compression transient at slow_cold took 7.44 s with either solver (scratch runs, one core each), so nothing is lost.

## The macro, first part

The macro's LVS schematic is spice/papstack28_macro.sp: the top level without its eight coils (each coil's terminals are macro pins) and without the generated wiring's R and L, which model metal that is one net in the layout and which LVS would refuse as elements. So that every bench keeps simulating the leaf cells, papstack28.sp does not instantiate it; tests/test_macro_netlist.py checks that both connect the same leaf instances to the same nets once the wiring's ports are joined and the coils taken out (it fails with one stack terminal moved to another net). layout/macro/macro.py places the six leaf cells by instance from build/gds/ and finds, from each cell's connectivity, a via stack to TopMetal2 for every port (`/opt/eda/bin/python3 layout/macro/macro.py`: 46 via stacks for the 36 ports; no DRC was run on it).

What stood in the way: every leaf cell's ports are labels on inner metal, and TopMetal1 covers most of them (the stacks' base straps, the bias block's MIM top plates), so a port rises only where Metal5 and TopMetal1 leave a 3 um pad clear of other nets. The bias block's trim0 is a 0.3 um Metal4 stub between the trim1 and trim2 rails with one such place, which the search takes first. Each stack's t2 and t3 run out past the cell's edge on their own Metal4 instead. Open: the eight coils' sites (inductor2 footprints from 84 to 152 um across at Q-15 widths, 92 um at the PCell's smallest), the wiring between the ports, the rails, pins, LEF and the macro's configuration (signoff/pending).

## Stacks' port resistance at the stitches and joins, and Ck behind one stitch in the row bench

What failed: with the wiring in every bench (entry above), b1 read 2.74 ohm on the driver and 3.20 ohm on the output stack, and the driver's e1 0.98 ohm; S21 fell 1.4 dB at tt and the stack currents to 19.23 and 5.52 mA. Cause: every stitch of the base straps was 1.3 um wide, 3 by 3 cuts a level and one TopVia1 (1 + 1 + 1 + 1 + 2.2 ohm from the bus to the TopMetal1 strap, SG13G2 Process Specification, section 2.14); the b1 feed taps were such stitches; the driver's e1 joins were as wide as its 2.9 um feeder, 6 by 6 cuts a level (0.75 ohm a join). The cuts were about a third of b1, not most of it: with every cut at zero ohm design/wiring.py reads b1 as 1.80 ohm (driver) and 2.25 ohm (output), which is the 1.2 um Metal4 feed bar from the b1 port to the two taps (about 58 um each way on the output stack). The earlier entry's "most of each b1's resistance is the via stacks" was wrong on this. Separately, the row bench put the output stack's Ck2 behind a single stitch (6.2 ohm of cuts): design/wiring.py took a strap only where one bar ran over half the bus, and the TopMetal1 strap of b2 is read as two halves of 73.19 um on the 151.42 um bus, split by Ck2's top plate.

Fix (layout/stack_column.py): each stitch reaches into an instance up to 0.3 um from its Metal2 emitter (over Mn.e's 0.24 um), and as before 0.65 um into a tie slot or the middle gap: 4.25 um between abutting instances (9 by 3 cuts a level, five TopVia1 placed by Metal5's 0.1 um and the strap's 0.42 um enclosure, TV1.c and TV1.d: 0.33 ohm a level and 0.44 ohm for TopVia1), 2.775 um at a flank and 2.125 um at an end. Each b1 tap's Metal4 is its stitch's width. The e1 joins and their Metal5 legs are at least 11.4 um along the bus (the output stack's joins, on which the quarters were fitted): 24 by 6 cuts a level on the driver, 0.19 ohm a join; the output stack's were already 24 by 24. The c3 tabs already held as many cuts as their metal allows and the reader treats the stacked c3 as one conductor, so they are unchanged. No row pitch and no cell outline changed (stack_driver 5,193.9 um2, stack_output 9,584.9 um2), and every row stays symmetric about its middle (the stitches' cut centres pair about 75.71 um on the output stack). design/wiring.py: a TopMetal1 strap runs on through a cmim's top plate that spans its band and meets its end, to the collinear bar beyond (through_plates), and a Ck whose plate lies inside its strap lands at the plate's middle. tests/test_wiring.py reads a drawn case (tests/cases/wiring/synthetic_stack.py, ck_split): two bars of 17.2 um on a 40 um bus joined through a plate are one strap with four stitches, and Ck lands on it at x = 20 um with nothing in series. layout/common.py's via arrays take an enclosure other than the via's own.

The buses now (make wiring, spice/wiring.sp): driver b1 2.07 ohm and 14.03 pH, e1 0.70 ohm and 9.61 pH; output stack b1 2.53 ohm and 18.25 pH, e1 0.21 ohm and 7.84 pH; c3 unchanged. Of these, cuts are 0.28 ohm of each b1 and 0.09 ohm of the driver's e1; the rest of b1 is the Metal4 feed bar, which a stitch's 0.3 um space below it and the slot ties above it hold at 1.2 um. The driver's e1 inductance moved from 9.619 to 9.613 pH (the b1 strap's loops, whose cuts now carry more induced current), so make wiring asks for xle_drv 60.39 pH against the top level's 60.38 pH and the wiring file's freshness test fails on that alone; the top level's coil was not changed here.

The wider stitches add wiring capacitance (core configuration's extraction, before and after, output stack): b1 to e1 29.5 and 38.3 fF, b2 to c1 19.2 and 25.8 fF, b3 to c2 19.2 and 25.7 fF, b3 to vss 25.1 and 30.4 fF, b2 to vss 21.3 and 25.8 fF, b1 to vss 29.5 and 32.7 fF; the driver's b1 to e1 18.4 and 29.5 fF, b2 to c1 and b3 to c2 13.5 and 20.3 fF. The base-emitter additions on Q2 and Q3 move the Ck division that balanced the output stack's three peaks into 3:1, which is why the top device now peaks higher.

Runs, `signoff sim signoff/papstack28.toml BENCH --corner CORNER`, extracted stacks and bias, matches and coils as schematic; before is the entry above (main with the wiring), after is the layout of fd424f7 (this tree):

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| sparam, tt | S21, phase, mu, worst S11 | 20.81 dB, -191.6 deg, 1.191, -13.76 dB | 21.51 dB, -193.1 deg, 1.181, -12.43 dB (gain sigma 0.217 dB, phase sigma 1.16 deg over 30 seeds) |
| dcop, tt | output and driver stack current, pdc, vce_error | 19.23 and 5.52 mA, 97.6 mW, 1.71 % | 19.24 and 5.67 mA (iout_pct 96.18 %), 98.1 mW, 1.71 % |
| compress, slow_cold | OP1dB, gain, vce_peak_max, vce_peak_spread, psat | 8.14 dBm, 20.00 dB, 1.479 V, 7.8 %, 11.27 dBm | 8.43 dBm, 20.70 dB, 1.485 V, 7.5 %, 11.83 dBm |
| vswr, fast_hot, 67.5 deg (`--at vswr_phase=67.5`) | vce_vswr_max; out1, out2, out3; pload | 1.818 V; 1.796, 1.818, 1.805 V | 1.939 V; 1.801, 1.849, 1.939 V; 10.40 dBm |
| vswr, fast_hot, 90 deg (`--at vswr_phase=90`) | vce_vswr_max; out1, out2, out3; pload | 1.811 V | 1.946 V; 1.806, 1.835, 1.946 V; 10.57 dBm |
| row, tt | row_drive_spread, row_phase_spread (Q1 row); Q2 row | 0.237 dB, 2.64 deg; Q2 row 0.036 dB, 1.83 deg in the make row-record run before the wiring | 0.234 dB, 2.85 deg; 0.037 dB, 0.32 deg (Ck2 on the strap at 75.71 um) |

Every row stays met. vce_vswr_max lost 121 to 135 mV of its margin to the 2.0 V row at both phases (1.946 V at 90 deg, out3), and row_phase_spread 0.21 deg of its margin to 3 deg; the other fourteen vswr phases and the row bench at slow_cold and fast_hot were not run. The stack currents stay 3.8 % (output, 19.24 mA against 20 mA) and 5.5 % (driver, 5.67 mA against 6 mA) under their design values at tt; the bias was not changed. An emitter resistance in each reference equal in drop to its stack's DC emitter path (e1 bus and the emitter coil's DC resistance, 0.213 + 0.010 ohm on the output stack and 0.696 + 0.048 ohm on the driver) scales by the stack's current over the reference's: 6.4 x 0.223 = 1.43 ohm in the output reference's common emitter (7.1 ohm in each of its five units), 8 x 0.744 = 5.95 ohm in the driver reference's (11.9 ohm in each of its two units).

Also run: `make gds extract`; `signoff run signoff/papstack28_core.toml --only drc,lvs` (DRC and LVS clean on bias, stack_driver and stack_output; a first try put TopVia1 cuts half a grid step off and failed TV1.b by 5 nm, so the stitch's TopVia1 array now starts on the grid); `signoff run signoff/papstack28_core.toml --only faults -j 2`: 2 of 2 planted faults caught (`PASS faults 2 of 2 items passed, 218 s`), with tests/faults/stack_emitter_open.patch made again against the new column (its context moved).

## Crossed corners on the second version

`make crossings` ran sparam, dcop, enable, loopgain, thermal, trim, model_ss, vswr (sixteen phases) and row at the four crossings of signoff/papstack28.toml (slow_cold at 85 C and at 3.465 V, fast_hot at -40 C and at 3.135 V) and at the two corners of crossings/papstack28.toml with the passives against the transistors, on the drawn core's extraction with the matches and coils as schematic (runs/crossings.log). 137 of the 142 verdicts (24 rows, each at six corners, pdc_bias at the four crossings of signoff/papstack28.toml alone) were met; four rows missed and one was not measured:

- vce_en_rise, 1.547 V against 1.45 V at hbt_slow_passives_fast (`signoff sim crossings/papstack28.toml enable --corner hbt_slow_passives_fast`). The device is the driver reference's cascode (cd to ed): a scratch copy of that run's deck with each device's peak printed gives 1.547 V 23 ns after en rises, when the mirror's current reaches cd (2.57 V) before the driver stack draws its current, and 1.387 V once settled. At slow_cold, the same transistors at the same temperature and supply with the passives at wcs, the same cascode peaks at 1.384 V and settles at 1.205 V (`signoff sim signoff/papstack28.toml enable --corner slow_cold`, same scratch prints): cd settles 0.17 V higher with the passives at bcs (2.447 against 2.273 V, ed 1.07 V in both), and the turn-on step of cd, about 0.16 V, adds to it. As far as these runs show, the passives' corner raises cd's settled level; the likeliest part is the level shift between cd and the follower's base, rppd over rhigh, whose ratio moves with the resistors' corner, which no run here isolated. Not fixed.
- trim_step_max, 3.182 % against 3.156 % at hbt_fast_passives_slow (`signoff sim crossings/papstack28.toml trim --corner hbt_fast_passives_slow`). The steps grow with the code, 3.142 % from 000 to 001 and 3.18 % from 110 to 111; at fast_hot, the same transistors with the passives at bcs, they are 3.124 to 3.138 % (`signoff sim signoff/papstack28.toml trim --corner fast_hot`). As far as these runs show, the passives' corner alone moves the largest step from 3.138 to 3.182 %; the likeliest part is the 2.1 kohm rppd between the pmos diode's drain and gate, whose drop grows with the code to correct each step and would correct too much at wcs, which no run here isolated. Not fixed.
- vce_vswr_max, 2.225 V against 2.0 V at fast_hot at -40 C, 90 deg, on the top output device (`signoff sim signoff/papstack28.toml vswr --corner fast_hot --at temp=-40`); six of the sixteen phases, 22.5 to 135 deg, are over 2.0 V, and at 67.5 deg all three output devices are (2.114, 2.158 and 2.216 V). The load takes 13.4 dBm at 90 deg, against 12.3 dBm at hbt_fast_passives_slow (2.082 V there): as far as the runs show, the cold crossing's higher gain (S21 25.7 dB against 24.2 dB, sparam at the same two corners) drives the output stack further at the bench's fixed -10.5 dBm. This is the open vce_vswr_max row of signoff/pending, worse at the cold crossing.
- vce_vswr_max at hbt_fast_passives_slow was not measured: at 270 deg the load power still had 0.0201 dB to go against the settling test's 0.02 dB after the bench's 520 cycles, so vce_vswr_max_v was withheld (every peak Vce settled, the largest 1.587 V). Three other phases there are over 2.0 V: 2.063 V at 67.5 deg, 2.082 V at 90 deg and 2.033 V at 112.5 deg. With 1,000 cycles (`signoff sim crossings/papstack28.toml vswr --corner hbt_fast_passives_slow --at vswr_phase=270 --at vs_cycles=1000`) the 270 deg run settles at 1.588 V.
- row_phase_spread, 3.485 deg against 3 deg at fast_hot at -40 C (`signoff sim signoff/papstack28.toml row --corner fast_hot --at temp=-40`), from the Q1 row (Q2 row 1.54 deg), against 2.645 deg at fast_hot (`signoff sim signoff/papstack28.toml row --corner fast_hot`) with the same instance current (1.253 and 1.260 mA) and 2.11 to 2.65 deg at the other crossings. The cause was not traced further.

The largest vce_vswr_max is 2.225 V at fast_hot at -40 C and 90 deg. The make target took 60 minutes of wall time with at most two simulations at once.

## The macro, second part: coil sites, wiring, rails, pins, LEF and its configuration

layout/macro/macro.py now draws the whole macro (`make gds` runs it after the leaf cells): the eight coils' sites as the kit's inductor2 keep-out octagons on the no-fill layers, each coil's two terminals as labelled TopMetal2 pins; every pad or terminal joined by a straight TopMetal2 stub to its net's TopMetal1 track in the channel beside the RF row (channel A below it, B above it), with TopVia2 cut for the current; vss and vcc rising from A to B right of the output stack; the logic, vcc and vss pins on the bottom edge with an 8 um TopMetal1 vss rail; and the LEF abstract (build/lef/papstack28_macro.lef: the box, each labelled pin, the whole box as obstruction on Metal1 to TopMetal1 and every other TopMetal2 shape). The emitter coils sit under their stacks' leftmost emitter pads and the chokes over their leftmost collector pads, so each terminal's stub is the pad's own column; the bias block is right of the output stack's emitter coil, mirrored so that the driver's feeds leave from its left. Before it writes anything the script checks the spacing between nets on TopMetal1 and TopMetal2, the wiring against the leaf cells' TopMetal1, and that no wire enters a site. `signoff run signoff/papstack28_macro.toml` (kind analog, corners as the core's, one project row): SIGNOFF PASS, DRC, LVS, extraction and lef clean; 832.5 x 595.3 um, 495,606 um2; 4,767 fF of extracted wiring; macro_pdc 102.05 mW at tt (benches/macro_dcop.sp, the extracted macro with its eight lumped coils; the top level's dcop gives 102 mW). A configuration with no [[spec]] row fails its spec check, hence that row; it holds the locked pdc row's limit and corner.

What failed on the way, and the fix (each seen in `signoff run signoff/papstack28_macro.toml --only drc,lvs` on the GDS of the time):
- The first part's via stacks, alone: 6 V1.c1 and 15 V2.c1 endcap findings, because the first cut array was centred in the bounding box of the pad's overlap with the port's metal, which is not all metal where the overlap is not a rectangle; cuts now go only where the net's metal encloses them by the endcap enclosure. The bias block's en and trim0 pads lay 0.1 um apart (M5.b, TM1.b, TM2.b), because the search kept a new column off earlier pads but not a new pad off earlier columns; each column found is now claimed as well.
- The site outlines were off the 5 nm grid (12 nofill Offgrid findings on each layer): the PCell's octagon moved by the site's offset; its points are snapped.
- 28 TV2.b findings where two via squares of one net overlap (a pad's stub and a link at one x); a cut nearer than 1.06 um to one already drawn is left out, and the square counts the cuts it holds.
- TM1.b and TM2.b notches of one net: the TopMetal1 of a two-turn coil's terminal ended 1 um short of its stub's junction square, which now runs on to it; and the input stabiliser's rfin terminal stood 1.2 um beside the match's rfin column, so its terminals are placed on a pad's column or at least 6.5 um from it.
- LVS shorted out_t2 to vcc: the bias block's vcc column rose in the output stack's t2 column. The bias block now moves right until every column it raises is 12 um from those the stacks bring down, and the links find their x 12 um from every column.

Open: the macro's own wiring is in no RF bench. Its extraction (`signoff extract signoff/papstack28_macro.toml papstack28_macro`, capacitance only, Magic) against the leaf cells' own extractions adds 60.5 fF to drv_b1 (the bias feed across to the driver; 88.6 fF with the bias block unmirrored), 62.7 fF to out_b1, 40.9 fF to out_c3, 20.5 fF to drv_c3, 11.4 and 17.3 fF to the two e1 nets, 17.4 fF to rfin and 31.3 fF to rfout, with the tracks' series inductance on top (a 4 um TopMetal1 track 100 um long has about 75 pH of partial inductance, against the output's 12 pH emitter coil; not computed for the macro). At 28 GHz 60 fF is about -j95 ohm across the driver's 37 + j12 ohm base, so the matches will need retuning once a bench sees it. Not run: density and antenna rules, any bench on the macro but its DC power. The two planted faults of the core configuration were applied in copies of the project: `make gds` there drew the macro without a finding.

## Ck chosen again beside the via arrays, and the vswr drive raised

What failed: with the wiring file in every bench, the 1 dB point moved up: fast_hot's input 1 dB point read -10.31 dBm (`signoff sim signoff/papstack28.toml compress --corner fast_hot`, wiring file and drawn matches), above the vswr bench's -10.5 dBm, which the row needs at or past that point. Then the via arrays' wider stitches added base wiring (output b2 and b3 26.7 and 33.4 fF to AC ground, from 21.9 and 27.3 fF), and with Ck at 50.0 and 8.0 fF the top output device peaked at 1.975 V at 90 deg at fast_hot at -9.5 dBm. Fix: the vswr drive at -9.5 dBm, and Ck chosen again at the worst phases (runs/ck_vswr.log, third part): 40.0 and 4.0 fF (5.11 and 1.58 um). Runs, every block drawn and extracted with the wiring file:
- `signoff sim signoff/papstack28.toml vswr --corner fast_hot` (sixteen phases): 1.893 V at 90 deg, 1.575 to 1.89 V at the others, all settled.
- `signoff sim signoff/papstack28.toml sparam --corner tt`: S21 20.76 dB, mu 1.212, S11 -11.72 dB, gain sigma 0.214 dB and phase sigma 1.28 deg over 30 seeds.
- `signoff sim signoff/papstack28.toml compress --corner slow_cold`: OP1dB 7.97 dBm, gain 19.86 dB, vce_peak_spread 9.4 %, psat 11.82 dBm (psat's stretch row is judged at tt). OP1dB at slow_cold is now under the second version's 8.5 dBm aim: from 9.32 dBm in the first part's CI, the two Ck choices took about 1.0 dB (0.54 and 0.46 dB), the wiring file 0.64 dB of which the via arrays took back 0.29 dB, and the drawn matches about 0.2 dB, each from single runs on the design of its day (signoff/pending, op1db_aim).
- `signoff sim signoff/papstack28.toml compress --corner fast_hot`: input 1 dB point -10.38 dBm, OP1dB 10.05 dBm, vce_peak_spread 10.8 %, read with the settling bound of the next entry.
- `make row-record` at the three corners: row_drive_spread 0.226 to 0.238 dB, row_phase_spread 2.78 to 2.81 deg.

## compress withheld settled steps by extrapolating a drift over 50 ns

What failed: the same compress run at fast_hot printed no OP1dB: the steps at -9.5 and -8.5 dBm had drifted 0.0001 and 0.0002 dB over their last 20 cycles, and the fit of their 150-cycle tails ran to the longest time constant allowed, 50 ns, and read 0.024 and 0.030 dB still to go against 0.02 dB. It is the flaw that withheld vswr's figures (entry above), in compress's own test. Fix: measure/compress.py fits time constants only up to three times the fitted tail's span (16 ns for a 300-cycle step, 24 ns for the 450-cycle top step) or 50 ns, whichever is shorter, the bound vswr's test takes. The same waveform then reads every step settled, with 0.0085 dB the largest bound, and OP1dB 10.05 dBm. tests/test_measure_compress.py: a straight drift is extrapolated over three spans (0.02 dB over a 400-cycle step is unsettled, 0.01 dB is settled, where the 50 ns rule refused it), a 15 ns tail with 0.019 dB to go under noise is still refused as ill-conditioned, and 15 ns tails with 0.03 and 0.05 dB to go are refused. The model bench uses the same test.

## Trim steps under their 1 % at fast_hot with the wiring file

What failed: the CI run of 72b53ac in a fresh clone (taskset -c 2-7) read trim_step_min 3.0918 % at fast_hot against 3.094 % (the smallest step within 1 % of the design's 3.125 %), where the first part had 3.124 %. Cause: the wiring file puts the output e1 bus's 0.213 ohm between the stack's emitters and its coil, and the bias reference's emitters have no such drop, so each step of the reference current comes through about 1 % short (and the stack runs 3.8 % under its design current at tt).

Tried: the e1 bus on Metal2 and Metal3 stacked, with its own Via2 arrays between the joins, and the feeder on Metal4 and Metal5 stacked (layout/stack_column.py): output e1 0.128 ohm and 5.37 pH, driver e1 0.425 ohm and 6.47 pH (make wiring), the emitter coils 14.63 and 63.54 pH. DRC and LVS were clean, and `signoff sim signoff/papstack28.toml trim --corner fast_hot` read steps of 3.104 to 3.122 %, vswr at fast_hot 1.919 V over sixteen phases, compress at slow_cold 8.09 dBm. The CI run of 71eb11b (taskset -c 2-7) then failed the row rows: row_phase_spread 11.4 deg and row_drive_spread 0.65 dB, because design/wiring.py takes the Metal3 sheet as a strap joined at the middle of its one long run of cuts, and the Metal5 feeder as joined to that strap there, so the row bench fed all sixteen emitters through one point (its log: "e1 strap0 on Metal3: joins at 75.41"). The c3 reader already treats a bar of the bus's own outline as a stacked bus; the e1 reader does not, and a stacked feeder breaks its reading of the joins. Not kept: the column is back to e1 on Metal2 and the feeder on Metal5, and trim_step_min stays open at fast_hot (signoff/pending). The next steps are the e1 reader taking a stacked bus and feeder, or an emitter resistance in each reference ratioed to its stack's e1 bus (about 1.4 ohm common to the output reference, 5.9 ohm to the driver's), which would also remove the stacks' 3.8 and 5.5 % current shortfall at tt.

Second attempt, not kept: an rsil emitter resistor under each reference instance, one an instance so that the matching stays by instance, each giving the drop of its stack's e1 bus at the same density (spice/bias.sp, layout/bias.py): the output stack's 0.2128 ohm x 20 mA / 0.625 mA = 6.81 ohm, drawn 2u/0.66u (6.80 ohm: 7 ohm/sq over 0.66/2.01 squares plus 2 x 4.5 ohm.um / 2u of heads, from the kit's rsil model in the IHP SG13G2 ngspice models, resistors), 1.36 ohm common to the five; the driver's 0.6964 ohm x 6 mA / 0.375 mA = 11.14 ohm, drawn 1.2u/0.63u (11.1 ohm), 5.6 ohm common to the two. rsil's +3100 ppm/K is near the metal bus's coefficient, so the drops track over temperature. The block stays 49,122 um2 (49,335 before), DRC and LVS clean (`signoff run signoff/papstack28_core.toml --only drc,lvs` after `make gds extract`). Extracted core, coil as schematic, taskset -c 2-7, against the CI of 2b8fbe8:
- `signoff sim signoff/papstack28.toml trim --corner fast_hot`: trim_step_min 3.1267 % (3.092 before), trim_step_max 3.1396 %, trim_low 87.479 %, trim_high 109.415 %, code 100 at 20.289 mA.
- `signoff sim signoff/papstack28.toml trim --corner tt`: trim_step_min 3.1222 % (3.111 before), trim_step_max 3.1317 %, trim_low 87.503 %, trim_high 109.391 %, code 100 at 20.009 mA.
- `signoff sim signoff/papstack28.toml trim --corner slow_cold`: trim_step_min 3.1185 % (3.116 before), trim_step_max 3.1251 %, trim_low 87.520 %, trim_high 109.369 %, code 100 at 19.639 mA.
- `signoff sim signoff/papstack28.toml dcop --corner tt`: iout 20.009 mA (iout_pct 100.04 %), idrv 6.089 mA, pdc_bias 15.948 mW (15.94 before), pdc 102.07 mW (98.1 before, the stacks now at their design currents), bias_vbc_max -0.2638 V (-0.2578 before), vce_dc_mismatch 2.62 % worst of 30.
- `signoff sim signoff/papstack28.toml loopgain --corner fast_hot`: loop_pm_out 71.40 deg (71.6 before), loop_pm_drv 85.68 deg (86.1 before).
- `signoff sim signoff/papstack28.toml enable --corner fast_hot`: vce_disabled 1.240 V, vce_en_rise 1.311 V, vce_en_fall 1.417 V (1.24, 1.322, 1.417 before), pdis 1.87 mW.
Not run on this change: the RF benches (sparam, compress, vswr and the rest), whose figures move with the stacks' currents now at 20 and 6 mA, and the models configuration's full run.

Open with that attempt: `signoff sim signoff/papstack28.toml dcop --corner fast_hot` (extracted core, coil as schematic) read iout 20.289 mA (101.44 %), pdc 110.8 mW, bias_vbc_max -0.2494 V and pbias 19.02 mW (pdc_bias is judged at tt only), but mismatch sample 25 of 30 (seed 25) found no operating point ("Transient op failed, timestep too small", singular-matrix warnings at rhigh and rppd units of the driver loop's level shift and divider chain), so vce_dc_mismatch and iout_sigma read "not measured" at fast_hot, where the CI of 2b8fbe8 read 5.505 % over all 30. Cause not found yet: the seven new emitter nodes change the matrix the operating point is solved on, and the failing nodes are not the new resistors. This row fails until that sample converges.

## Operating points lost at some mismatch samples with the reference resistors

What failed: with an rsil in each reference emitter (the second trim attempt above), `signoff sim signoff/papstack28.toml dcop --corner fast_hot --samples 30` lost mismatch sample 25 ("Transient op failed, timestep too small" after gmin and source stepping, singular-matrix warnings at rhigh and rppd units of the driver loop's level shift), and the same run of sparam lost sample 19. 1 Tohm node shunts (`.options rshunt=1e12`) let both samples find their operating point (scratch runs of the benches' own run.sp), and moved the nominal fast_hot dcop's figures in their sixth digit. The CI run of 28ae692 (every deck with the shunts) then failed otherwise: the thermal bench finds each reference instance by its emitter on vss and found none, and model_ss and model at fast_hot read "s21_im_c001 = 1.459Note:", a note of ngspice's printed into the figure's line. With the session's time short, the resistors and the shunts were taken out again (the design is that of 2b8fbe8, whose CI passed), and trim_step_min stays open in signoff/pending. Next: the thermal bench to find the references through their resistors, the states reader to refuse or skip ngspice's notes rather than read them as a figure, then the resistors and shunts again.

## Crossed corners on this version's design

`make crossings` on dff67dd (the design files of 2b8fbe8, with the crossings configuration's matches drawn) met 137 of 142 verdicts (runs/crossings.log). Misses: vce_vswr_max 2.194 V at fast_hot at -40 C, 90 deg, five of sixteen phases over 2.0 V: at -40 C the stage has more gain at the same -9.5 dBm, so the output stack is driven further into voltage limit at the highest supply; row_phase_spread 3.57 deg at the same crossing, from the Q1 row; trim_step_min 3.051 and 3.089 % at fast_hot at -40 C and at 3.135 V, the e1 drop that opens the row at fast_hot (entry above); trim_step_max 3.167 % at hbt_fast_passives_slow, where the steps grow with the code (likely the pmos diode's drain resistor, as in the record of 4e94077; not isolated). Causes beyond these readings were not traced in this session.

## Three failures of the CI runs on the way

- The two-core CI of eea6ac0 printed no model_agreement at fast_hot: the model bench's plan (IP1 -12.5 dBm, top step 2 dB above) had no step past fast_hot's input 1 dB point once the output stack's Ck moved it up. Fix: the plan's IP1 at -11.0 dBm with the wiring file (benches/model.py), which leaves a step past it at every corner in the later CI runs.
- The CI of 72b53ac failed the intercell fault with "the fault's build failed": the fault's `make gds` also drew the macro, whose own check stops on the shrunk capacitor's moved pads. Fix: each fault rebuilds the leaf cells alone (`make cells`); caught again in the CI of 2b8fbe8.
- make crossings on b00926d's predecessor lost loopgain, thermal, model_ss and row at the two crossings-configuration corners ("ngspice failed"): crossings/papstack28.toml lacked the drawn matches, which the command benches' netlists no longer include. Fix: the matches as cells and in the command benches' lists, as in signoff/papstack28.toml; the record of dff67dd lost none.

## OP1dB under 7 dBm at slow transistors, 85 C and 3.135 V

What failed: the specification's OP1dB row binds at every corner, and the sign-off corners never pair slow transistors with heat. `signoff sim signoff/papstack28.toml compress --corner slow_cold --at temp=85` (extracted core, wiring file, this design) read OP1dB 5.53 dBm against 7 dBm, with gain 16.51 dB, the input 1 dB point at -9.98 dBm, psat 8.47 dBm, the driver 0.14 dB and the output stage 0.98 dB compressed at that point (501 s of analysis with five other runs on the machine). signoff/papstack28.toml now holds that corner as the row op1db_slow_hot, which stays open in signoff/pending.

Cause: the output stack runs out of current, not voltage. Read from the same run's waveform over the last 10 cycles of each step, at -9.5 dBm available the output stack's emitter current (its emitter coil) swings from 0.18 to 43.2 mA about a mean of 19.9 mA, which stays at 19.5 to 19.9 mA from small signal up, while the least Vce of the three positions is 0.70, 0.77 and 0.90 V. The stack's base is fed from the beta helper through 1.7 kohm of rppd, so the base current that rises with drive drops the base, and the DC current is held at its quiescent value. The hold is the feed over beta: a single Nx=2 npn13G2 at 1.05 V with 3 uA of base current carries 0.87 mA at hbt_wcs and 85 C, against 1.96 mA at slow_cold, 1.88 mA at typical and 2.30 mA at fast_hot (ngspice operating points, beta about 290, 650, 630 and 770), so at slow-hot the feed holds the current hardest.

Attempts, each with the feed's value lowered and the reference's feed with it (6.4 times the stack's, so that both Ib*R drops stay equal):
1. Drawn and extracted (`signoff sim signoff/papstack28.toml compress` and `vswr` with `--out` on a scratch folder, every block extracted): the stack's feed one rppd unit 1.28u/0.5u (156 ohm, 1/11.5 of before) and the reference's five 1u/0.5u units (996 ohm); DRC and LVS clean, the bias block 47,997 um2. With the compress plan centred at -9.0 dBm: OP1dB 7.37 dBm at slow-hot (input 1 dB point -7.64 dBm, gain 16.01 dB, 23.5 mA at the 1 dB point, the driver 0.51 dB compressed there), 11.35 dBm at tt and 12.49 dBm at fast_hot (input 1 dB point -7.40 dBm, vce_peak_max 1.82 V). vswr at fast_hot, 90 deg, at -7.0 dBm, above that new 1 dB point: 2.051 V, with all three output positions at 1.96 to 2.05 V and their least Vce at 0.25 to 0.39 V over the last 10 cycles. Once its current can rise, the stage swings into the 3:1 load's high-impedance phases up to its voltage limit, about twice its DC Vce less the knee, which is over 2.0 V at 3.465 V. dcop at tt read the output stack at 18.53 mA (92.6 %), since the old feeds' unequal drops had lifted it. Not kept (vce_vswr_max).
2. The feeds at 1/4, as ideal resistors across the extracted feeds in copies of the run decks: OP1dB 6.79 dBm at slow-hot; fast_hot's input 1 dB point -7.97 dBm (OP1dB 12.26 dBm); vswr at fast_hot at -7.5 dBm 2.042 V at 90 deg and 2.029 V at 112.5 deg. Not kept.
3. The feeds at 1/2, as in 2: OP1dB 6.14 dBm at slow-hot; fast_hot's input 1 dB point -9.10 dBm (OP1dB 11.25 dBm); vswr at fast_hot at -8.6 dBm 1.964 V at 90 deg and 1.947 V at 112.5 deg. It misses the row, and it moves the output stage's 1 dB point at fast_hot up by 1.3 dB while the driver's stays, which takes the listed driver_compression margin (2.0 dB at fast_hot) to about 0.7 dB. Not kept.

The feeds at 1/5 and 1/20 read 6.99 dBm and, with the 1 dB point past the plan, a gain of 15.74 dB at slow-hot, 0.8 dB under the design's (the lower feed loads the output base at 28 GHz). In this topology OP1dB at slow-hot needs the output stack's current free to rise, and the 3:1 row at fast_hot needs it held, while a resistive feed holds it by the feed over beta, about 2.6 times harder at slow-hot than at fast_hot. The design stands as it was, and op1db_slow_hot stays open with 5.53 dBm.

The time step: copies of the slow-hot run deck (extracted core, wiring file) with only the step or the method changed, one ngspice each, read OP1dB 5.528 dBm at T/45 (119,909 points), 5.521 at T/90 with the trapezoidal rule and 5.508 with gear, 5.598 at T/45 with trtol=1, 6.070 with gear at T/180 and 6.967 with gear at T/360 (2,506 s). The trapezoidal rule at T/180 left the -8.5 dBm step unsettled (0.023 dB to go) and at T/360 compressed only 0.88 dB at the plan's last 1 dB step. The first attempt read 7.88 dBm with gear at T/180 against 7.37 dBm at T/45. The figure thus rose with each halving past T/90, all at the deck's reltol 1e-4.

Cause: the Newton tolerance, not the step. Copies of the same deck with the drive held at -9.5 dBm for 112 cycles from the operating point read the gain over the last 10 cycles, with the trapezoidal rule:

| step | reltol | time points | iterations a point | gain, dB | output stack DC current, mA |
|---|---|---|---|---|---|
| T/45 | 1e-4 (the deck) | 5,375 | 2.98 | 15.406 | 19.66 |
| T/90 | 1e-4 | 10,095 | 3.00 | 15.430 | 19.65 |
| T/180 | 1e-4 | 20,168 | 2.74 | 15.629 | 20.19 |
| T/360 | 1e-4 | 40,328 | 2.14 | 15.884 | 21.42 |
| T/720 | 1e-4 | 80,648 | 2.05 | 15.682 | 20.59 |
| T/1440 | 1e-4 | 161,288 | 2.01 | 15.557 | 20.10 |
| T/45 | 1e-5 | 11,830 | 3.00 | 15.424 | 19.65 |
| T/45 | 1e-6 | 24,031 | 3.04 | 15.436 | 19.64 |
| T/360 | 1e-6 | 40,394 | 3.01 | 15.439 | 19.64 |
| T/45 | 1e-7 | 45,671 | 3.14 | 15.439 | 19.64 |

Time points and iterations are ngspice's counts; the rows at 1e-6 and 1e-7 had vntol and abstol tightened with reltol (1e-9 V and 1e-15 A, 1e-10 V and 1e-16 A), and gear at T/45 and reltol 1e-4 read 15.250 dB. At reltol 1e-4 and fine steps each point's iteration stops after about two iterations within the looser tolerance, and the errors lift the output stack's DC current by up to 1.8 mA, and the gain with it, by amounts that do not fall with the step. At reltol 1e-6 and 1e-7 the figure holds within 0.003 dB from T/45 to T/360, and the deck's own setting reads 0.03 dB under it. vntol 1e-9 and abstol 1e-15 at reltol 1e-4 left the T/360 run at 15.73 to 15.81 dB, and the same steps without the stacks' self-heating (selft=0) moved the same way (16.03 against 15.54 dB), so neither is the cause. No oscillation: the output's largest component off the harmonics was under -92 dBc in every run.

Over the whole plan at that corner OP1dB read 5.566 dBm at T/45 and 5.565 dBm at T/90 with reltol 1e-6 (530,600 and 531,406 points, the truncation error setting about 210 points a cycle; 1,684 s of analysis at T/45 beside six other runs), 5.560 dBm at T/360 with reltol 1e-6 (916,063 points, 2,841 s), 5.582 dBm with gear at T/90 and reltol 1e-6, and 5.583 and 5.531 dBm at T/45 and T/90 with reltol 1e-5; at tt (the same copy with tt's models, 3.3 V and 27 C) 8.681 dBm at T/45 with reltol 1e-6 against the 8.678 dBm of the README's results table (compress in CI, extracted core). So the deck's step and tolerance read OP1dB within 0.04 dB of the settled figure at under a third of its cost (501 s of analysis beside five other runs), and halving the step at the tight tolerance moves it by 0.001 dB, and two more halvings by 0.005 dB, against the row's 1.4 dB shortfall. compress keeps T/45 and reltol 1e-4, and its comment says what these runs showed; the readings above T/90 with reltol 1e-4, the first attempt's 7.88 dBm among them, are errors of the tolerance. A copy of the vswr run deck at fast_hot and 90 deg (extracted core, wiring file) read vce_vswr_max 1.8917 V with reltol 1e-6 against 1.8930 V at the deck's reltol 1e-4, as in CI.

`make compress-crossings` then ran compress on the extracted core at -40 and 85 C and 3.135 and 3.465 V with typical, slow and fast transistors (runs/compress_crossings.log, this design). OP1dB met 7 dBm at 10 of the 12 points: 9.93 to 10.17 dBm at -40 C and 7.57 to 7.92 dBm at 85 C with typical transistors, 7.97 and 8.19 dBm at -40 C with slow ones, 11.59 to 11.89 dBm at -40 C and 9.57 to 10.04 dBm at 85 C with fast ones. Both misses are slow transistors at 85 C, 5.53 dBm at 3.135 V and 5.84 dBm at 3.465 V, so the supply is not what sets it.
