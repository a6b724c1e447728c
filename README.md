# papstack28

papstack28 is the power-amplifier driver of one channel of a 28 GHz phased-array transmitter on IHP SG13G2. Two class-A stages of series-stacked npn13G2 share one 3.3 V rail: a driver stack at 6 mA and an output stack at 16 mA, each three devices high so that no device holds more than about 1.1 V of DC collector-emitter bias. Lumped matches with Q-15 coils take a 50 ohm drive in and deliver into a 50 ohm load. A beta-helper bias block multiplies the 100 uA reference current, mirrors it into both stacks at equal density, and has a 3-bit trim and an enable. The active core (both stacks with their base capacitors, and the bias block) is drawn from the kit's own PCells and simulated from its extraction.

```
                 vcc ─────────┬──────────────────────┬───────────────┐
                              │ 0.2 nH               │ 0.6 nH        │
 rfin ─ match_in ─► stack_driver ─► match_inter ─► stack_output ─► match_out ─ rfout
         1 pF, 0.05 nH  Q1 CE, 70 pH Le  86 fF series   Q1 CE, 20 pH Le  0.317 nH, 1 pF
         LF stabiliser  Q2, Q3 CB + Ck                  Q2, Q3 CB + Ck   LF stabiliser
                        ▲ ▲ ▲                           ▲ ▲ ▲
 iref, en, trim[2:0] ─► bias: x70 multiplier, reference loops, trim legs, rhigh divider chains
```

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It judges every row of the specification at the typical, slow_cold and fast_hot corners, with 30 fixed mismatch seeds where matching matters. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of open items, which CI prints.

## Results

Every figure below comes from `.ci/run` in a fresh clone of the design as committed here, which runs `signoff run` on signoff/papstack28.toml (every row of the specification, and the project's own rows) and on signoff/papstack28_core.toml (the drawn core). All three drawn blocks (bias, stack_driver, stack_output) are simulated from their extraction (Magic, capacitance only), and the matches and coils, which are not drawn, from their SPICE netlists. signoff labels the first configuration's rows "met on the schematic" because those undrawn blocks share the netlist, although every transistor in it is extracted; the tables say "extracted core". Mismatch rows are over 30 fixed seeds at slow_cold and fast_hot, the other rows are the nominal run at each corner.

The verdicts were:

```
SIGNOFF OPEN papstack28 (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
SIGNOFF PASS papstack28_core: 6 passed; not applicable: lef, rebuilt, goals
```

### Rows of the specification

| Row | Limit | tt | slow_cold | fast_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| s21 (dB) | at least 10 | 22.56 | 21.93 | 23.15 | met, every corner | extracted core |
| op1db (dBm) | at least 7 | 8.97 | 8.26 | 10.55 | met, every corner | extracted core |
| vce_peak_spread (%) | at most 20 | 2.00 | 2.15 | 2.10 | met, every corner | extracted core |
| mu | above 1 | 1.171 | 1.171 | 1.172 | met, every corner | extracted core |
| gain (dB) | at least 10 | 22.52 | 21.88 | 23.13 | met, every corner | extracted core |
| gain_tt (dB) | at least 10 | 22.52 |  |  | met | extracted core |
| pdc (mW) | at most 115 | 100.2 |  |  | met | extracted core |
| bias_overshoot (%) | at most 10 | 0.0030 | 0.0139 | 0.0004 | met, every corner | extracted core |
| vce_dc_mismatch (%), worst of 30 | at most 8 | | 2.24 | 2.43 | met | extracted core |
| gain_sigma (dB), 30 samples | at most 0.3 | | 0.180 | 0.180 | met | extracted core |
| phase_sigma (deg), 30 samples | at most 3 | | 1.05 | 1.30 | met | extracted core |
| model_agreement (dB) | at most 0.5 | | | | pending: no model yet | |
| psat (dBm), stretch | at least 12 | 13.19 | | | met | extracted core |
| s11 (dB), stretch | at most -10 | -14.92 | | | met | extracted core |

The 30-seed S-parameter run at typical on the extracted core is kept in runs/sparam_tt_30.log (`make mismatch-tt`): gain sigma 0.178 dB and phase sigma 1.20 deg, S21 from 22.25 to 22.99 dB.

### The project's own rows

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| vce_peak_max (V) | at most 2.0 | 1.584 | 1.497 | 1.737 | met, every corner |
| bias_overshoot_drv (%) | at most 10 | 0.0119 | 0.0312 | 0.0065 | met, every corner |
| loop_pm_out (deg) | at least 45 | 89.6 | 89.9 | 88.8 | met, every corner |
| loop_pm_drv (deg) | at least 45 | 86.1 | 86.3 | 84.9 | met, every corner |
| vce_disabled (V) | at most 1.6 | 1.368 | 1.165 | 1.561 | met, every corner |
| vce_en_rise (V) | at most 1.6 | 1.370 | 1.175 | 1.562 | met, every corner |
| vce_en_fall (V) | at most 1.6 | 1.369 | 1.190 | 1.564 | met, every corner |
| pdis (mW) | at most 2 | 1.04 | 0.57 | 1.94 | met, every corner |
| self_heating_out (K) | at most 20 | 6.69 | 6.30 | 7.16 | met, every corner |
| self_heating_ref_out (K) | at most 20 | 6.24 | 5.88 | 6.65 | met, every corner |
| kick_recovery (mV) | at most 1 | 0.0055 | 0.0395 | 0.0008 | met, every corner |

### The drawn core

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| output_stack_vce_dc (%) | at most 8 | 0.65 | 1.36 | 1.42 | met, every corner |
| driver_stack_vce_dc (%) | at most 8 | 0.51 | 1.27 | 1.60 | met, every corner |
| bias_loop_overshoot (%) | at most 10 | 0.0031 | 0.0141 | 0.0004 | met, every corner |

DRC found no violation in any of the three cells, LVS matched each, and both planted faults were caught (`PASS faults 2 of 2 items passed, 209 s`): a stack emitter left off its bus fails LVS, and the output loop's Miller capacitor on vss instead of co fails bias_loop_overshoot.

### Crossed corners

`make crossings` ran sparam, dcop, enable, loopgain and thermal at slow_cold with 85 C, fast_hot with -40 C, slow_cold with 3.465 V and fast_hot with 3.135 V, and at two corners of their own with the passives at one extreme and the transistors at the other (crossings/papstack28.toml). All 66 rows were met (runs/crossings.log, extracted core). The worst figures there were S21 18.3 dB and a DC Vce error of 4.19 % (slow_cold at 85 C), and 1.591 V of disabled Vce (fast transistors, slow passives), against 10 dB, 8 % and 1.6 V.

## Getting started

On a fresh machine of the project's kind (ngspice, KLayout's Python module as $PYTHON_EXE, signoff and the IHP SG13G2 kit under $PDK_ROOT installed), these commands install the Python packages themselves and run the work:

```
make extract    # GDS of the drawn blocks (build/gds/), their extraction (build/extracted/)
make typical    # the whole driver at typical: the compression transient
make check      # GDS and extraction, the tests, then signoff run on every configuration in signoff/
```

`make check` is the test command that CI runs (`.ci/run`). SIGNOFF OPEN passes and SIGNOFF FAIL fails it. `make sparam`, `make dcop`, `make enable`, `make loopgain`, `make thermal` and `make kick` run one bench at typical. `make crossings` runs the short benches at the crossed corners into runs/crossings.log, `make mismatch-tt` the 30-seed S-parameter run at typical into runs/sparam_tt_30.log, and `make stacked-cell` redraws the stacked-cell plot.

## Ports

| Port | Kind | Level and range |
|---|---|---|
| rfin | RF input | 50 ohm, AC coupled inside |
| rfout | RF output | 50 ohm, AC coupled inside |
| vcc | supply | 3.3 V, 3.135 to 3.465 V |
| vss | ground | 0 V |
| iref | bias input | 100 uA into the pin |
| en | digital input | high (1.08 to 1.32 V) enables, low disables |
| trim2, trim1, trim0 | digital input | binary bias trim, same levels, 100 is nominal, about 3% a step |

## Design

Each stack is three positions in series across the rail, a common-emitter position at the bottom and two common-base positions above it. Every position is sixteen separate npn13G2 instances (Nx=2 at 1 mA in the output stack, Nx=1 at 0.375 mA in the driver), so that the kit's 10% area draw of each instance averages out. The base of each common-base position is fed from a bypassed divider tap through an rppd feed resistor and terminated by a cap_cmim Ck to ground. A small emitter coil under each common-emitter position (70 pH driver, 20 pH output) adds an input resistance that does not scale with device area, which keeps the S21 phase steady under mismatch, and it sets the driver's input near 50 ohm.

The output stack works into a 100 ohm load line. At 16 mA that limits the stack on its current with about 0.53 V of swing a device, so the peak Vce at the OP1dB drive stays well under the 2.0 V to which the kit's model was measured (the first cut's 135 ohm line reached 1.9 V at fast_hot). The common-base devices are fed at their emitters by the devices below, so when avalanche turns their base current around near the top of the swing it only lifts each base by its IR drop in the feed; compress prints that shift.

The base capacitors come from the stacked-cell method of the stacked-PA paper (section IV-A, equations (5) to (12), base read for gate). `design/stacked_cell.py` fits the equivalent circuit of one npn13G2 instance (Cbe, Rbe, Cbc, Rbc, Cce, Rce, Lce, gm0 and tau) to ngspice Y-parameters around 28 GHz, scales it to a position, and evaluates each cell's added power and optimum base termination against input power, with Zk as the feed resistor in parallel with Ck and the extracted wiring of the base bus. Ck2 and Ck3 of each stack are read off doc/stacked_cell.png at the power each cell sees at the output stack's 1 dB point, and each netlist comment names its plot point. The method gives Ck of 70.5 and 26.9 fF for the output stack and 29.1 and 7.9 fF for the driver beside 12 to 14 fF of base-bus wiring (`make stacked-cell`, typical models).

![Added power and optimum Ck against drive](doc/stacked_cell.png)

The matches are lumped. The input match is a 1 pF DC block and a 0.05 nH series coil into the driver base, which the emitter coil already brings near 40 ohm (a scratch S-parameter run of the first-cut schematic). The intercell match feeds the driver collector through a 0.2 nH choke and reaches the output base through an 86 fF series capacitor, which presents about 250 ohm to the driver. The output match feeds the output collector through 0.6 nH and reaches 50 ohm through 0.317 nH and a 1 pF block. Both chokes resonate the stacks' output capacitance together with the extracted wiring on c3 (34 fF output, 19 fF driver). Each port has a low-frequency stabiliser, a coil in series with about 78 ohm to ground, which keeps mu above 1.15 from 1 to 100 GHz.

Coils are `spice/coil.sp`, a lumped model that is not a kit device and stays outside the drawn core. It keeps only the top metal's DC resistance in series (0.8 ohm/nH) and sets Q to 15 at 28 GHz with a parallel resistor, so that a choke drops a few mV of the rail.

The bias block multiplies iref by 4 in lv nmos under an hv cascode (28 fixed units and 4, 2 and 1 switched units for the trim), then by 10 and 7.5 in an hv pmos mirror. That feeds one reference loop per stack: eight Nx=1 npn13G2 at the stack's common-emitter density (4 mA and 3 mA), held at the stack's Q1 Vce by a cascode from the stack's own t2 tap, so that density, Vce and self-heating track. An hv nmos source follower is the beta helper, and it drives the reference base and the common-emitter base through rppd feeds whose Ib*R drops are equal. Each loop crosses unity near 15 to 20 MHz with over 80 degrees of phase margin (loopgain in the CI run, extracted core). Each stack has a divider chain of rhigh ratio resistors and three Vbe multipliers, so the taps follow Vbe as the stack's bases do, and each helper's current, which is the base current of its loop, is mirrored into the chain's t2 tap so that beta's spread over process does not move the taps. en low stops the multiplier and leaves a trickle into each reference, so every npn13G2 keeps a few uA and the chains stay powered.

## Layout

The drawn core is three leaf cells, each drawn by a short KLayout script that places the kit's PCells and joins them with straight metal (`layout/`, run by `make gds`; the GDS stays in build/gds/). Both stacks come from one column script, `layout/stack_column.py`, with each stack's sizes in its own script. Each position's sixteen instances sit in one row, the three rows one above the other, so each link between positions is a short vertical strap, and each base bus is fed from its middle. Ck2 and Ck3 sit at the left ends of their buses on a Metal5 vss plane. The stack-current wires are sized to the kit's DC current density at 85 C (SG13G2 Process Specification, section 2.15) for 20% over the stack current. The bias block puts the output loop's reference at the edge that faces the output stack and the driver's at the opposite edge, the multiplier and pmos mirror in the middle in common-centroid and interdigitated rows with dummies, and the chains with their bypass capacitors along the top.

Sizes are the GDS's bounding boxes, and the device counts and wiring come from LVS and extraction in the CI run that the tables above quote.

| Block | Size (um) | Devices | Extracted wiring |
|---|---|---|---|
| stack_output | 155.4 x 34.3 | 52 | 215 fF |
| stack_driver | 122.9 x 28.3 | 52 | 145 fF |
| bias | 503.1 x 375.4 | 182 | 3298 fF |

The bias block is large for what it holds, because each of its nets runs on a rail across the whole width of the cell; it has not been compacted.

![stack_output](doc/layout_stack_output.png)
![stack_driver](doc/layout_stack_driver.png)
![bias](doc/layout_bias.png)

Magic's extraction is capacitance only, so strap and bus inductance and wire resistance are not simulated; the design notes estimate them, and the heating between neighbouring instances that the kit's model leaves out. For the models configuration the bias block's extraction has its parallel MOS units merged back into m (`extract/merge_parallel.py`), since forty separate PSP instances of one mirror made the compression transient run past signoff's 30 minutes; the wiring capacitance and every npn13G2 stay as extracted.

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| sparam | S-parameters 1 to 100 GHz, 50 ohm ports | s21_db, s21_deg, mu_min, s11_max_db |
| compress | one transient at 28 GHz, 14 steps in dB, gain read cycle by cycle | gain_db, op1db_dbm, psat_dbm, vce_peak_spread_pct, vce_peak_max_v, base shifts |
| dcop | 40 ns transient, enabled, no drive, read at the end | vce_error_pct (and per stack), pdc_mw |
| enable | en rising through 1 kohm after the circuit sat disabled, then falling | overshoot_pct, overshoot_drv_pct, disabled power, largest Vce disabled and on each edge |
| loopgain | command bench: each beta-helper loop opened at its follower's gate in a copy of the extracted netlist, AC | pm_out_deg, pm_drv_deg, unity-gain frequencies |
| thermal | command bench: the common-emitter and reference devices found by their nets, 40 ns transient | thermal-node rise of each, reference density |
| kick | a 1 ns, 50 uA pulse into every common-base base | largest excursion and settling of the bases and the stack currents |

The measurement code in `measure/` turns the benches' Touchstone and raw files into figures with numpy and scikit-rf. A compression step counts only when the drift of its last 10-cycle windows, extrapolated over the kit's 5 ns thermal time constant, leaves under 0.02 dB to go, and a figure whose steps are missing or unsettled is not printed, so its row fails.

CPU times: in the CI run that the tables quote, the compression transient took 1301 s of analysis at tt, 1320 s at slow_cold and 1258 s at fast_hot (206,867 time points at tt), with the other benches beside it on 8 cores, and the whole `.ci/run` took 30 minutes. On an otherwise idle machine the same transient at tt took 1352 s of analysis for 206,867 time points (signoff sim compress --corner tt, extracted core), against the plan's 600 s, so that budget stays open in signoff/pending; sparam, dcop, enable, loopgain, thermal and kick each take seconds. The design notes say where the time goes.

## Open items

signoff/pending lists what is not built yet (the envelope model with its benches and IM3 records, the trim bench, the datasheet and the fault that works through the model) and one budget that is missed: the compression transient's CPU time, over the plan's 600 s.

## Repository

| Path | Contents |
|---|---|
| spice/ | one block a file: bias, match_in, stack_driver, match_inter, stack_output, match_out, coil, and the top level papstack28.sp |
| layout/ | the KLayout scripts of the drawn blocks and their shared helpers |
| extract/ | the merge of the bias block's parallel MOS units |
| benches/ | the decks and the command benches |
| measure/ | measurement code of the sparam and compress benches |
| design/ | the stacked-cell fit and plot |
| signoff/ | the locked limits (copies, never edited), the two configurations and the pending list |
| crossings/ | the configuration of the crossed corners, which CI does not run |
| doc/ | design notes, the review table, the stacked-cell page and plot, the layout pictures |
| runs/ | recorded runs too long or too wide for CI |
| tests/ | pytest tests, their cases and the planted faults |
