# papstack28

papstack28 is the power-amplifier driver of one channel of a 28 GHz phased-array transmitter on IHP SG13G2. Two class-A stages of series-stacked npn13G2 share one 3.3 V rail: a driver stack at 6 mA and an output stack at 20 mA, each three devices high so that no device holds more than about 1.1 V of DC collector-emitter bias. Lumped matches with Q-15 coils take a 50 ohm drive in and deliver into a 50 ohm load. A beta-helper bias block multiplies the 100 uA reference current, mirrors it into both stacks at equal density, and has a 3-bit trim and an enable. The active core and the matches' capacitors and resistors (six leaf cells: both stacks with their base capacitors, the bias block and the three matches) are drawn from the kit's own PCells and simulated from their extraction, with the drawn buses' R and L from a generated wiring file; a macro places them with the coils' sites and has a LEF abstract.

```
                 vcc ─────────┬──────────────────────┬───────────────┐
                              │ 0.2 nH               │ 0.465 nH      │
 rfin ─ match_in ─► stack_driver ─► match_inter ─► stack_output ─► match_out ─ rfout
         1 pF, 0.05 nH  Q1 CE, 70 pH Le  86 fF series   Q1 CE, 20 pH Le  0.17 nH, 1 pF
         LF stabiliser  Q2, Q3 CB + Ck                  Q2, Q3 CB + Ck   LF stabiliser
                        ▲ ▲ ▲                           ▲ ▲ ▲
 iref, en, trim[2:0] ─► bias: multiplier with trim legs, npn-follower reference loops, rhigh divider chains
```

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It judges every row of the specification at the typical, slow_cold and fast_hot corners, with 30 fixed mismatch seeds where matching matters. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of open items, which CI prints.

## Results

Every figure below comes from `make signoff` in the work tree at commit c5c1e51 (8 cores, beside a `make compress-crossings` run, 26 minutes, exit 0), whose circuits, layout and measurement code are those of commit 2b8fbe8, the last whole CI run before it; c5c1e51 adds the row op1db_slow_hot. Every other figure of the results table came out as in that CI run's table. The two-core `.ci/run` in a fresh clone of 78762bb (empty HOME, CI=true, `taskset -c 0,1`, 61.7 minutes, exit 0) then wrote the same three values.csv files, byte for byte. It runs `signoff run` on signoff/papstack28.toml (every row of the specification, and the project's own rows), on signoff/papstack28_core.toml (the drawn cells) and on signoff/papstack28_macro.toml (the macro). All six drawn cells (bias, stack_driver, stack_output, match_in, match_inter, match_out) are simulated from their extraction (Magic, capacitance only), with the generated wiring file's R and L of each stack's b1, e1 and c3 in every bench, and the coils, which the specification keeps as lumped models, from their SPICE netlist. signoff labels the first configuration's rows "met on the schematic" because the coils share the netlist, although every device in it is extracted; the tables say "extracted core". Mismatch rows are over 30 fixed seeds at slow_cold and fast_hot, the other rows are the nominal run at each corner.

The verdicts were:

```
SIGNOFF OPEN papstack28 (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF OPEN papstack28_core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals
SIGNOFF PASS papstack28_macro: 6 passed; not applicable: rebuilt, goals, faults
```

Every row of the specification was met at the three sign-off corners, tt, slow_cold and fast_hot, but OP1dB fails at slow transistors, 85 C and 3.135 V: the compress bench reads 5.53 dBm there against 7 dBm (op1db_slow_hot, open in signoff/pending), and 5.84 dBm at 3.465 V (make compress-crossings, runs/compress_crossings.log, extracted core). There the output stack's current, held near 20 mA by its 1.7 kohm base feed where beta is lowest, falls to zero once a cycle. compress's step (T/45) and Newton tolerance (reltol 1e-4) read that figure within 0.04 dB of runs with reltol 1e-6 at T/45, T/90 and T/360, 5.56 to 5.57 dBm (copies of the bench's run deck, extracted core; design notes). Two of the project's own rows are open in signoff/pending too: trim_step_min at fast_hot, 3.092 % against 3.094 % (the smallest trim step within 1 % of the design's 3.125 %; the wiring file's drop on the output stack's e1 bus, which its reference does not see, shortens each step), and match_inter_loss, the drawn intercell match's 1.96 to 2.56 dB against 1 dB, with three recorded attempts. vce_vswr_max, the largest peak Vce into a 3:1 load at sixteen phases, reads 1.893 V at fast_hot against 2.0 V. With the wiring file in every bench, S21 is 19.9 to 21.4 dB and OP1dB 7.97 dBm at slow_cold, under the second version's 8.5 dBm aim (signoff/pending, op1db_aim); the bias block takes 15.94 mW at tt.

The table below is generated by `make datasheet` (doc/datasheet.py) from that run's build folder, as is the one in doc/datasheet.md. The Netlist column says whether a figure comes from the extracted core, one drawn block's extraction (extracted) or the envelope model.

<!-- results: generated by make datasheet -->
| Row | Limit | tt | slow_cold | fast_hot | Status | Netlist | Run |
|---|---|---|---|---|---|---|---|
| s21 (dB) | at least 10 | 20.76 | 19.91 | 21.44 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| op1db (dBm) | at least 7 | 8.678 | 7.97 | 10.04 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| vce_peak_spread (%) | at most 20 | 9.028 | 9.383 | 10.83 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| mu | at least 1 | 1.212 | 1.205 | 1.223 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| vce_dc_mismatch (%), worst of 30 | at most 8 |  | 2.519 | 5.505 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| gain_sigma (dB), sigma of 30 samples | at most 0.3 |  | 0.2038 | 0.2439 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| phase_sigma (deg), sigma of 30 samples | at most 3 |  | 1.094 | 1.376 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| pdc (mW) | at most 115 | 98.14 |  |  | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| gain_tt (dB) | at least 10 | 20.72 |  |  | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| gain (dB) | at least 10 | 20.72 | 19.86 | 21.43 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| bias_overshoot (%) | at most 10 | 0.2958 | 0.1637 | 0.4905 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| model_agreement (dB) | at most 0.5 | 0.01574 | 0.02103 | 0.02234 | met | model against extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| psat (dBm), stretch | at least 12 | 12.68 |  |  | met, stretch | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| s11 (dB), stretch | at most -10 | -11.71 |  |  | met, stretch | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| op1db_slow_hot (dBm), at temp=85 | at least 7 |  | 5.528 |  | missed, pending | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| vce_peak_max (V) | at most 2 | 1.568 | 1.484 | 1.697 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| bias_overshoot_drv (%) | at most 10 | 0.06098 | 0.1039 | 0.00258 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| loop_pm_out (deg) | at least 60 | 77.11 | 78.26 | 71.6 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| loop_pm_drv (deg) | at least 60 | 98.32 | 103.2 | 86.13 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| vce_disabled (V) | at most 1.45 | 1.16 | 1.084 | 1.24 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| vce_en_rise (V) | at most 1.45 | 1.264 | 1.249 | 1.322 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| vce_en_fall (V) | at most 1.45 | 1.284 | 1.242 | 1.417 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| pdis (mW) | at most 2 | 0.9038 | 0.4185 | 1.872 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| self_heating_out (K) | at most 20 | 7.99 | 7.529 | 8.423 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| self_heating_ref_out (K) | at most 20 | 7.776 | 7.337 | 8.236 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| kick_recovery (mV) | at most 1 | 0.006265 | 0.04748 | 0.001333 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| model_gain (dB) | at least 10 | 20.76 | 19.91 | 21.44 | met | model | signoff run signoff/papstack28.toml, local c5c1e51 |
| trim_step_min (%) | at least 3.094 | 3.111 | 3.116 | 3.092 | missed, pending | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| trim_step_max (%) | at most 3.156 | 3.129 | 3.128 | 3.113 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| trim_low (%) | 86 to 89 | 87.54 | 87.52 | 87.61 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| trim_high (%) | 107.9 to 110.9 | 109.4 | 109.4 | 109.3 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| row_drive_spread (dB) | at most 0.5 | 0.2371 | 0.2262 | 0.2383 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| row_phase_spread (deg) | at most 3 | 2.806 | 2.797 | 2.777 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| pdc_bias (mW) | at most 17 | 15.94 |  |  | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| iout_sigma (%), sigma of 30 samples | at most 6 |  | 2.915 | 3.307 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| bias_vbc_max (V) | at most 0 | -0.2578 | -0.2826 | -0.2406 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| vce_vswr_max (V), worst of 16 points | at most 2 |  |  | 1.893 | met | extracted core | signoff run signoff/papstack28.toml, local c5c1e51 |
| output_stack_vce_dc (%) | at most 8 | 1.71 | 0.8215 | 4.257 | met | extracted | signoff run signoff/papstack28_core.toml, local c5c1e51 |
| driver_stack_vce_dc (%) | at most 8 | 0.9755 | 1.702 | 2.091 | met | extracted | signoff run signoff/papstack28_core.toml, local c5c1e51 |
| bias_loop_overshoot (%) | at most 10 | 0.2945 | 0.1625 | 0.4867 | met | extracted | signoff run signoff/papstack28_core.toml, local c5c1e51 |
| match_in_loss (dB) | at most 1.4 | 0.6848 | 0.7079 | 0.6588 | met | extracted | signoff run signoff/papstack28_core.toml, local c5c1e51 |
| match_inter_loss (dB) | at most 1 | 2.227 | 1.956 | 2.565 | missed, pending | extracted | signoff run signoff/papstack28_core.toml, local c5c1e51 |
| match_out_loss (dB) | at most 0.8 | 0.7807 | 0.7976 | 0.7627 | met | extracted | signoff run signoff/papstack28_core.toml, local c5c1e51 |
| macro_pdc (mW) | at most 115 | 102 |  |  | met | extracted | signoff run signoff/papstack28_macro.toml, local c5c1e51 |

Generated by doc/datasheet.py from build/signoff of the local c5c1e51 run: papstack28 SIGNOFF OPEN, papstack28_core SIGNOFF OPEN, papstack28_macro SIGNOFF PASS.
<!-- end of results -->

The 30-seed S-parameter run at typical on the extracted core with the wiring file (`make mismatch-tt` on 2b8fbe8, this version) is kept in runs/sparam_tt_30.log: gain sigma 0.214 dB and phase sigma 1.28 deg, S21 from 20.15 to 21.17 dB.

DRC found no violation in any of the six cells or the macro, LVS matched each, and all three planted faults were caught: a stack emitter left off its bus fails LVS, the bottom plate of the output loop's level-shift capacitor on vss instead of the follower's base fails bias_loop_overshoot (`PASS faults 2 of 2 items passed, 54 s`, core configuration), and the intercell series capacitor a decade small, in its netlist and its drawn cell, fails model_gain (`PASS faults 1 of 1 items passed, 22 s`, models configuration). Each fault rebuilds the leaf cells alone (`make cells`).

### Release

No release run was made of this version, since signoff/pending holds open rows (op1db_slow_hot, trim_step_min, match_inter_loss). The first version's `signoff run --release` passed on both configurations in a fresh clone of commit e716867.

### Crossed corners

`make crossings` ran on this version's design (runs/crossings.log, drawn dff67dd, whose design files are those of 2b8fbe8): sparam, dcop, enable, loopgain, thermal, trim, model_ss, vswr at sixteen phases and row at the four crossings (slow_cold at 85 C and at 3.465 V, fast_hot at -40 C and at 3.135 V) and at the two corners with passives against transistors. 137 of 142 verdicts were met. The misses: vce_vswr_max 2.194 V at fast_hot at -40 C (five of sixteen phases over 2.0 V; the colder crossing has more gain at the same drive), row_phase_spread 3.57 deg there, trim_step_min 3.051 and 3.089 % at fast_hot at -40 C and at 3.135 V (the e1 drop that opens the same row at fast_hot), and trim_step_max 3.167 % at hbt_fast_passives_slow. hbt_fast_passives_slow reaches 1.998 V into 3:1. They stand in signoff/pending (crossings_v2); CI does not run these corners.

`make compress-crossings` ran the compression transient at -40 and 85 C and at 3.135 and 3.465 V with typical, slow and fast transistors (runs/compress_crossings.log, extracted core, design files of 2b8fbe8), since the OP1dB row binds at each. 10 of 12 points met 7 dBm. OP1dB runs from 9.93 to 10.17 dBm at -40 C and 7.57 to 7.92 dBm at 85 C with typical transistors, 7.97 to 8.19 dBm at -40 C and 5.53 and 5.84 dBm (the two misses) at 85 C with slow ones, and 11.59 to 11.89 dBm at -40 C and 9.57 to 10.04 dBm at 85 C with fast ones. The misses stand in signoff/pending (op1db_slow_hot, compress_crossings).

## Getting started

On a fresh machine of the project's kind (ngspice, KLayout's Python module as $PYTHON_EXE, signoff and the IHP SG13G2 kit under $PDK_ROOT installed), these commands install the Python packages themselves and run the work:

```
make extract    # GDS of the drawn blocks (build/gds/), their extraction (build/extracted/)
make typical    # the whole driver at typical: the compression transient
make check      # GDS and extraction, the tests, then signoff run on every configuration in signoff/
```

`make check` is the test command that CI runs (`.ci/run`). SIGNOFF OPEN passes and SIGNOFF FAIL fails it. `make sparam`, `make dcop`, `make enable`, `make loopgain`, `make thermal`, `make kick`, `make trim`, `make model_ss` and `make model` run one bench at typical. `make row-record ROW_LOG=<file>` runs the row bench at the three corners into a record (runs/row_first_version.log holds the first version's layout). After a whole sign-off run, `make im3 RUN=<its build/signoff folder>` writes the IM3 records into runs/, and `make datasheet RUN=<the same folder> RUN_NAME=<where it ran>` redraws the datasheet's plots and rewrites the results tables of doc/datasheet.md and of this page. `make cells` draws the leaf cells alone and `make gds` the macro after them, `make wiring` regenerates spice/wiring.sp from the drawn stacks, `make cpu-table RUN=<build/signoff folder> CPU_REF=<seconds> MACHINE=<text>` writes this page's CPU table from a whole run with the machine's reference figure, `make crossings` runs the short benches at the crossed corners into runs/crossings.log, `make compress-crossings` the compression transient at the twelve crossings of process, temperature and supply into runs/compress_crossings.log, `make mismatch-tt` the 30-seed S-parameter run at typical into runs/sparam_tt_30.log, and `make stacked-cell` redraws the stacked-cell plot.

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

### Supply

Every figure here, mu above 1 among them, holds with vcc and vss ideal at the block's pins. The block holds no decoupling of its own, and both collector chokes and the bias block return to the one vcc pin, so any inductance in series with vcc or vss couples the output stack's current into the driver and can take mu below 1. vcc must be decoupled to vss right at the pin.

A fast vcc ramp from 0 V fails the npn13G2's 1.6 V rating. The reference cascodes' collectors follow the rail through the pmos mirror while their bases lag behind the beta-helper followers and the divider bypasses, so for tens of nanoseconds more than 1.6 V stands across the bias block's reference cascodes, and for the fastest ramps across the stacks' top devices too. vcc must rise over tens of microseconds, and a faster ramp is outside the datasheet's conditions. Start-up is shown only by switching en with the rail already up (enable bench).

## Design

Each stack is three positions in series across the rail, a common-emitter position at the bottom and two common-base positions above it. Every position is sixteen separate npn13G2 instances (Nx=2 at 1 mA in the output stack, Nx=1 at 0.375 mA in the driver), so that the kit's 10% area draw of each instance averages out. The base of each common-base position is fed from a bypassed divider tap through an rppd feed resistor and terminated by a cap_cmim Ck to ground. A small emitter coil under each common-emitter position (70 pH driver, 20 pH output) adds an input resistance that does not scale with device area, which keeps the S21 phase steady under mismatch, and it sets the driver's input near 50 ohm.

The output stack works into a 65 ohm load line at 20 mA. That limits the stack on its current with about 0.43 V of swing a device into 50 ohm, so the peak Vce at the OP1dB drive stays well under the 2.0 V to which the kit's model was measured, and the load line is low enough that a 3:1 load mismatch raises the swing less (vswr bench). The first version ran 16 mA on a 100 ohm line; in current limit P1dB goes as I^2 R and the swing as I R, so more current on a lower line buys output power and margin together. The common-base devices are fed at their emitters by the devices below, so when avalanche turns their base current around near the top of the swing it only lifts each base by its IR drop in the feed; compress prints that shift.

The base capacitors come from the stacked-cell method of the stacked-PA paper (section IV-A, equations (5) to (12), base read for gate). `design/stacked_cell.py` fits the equivalent circuit of one npn13G2 instance (Cbe, Rbe, Cbc, Rbc, Cce, Rce, Lce, gm0 and tau) to ngspice Y-parameters around 28 GHz, scales it to a position, and evaluates each cell's added power and optimum base termination against input power, with Zk as the feed resistor in parallel with Ck and the extracted wiring of the base bus. The driver's Ck2 and Ck3 are read off doc/stacked_cell.png at the power each cell sees at the output stack's 1 dB point, and each netlist comment names its plot point: 29.1 and 7.9 fF, solved beside its unstrapped buses (12 fF); the driver's straps added 5 to 8 fF that the solve cannot take back (`make stacked-cell`, typical models, design notes). For the output stack the method gives 70.9 and 13.2 fF beside 26.7 and 33.4 fF of strapped base-bus wiring, but there the peak Vce into a 3:1 load binds, not the 50 ohm swing: at this drive and supply the stack runs out of voltage into a high-impedance load, and the largest peak is set by how the total swing splits between the positions. A smaller Ck lets its base follow more of the swing and moves swing down the stack, so the output stack's Ck are chosen at the worst phase on the extracted core, 40.0 and 4.0 fF, where its three positions peak at 1.878, 1.827 and 1.893 V at 90 deg at fast_hot with the wiring file in (runs/ck_vswr.log, three rounds as the wiring grew). The plot marks them beside the method's points; at 50 ohm the peaks then spread a little more (vce_peak_spread), and the Ck choices cost about 1.0 dB of OP1dB at slow_cold, which is now under the second version's 8.5 dBm aim (signoff/pending, op1db_aim).

![Added power and optimum Ck against drive](doc/stacked_cell.png)

The matches are lumped. The input match is a 1 pF DC block and a 0.05 nH series coil into the driver base, which the emitter coil already brings near 40 ohm (a scratch S-parameter run of the first-cut schematic). The intercell match feeds the driver collector through a 0.2 nH choke and reaches the output base through an 86 fF series capacitor, which presents about 250 ohm to the driver. The output match feeds the output collector through 0.465 nH and reaches 50 ohm through 0.17 nH and a 1 pF block, which gives 64 ohm in parallel at c3. Both chokes resonate the stacks' output capacitance together with the extracted wiring on c3 (46 fF output, 19 fF driver). Each port has a low-frequency stabiliser, a coil in series with about 78 ohm to ground, which keeps mu above 1.15 from 1 to 100 GHz.

The matches are drawn: each is a leaf cell of its capacitors and resistors, with its coils' terminals as pins, and the coils are lumped models in the top level (spice/papstack28.sp). The two 1 pF blocks are the kit's RF MIM (cap_rfcmim), which carries its plate's and feed's inductance and loss; the 86 fF intercell capacitor stays a plain cap_cmim like each Ck. The core configuration has a row on each match alone with its coils, the loss into its design load at 28 GHz (match bench; CI of 2b8fbe8): 0.66 to 0.71 dB for the input match and 0.76 to 0.80 dB for the output match, within the plan's 1.4 and 0.8 dB, and 1.96 to 2.56 dB for the intercell match, whose choke's parallel loss beside the driver's line holds it over the 1 dB that the review asked; three attempts at other lines and sections did not bring it under 1 dB at every corner, the best a high-pass section at a 74 ohm line at 0.80 to 1.03 dB on the schematic (signoff/pending, design notes).

Coils are `spice/coil.sp`, a lumped model that is not a kit device and stays outside the drawn core. It keeps only the top metal's DC resistance in series (0.8 ohm/nH) and sets Q to 15 at 28 GHz with a parallel resistor, so that a choke drops a few mV of the rail.

The bias block multiplies iref by 2 in lv nmos units (32 units at code 100: 28 fixed and 4, 2 and 1 switched for the trim). Every leg has its own hv cascode and a matched per-unit switch, the fixed units' switches always on, so every leg drops the same few mV and the step stays within 1 % of the design's 3.125 %. An hv pmos mirror then gives x16 (3.2 mA) to the output stack's reference and x3.75 (0.75 mA) to the driver's; a resistor between the pmos diode's drain and gate cancels the mirror's output conductance across the codes. Each reference is a few separate Nx=1 npn13G2 at its stack's common-emitter density (five for the output stack, two for the driver), held at the stack's Q1 Vce by a cascode from the stack's own t2 tap, so that density, Vce and self-heating track; the output stack's current spread over mismatch is about 3 % (iout_sigma), and the block takes about 16 mW at tt.

The beta helper of each loop is an npn follower under an hv nmos cascode gated from t3, which holds its Vce at 0.5 to 1.3 V. Its base sits below the reference's collector node by a level shift of rppd over rhigh, whose opposite temperature coefficients keep the reference cascode's base-collector junction reverse at every corner, and the divider is compensated by a capacitor across its upper resistor. A shunt capacitor at the collector node is the dominant pole. There are no Miller capacitors: the first version's left a 9 ns tail in every long transient, and the loops now settle in 2.6 to 6 ns after a kick with over 60 degrees of phase margin at every corner (loopgain, Tian's two injections). Each stack has a divider chain of rhigh ratio resistors and three Vbe multipliers, so the taps follow Vbe as the stack's bases do, and each follower's current, which is the base current of its loop, is mirrored into the chain's t2 tap so that beta's spread over process does not move the taps. en low stops the multiplier and leaves a trickle into each reference, so every npn13G2 keeps a few uA and the chains stay powered through a disable resistor split across the t3 tap, which holds the largest disabled Vce near 1.2 V.

## Envelope model

model/papstack28_env.sv is a real-number SystemVerilog model of the driver's complex envelope at 28 GHz, for system simulation of the transmitter channel. Its inputs and outputs are the in-phase and quadrature parts of the input and output envelopes in volts rms, so that power is their squared magnitude over 50 ohm, with en and trim[2:0]. Enabled, with a = in_i + j in_q and r = |a|, it gives

```
out = G[trim] * a * exp(j * Phi(r)) / (1 + am_beta * r^2 + am_gamma * r^4)
Phi(r) = pm_alpha * r^2 / (1 + pm_beta * r^2)
```

and disabled out = G_dis * a. The AM-AM is Saleh's form (am_gamma is held at zero unless the fit needs it), so the model has a third-order term at low drive and its IM3 rises 3 dB a dB, and the AM-PM is Saleh's phase form. The parameters are read at the start of a run from a file named by +params=FILE, and a missing file, a missing, repeated or unknown name or a value that is not a number stops the run. It runs in Icarus (`iverilog -g2012`, with model/tb_env.sv, a bench driven by a stimulus file) and lints clean in Verilator.

Two command benches fit it at each corner from the extracted core and write its parameters into their run folders. model_ss takes an AC point at 28 GHz in each trim code and disabled and gives the complex gains. model runs one stepped-drive transient with compress's settling test up to one step past the 1 dB point, reads it cycle by cycle, fits the AM-AM and AM-PM with numpy (measure/envelope.py), runs the SystemVerilog model over the same steps, and prints pout_error_db, the largest difference in output power at every step below the transistors' 1 dB point and at that point itself. The model's gain at code 100 (model_gain) also carries the planted fault that works through the model.

In the CI run that the tables quote (commit 2b8fbe8, this version), the fit gave am_beta 30.1, 28.1 and 26.3 per V squared, am_gamma 152, 286 and 0 per V to the fourth, and pm_alpha 2.80, 0.33 and 3.53 rad per V squared at tt, slow_cold and fast_hot, with pm_beta at zero. The model's OP1dB was 8.73, 8.07 and 10.10 dBm against the transistors' 8.69, 7.98 and 10.05 dBm on the same transient (compress, with its own dwell history, reads 8.68, 7.97 and 10.04 dBm), and its AM-PM at OP1dB 0.64, 0.08 and 0.94 deg against the transistors' 0.66, 0.03 and 0.95 deg. Across the trim codes the small-signal gain runs from 20.06 dB at code 000 to 21.18 dB at code 111 at tt (model_ss), 0.13 to 0.19 dB a code. The IM3 records in runs/ were made from the first version's CI run, whose folder their headers name, and `make im3` was not rerun on this version.

`make im3` runs two-tone IM3 on the model at each corner with the parameters of that corner's model bench from a whole sign-off run, into runs/im3_model.txt, and two transistor two-tone points at typical, 10 and 3 dB below the input 1 dB point, beside the model's figure at the same drives, into runs/im3_transistor.txt.

## Layout

The drawn core is six leaf cells, each drawn by a short KLayout script that places the kit's PCells and joins them with straight metal (`layout/`, run by `make gds`; the GDS stays in build/gds/). Both stacks come from one column script, `layout/stack_column.py`, with each stack's sizes in its own script. Each position's sixteen instances sit in one row, the three rows one above the other, so each link between positions is a short vertical strap. The stacks are drawn as RF cells. The current buses are sized for the highest average current under drive (34.5 mA, the 3:1 load at fast_hot) with 20 % more, to the kit's DC current density (SG13G2 Process Specification, section 2.15): e1 runs on Metal2 alone in both stacks, c3 on stacked Metal2 and Metal3 in the output stack and on Metal2 alone in the driver, and the c1 and c2 ties on Metal2. Every base bus has a TopMetal1 strap stitched to its Metal1 bus between each pair of abutting instances, the e1 bus is fed near the middle of each half from a Metal5 feeder, and b1 is fed from a Metal4 bar joined to its strap at the third stitch from each end, so that the sixteen instances of a row see nearly the same drive (row bench). Ck2 and Ck3 sit at the middle of their base buses, over the feed resistors in the middle gap, where each bus's TopMetal1 strap runs through the capacitor's top plate; their Metal5 bottom plates form one plane the gap's width that runs down over the first row and the e1 bus to a vss pin beside the e1 port. Each row's instances stand in groups of four with a ptap in the slot between groups (its Metal5 line runs to a rail over the top ptap strip), two ptaps under the Ck plane in the middle gap and one at each end; ptap strips run along the top and bottom of each column. The bias block has its references at the edges that face their stacks, the lv multiplier in a common-centroid row and the pmos mirror interdigitated with its two part units inside the array beside its middle, both with dummies, the chains' ratio resistors side by side at one width with dummies, its capacitors over the device rows, and its rails sharing tracks where their spans do not overlap, with Metal5 trunks among their straps. The input and output matches (layout/match_in.py and layout/match_out.py, from layout/match_block.py) are each the RF MIM block with its own ptap ring, which is the cell's vss, its top plate's TopMetal1 feed and its bottom plate's Metal5 feed run on to pins, and the stabiliser's rppd below the ring, joined to it at one end and carried up to a Metal5 pin at the other, 1,890.9 um2; the intercell match is its MIM with a TopMetal1 and a Metal5 pin and a ptap tie, 159 um2 (signoff run signoff/papstack28_core.toml --only drc,lvs, DRC and LVS clean).

Sizes are the GDS's bounding boxes, the areas LVS's figures, and the instance counts and wiring the extracted netlists, all from the CI run of 2b8fbe8 that the tables above quote.

| Block | Size (um) | Area (um2, lvs) | Instances in Magic's extraction | Extracted wiring |
|---|---|---|---|---|
| stack_output | 157.0 x 60.8 | 9,548 | 52 | 395 fF |
| stack_driver | 126.7 x 41.0 | 5,194 | 52 | 278 fF |
| bias | 239.3 x 206.1 | 49,335 | 461 | 3,543 fF |
| match_in | 43.2 x 43.8 | 1,891 | 2 | 19 fF |
| match_inter | 14.8 x 10.8 | 159 | 1 | 4 fF |
| match_out | 43.2 x 43.8 | 1,891 | 2 | 19 fF |
| papstack28_macro | 828.3 x 595.3 | 493,080 | | |

The bias block is within the plan's 50,000 um2 with its capacitors over its device rows. Most of the macro's area is the eight coils' keep-out sites (the kit's inductor2 footprints at each coil's value).

![stack_output](doc/layout_stack_output.png)
![stack_driver](doc/layout_stack_driver.png)
![bias](doc/layout_bias.png)
![match_in](doc/layout_match_in.png)
![match_inter](doc/layout_match_inter.png)
![match_out](doc/layout_match_out.png)

The macro (layout/macro/macro.py, drawn by `make gds` after the leaf cells) places the six leaf cells by instance, the eight coils' sites as keep-out octagons from the kit's inductor2 PCell at each coil's value with each coil's two terminals as labelled TopMetal2 pins, and joins every net with straight TopMetal2 stubs down or up to TopMetal1 tracks in the two channels beside the RF row, sized to the current density of the SG13G2 Process Specification, section 2.15. rfin is on the left edge beside the input match and rfout on the right edge; the emitter coils sit under their stacks' emitter pads and the chokes over their collector pads; vcc, vss, iref, en and trim2 to trim0 are pins on the bottom edge, and an 8 um TopMetal1 vss rail runs along it. It measures 832.5 x 595.3 um, 495,606 um2 (the GDS's bounding box); the script also writes its LEF abstract to build/lef/. Its own configuration, signoff/papstack28_macro.toml, judges DRC, LVS against spice/papstack28_macro.sp, extraction, the LEF and its DC power with the eight coils as lumped models (`signoff run signoff/papstack28_macro.toml`: SIGNOFF PASS, area 495,606 um2, 4,767 fF of extracted wiring, 102.05 mW at tt). The macro's own wiring is in no RF bench yet: its extraction adds 60.5 fF to the driver's base, 62.7 fF to the output stack's base and 40.9 fF to its collector over the leaf cells' own (design notes).

![papstack28_macro](doc/layout_papstack28_macro.png)

Magic's extraction is capacitance only, so the wires' resistance and inductance come from the GDS: design/wiring.py reads each bus segment's R and partial L (Grover's and Ruehli's formulas), the row bench simulates one position's sixteen instances on them, and `make wiring` (design/wiring_spice.py) reduces each stack's b1, e1 and c3 to one series R and L a port, with their mutual coupling, in the generated spice/wiring.sp, which the top level includes, so every bench sees them; each emitter coil is its design value less its e1 bus (60.39 and 12.21 pH). Against the first part's CI (8e502af, no wiring file, matches as schematic, Ck 78.3 and 22.9 fF), the CI of 2b8fbe8 reads S21 20.76 dB at tt against 23.09 dB, OP1dB 7.97 dBm at slow_cold against 9.32 dBm, vce_vswr_max 1.893 V at sixteen phases against 2.113 V at eight, and pdc 98.1 mW against 102 mW, as the stacks' currents fall by the e1 buses' DC drop, which the bias references do not see (design notes give each step: the Ck choices, the drawn matches, the wiring file and the via arrays that took back 0.7 dB of its loss). Each Ck's feed and plate inductance, from the kit's cap_rfcmim equations, cannot go in series inside the extracted stacks and is recorded in that file. The design notes estimate the heating between neighbouring instances that the kit's model leaves out. For the models configuration the bias block's extraction has its parallel MOS units merged back into m (`extract/merge_parallel.py`), since forty separate PSP instances of one mirror made the compression transient run past signoff's 30 minutes; the wiring capacitance and every npn13G2 stay as extracted.

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| sparam | S-parameters 1 to 100 GHz, 50 ohm ports | s21_db, s21_deg, mu_min, s11_max_db |
| compress | one transient at 28 GHz, 10 steps in dB, gain read cycle by cycle | gain_db, op1db_dbm, psat_dbm, vce_peak_spread_pct, vce_peak_max_v, base shifts, each stack's current at the OP1dB and top steps |
| dcop | 40 ns transient, enabled, no drive, read at the end | vce_error_pct (and per stack), pdc_mw, pbias_mw, iout_pct, bias_vbc_max_v |
| enable | en rising through 1 kohm after the circuit sat disabled, then falling | overshoot_pct, overshoot_drv_pct, disabled power, largest Vce disabled and on each edge |
| loopgain | command bench: each beta-helper loop opened at its follower's base in a copy of the extracted netlist, Tian's two injections, AC | pm_out_deg, pm_drv_deg, unity-gain frequencies |
| thermal | command bench: the common-emitter and reference devices found by their nets, 40 ns transient | thermal-node rise of each, reference density |
| kick | a 1 ns, 50 uA pulse into every common-base base | largest excursion and settling of the bases and the stack currents |
| trim | 300 ns at each trim code, 100 first, then 000 to 111, read at the end of each | the output stack's current at each code against code 100, the smallest and largest step |
| vswr | one transient at 28 GHz a phase: -9.5 dBm, above every corner's input 1 dB point, into a 3:1 load (gamma 0.5) at sixteen phases 22.5 deg apart, 520 cycles, settled by a time-constant fit of its last 250 cycles | the largest peak Vce of every stacked position, vce_vswr_max_v, the load power |
| row | command bench: one position's sixteen output-stack instances with each bus segment's R and partial L read from the GDS, AC at 28 GHz, for the Q1 row and the Q2 row with its Ck | row_drive_spread_db, row_phase_spread_deg |
| model_ss | command bench: one AC point at 28 GHz in each trim code and disabled, the complex-gain fit, the model at small signal | the model's gain_db at code 100 and at each code |
| model | command bench: one stepped-drive transient to one step past the 1 dB point, the AM-AM and AM-PM fit, the model over the same steps | pout_error_db, the model's op1db_dbm and its AM-PM there |
| match | core configuration: each drawn match alone with its lumped coils, AC at 28 GHz, from a source into its design load (the driver's base 37 + j12 ohm, the output base 14.5 - j4.8 ohm, 50 ohm) | match_in_loss_db, match_inter_loss_db, match_out_loss_db: the power entering the match over the power its load takes |
| macro_dcop | macro configuration: the whole driver with the macro's extraction and its coils, 40 ns transient, enabled, no drive | pdc_mw (row macro_pdc) |
| twotone | two tones 280 MHz apart about 28 GHz, at a back-off from the input 1 dB point; run by `make im3`, no row | IM3 of each side, output power a tone, OIP3 |

The measurement code in `measure/` turns the benches' Touchstone and raw files into figures with numpy and scikit-rf. Each cycle is resampled by a cubic spline before its fundamental is read. A compression step counts only when a fit of its tail with a free time constant (half a cycle to three times the fitted tail's span, 16 ns for a 300-cycle step, since a run that short cannot tell a slower tail from a straight drift) leaves under 0.02 dB to go for every time constant that fits about as well as the best, and a figure whose steps are missing or unsettled is not printed, so its row fails. The model bench uses the same test. vswr fits the means of its last 25 ten-cycle windows with time constants up to three times their span (26 ns at 520 cycles), since a run that short cannot tell a slower tail from a straight drift, and prints a figure only when every time constant that fits about as well as the best leaves under 5 mV of peak Vce and 0.02 dB of load power to go.

<!-- cpu: generated by doc/cpu_table.py -->
Seconds of ngspice analysis by bench, from the logs of the run's build folder; machine: the two-core CI of 14724a5 in a fresh clone (taskset -c 0,1, 65.2 minutes, exit 0, nothing else on the machine; the reference run was timed alone three times on the same machine when idle right after it, 85.8, 75.8 and 65.7 s, and the median is taken), whose machine-speed reference run (cpu_reference_s, one frozen vswr transient alone on one CPU) took 75.8 s. ngspice prints no analysis time for AC and operating-point runs (the command benches' loopgain, row, model_ss parts), which take seconds, so they are not in it.

| Configuration | Part | Bench | Runs | Longest run (s) | Sum (s) | Sum in reference runs | Time-out |
|---|---|---|---|---|---|---|---|
| papstack28 | spec | compress | 4 | 476 | 1,658 | 21.9 | 40 min |
| papstack28 | spec | vswr | 16 | 106 | 1,545 | 20.4 | 15 min |
| papstack28 | spec | model | 3 | 384 | 1,057 | 13.9 | 40 min |
| papstack28 | spec | trim | 3 | 89 | 225 | 3.0 | 30 min |
| papstack28 | spec | dcop | 63 | 4 | 140 | 1.8 | 30 min |
| papstack28 | spec | sparam | 63 | 3 | 96 | 1.3 | 30 min |
| papstack28 | spec | enable | 3 | 25 | 55 | 0.7 | 30 min |
| papstack28 | spec | kick | 3 | 14 | 37 | 0.5 | 30 min |
| papstack28 | spec | model_ss | 3 | 2 | 2 | 0.0 | 30 min |
| papstack28 | faults | intercell_cap_small | 3 | 2 | 2 | 0.0 |  |
| papstack28_core | spec | enable | 3 | 250 | 710 | 9.4 | 30 min |
| papstack28_core | spec | dcop | 3 | 35 | 87 | 1.1 | 30 min |
| papstack28_core | faults | bias_shift_cap_grounded | 3 | 260 | 716 | 9.4 |  |
| papstack28_macro | spec | macro_dcop | 1 | 30 | 30 | 0.4 | 30 min |
| all | | | 174 | | 6,360 | 83.9 | |
<!-- end of cpu -->

The whole CI is 6,360 s of analysis, 83.9 times the machine's reference run, within the plan's 160 times; the longest runs are compress (476 s, 6.3 reference runs, against 12) and the model bench (384 s, 5.1, against 8), so both are inside their lines. The two-core run took 65.2 minutes from clone to exit with the verdicts SIGNOFF OPEN papstack28 (op1db_slow_hot and trim_step_min open), SIGNOFF OPEN papstack28_core (match_inter_loss open) and SIGNOFF PASS papstack28_macro. The two-core CI of 78762bb, with the same design files, had taken 6,016 s (87.2 runs of a 69.0 s reference) in 61.7 minutes. The CI of 2b8fbe8, on a machine whose reference run took 46.4 s, had taken 2,391 s (51.5 reference runs) without the fourth compress run. The transient benches use ngspice's default solver since KLU found no operating point of this netlist (design notes). The first part's CI of 8e502af took about 11,000 s of analysis before its faults, on a machine whose reference run was not recorded.

## Open items

signoff/pending is the list of what is open, and CI prints it. In short: OP1dB at slow transistors and 85 C (5.53 and 5.84 dBm against 7 dBm); trim_step_min at fast_hot (3.092 % against 3.094 %, since the wiring file's e1 bus drop degenerates each stack against its reference) and the intercell match's loss (1.96 to 2.56 dB against 1 dB, three attempts recorded), the rows that CI judges open with op1db_slow_hot; OP1dB at slow_cold under the second version's 8.5 dBm aim; the driver's margin to its own compression at fast_hot and its Ck beside its strapped buses; the crossed corners, recorded on an earlier commit with four misses; the Ck's and the intercell capacitor's feed inductance, recorded but not simulated; the macro's own wiring, which no RF bench sees yet; and the parts of the plan not built yet: the low-power mode, switching times, EVM, the power detector and the datasheet's second edition.

## Repository

| Path | Contents |
|---|---|
| spice/ | one block a file: bias, match_in, stack_driver, match_inter, stack_output, match_out, coil, the top level papstack28.sp, the macro's LVS schematic papstack28_macro.sp, and wiring.sp, generated by design/wiring_spice.py (`make wiring`) from the drawn stacks' GDS |
| layout/ | the KLayout scripts of the drawn blocks and their shared helpers; layout/macro/ the macro's, which also writes its LEF abstract |
| extract/ | the merge of the bias block's parallel MOS units |
| benches/ | the decks and the command benches |
| measure/ | measurement code of the benches, the envelope model's fit and runner, and the IM3 records |
| model/ | the SystemVerilog envelope model and its file-driven bench |
| design/ | the stacked-cell fit and plot, the wiring reader and the generator of spice/wiring.sp |
| signoff/ | the locked limits (copies, never edited), the three configurations (the models, the drawn core and the macro) and the pending list |
| crossings/ | the configuration of the crossed corners, which CI does not run |
| doc/ | the datasheet and its generator (doc/datasheet.py) and plots, design notes, the review table, the stacked-cell page and plot, the layout pictures |
| runs/ | recorded runs too long or too wide for CI |
| tests/ | pytest tests, their cases and the planted faults |
