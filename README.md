# papstack28

papstack28 is the power-amplifier driver of one channel of a 28 GHz phased-array transmitter on IHP SG13G2. Two class-A stages of series-stacked npn13G2 share one 3.3 V rail: a driver stack at 6 mA and an output stack at 16 mA, each three devices high so that no device holds more than about 1.1 V of DC collector-emitter bias. Lumped matches with Q-15 coils take a 50 ohm drive in and deliver into a 50 ohm load. A beta-helper bias block multiplies the 100 uA reference current, mirrors it into both stacks at equal density, and has a 3-bit trim and an enable.

```
                 vcc ─────────┬──────────────────────┬───────────────┐
                              │ 0.256 nH             │ 1.15 nH       │
 rfin ─ match_in ─► stack_driver ─► match_inter ─► stack_output ─► match_out ─ rfout
         1 pF, 0.05 nH  Q1 CE, 70 pH Le  86 fF series   Q1 CE, 20 pH Le  0.4 nH, 1 pF
         LF stabiliser  Q2, Q3 CB + Ck                  Q2, Q3 CB + Ck   LF stabiliser
                        ▲ ▲ ▲                           ▲ ▲ ▲
 iref, en, trim[2:0] ─► bias: x70 multiplier, reference loops, trim legs, divider chains
```

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It judges every row of the specification at the typical, slow_cold and fast_hot corners, with 30 fixed mismatch seeds where matching matters. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of open items, which CI prints.

## Results

Every figure below comes from `signoff run signoff/papstack28.toml`, run by `.ci/run` in a fresh clone of the design as committed here, on the schematic (kit models, estimated wire loads, no layout yet). The run ended SIGNOFF OPEN, with only model_agreement open. Mismatch rows are over 30 fixed seeds at slow_cold and fast_hot; the other rows are the nominal run at each corner.

| Row | Limit | tt | slow_cold | fast_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| s21 (dB) | at least 10 | 24.15 | 23.07 | 25.30 | met, every corner | schematic |
| op1db (dBm) | at least 7 | 10.61 | 10.01 | 11.74 | met, every corner | schematic |
| vce_peak_spread (%) | at most 20 | 2.88 | 3.89 | 2.19 | met, every corner | schematic |
| mu | above 1 | 1.153 | 1.152 | 1.156 | met, every corner | schematic |
| vce_dc_mismatch (%), worst of 30 | at most 8 | | 2.59 | 3.04 | met | schematic |
| gain_sigma (dB), 30 samples | at most 0.3 | | 0.180 | 0.150 | met | schematic |
| phase_sigma (deg), 30 samples | at most 3 | | 1.13 | 1.74 | met | schematic |
| pdc (mW) | at most 115 | 99.3 | | | met | schematic |
| gain_tt (dB) | at least 10 | 24.09 | | | met | schematic |
| gain (dB) | at least 10 | 24.09 | 23.00 | 25.26 | met, every corner | schematic |
| bias_overshoot (%) | at most 10 | 0.002 | 0.006 | 0.0003 | met, every corner | schematic |
| model_agreement (dB) | at most 0.5 | | | | pending: no model yet | |
| psat (dBm), stretch | at least 12 | 13.44 | | | met | schematic |
| s11 (dB), stretch | at most -10 | -14.77 | | | met | schematic |

The specification asks for s21, op1db, vce_peak_spread and mu on extracted transistors. The core is not drawn yet, so these are schematic figures, and the layout, the extraction and the model stand in signoff/pending.

The 30-seed S-parameter run at typical is kept in runs/sparam_tt_30.log (`make mismatch-tt`): gain sigma 0.167 dB and phase sigma 1.43 deg, S21 from 23.91 to 24.64 dB.

## Getting started

On a fresh machine of the project's kind (ngspice, signoff and the IHP SG13G2 kit under $PDK_ROOT installed), these two commands install the Python packages themselves and run the work:

```
make typical    # the whole driver at typical: the compression transient, about 14 minutes
make check      # the tests, then signoff run on every configuration in signoff/, then signoff/pending
```

`make check` is the test command that CI runs (`.ci/run`). SIGNOFF OPEN passes and SIGNOFF FAIL fails it. `make sparam`, `make dcop` and `make enable` run one bench at typical, and `make stacked-cell` redraws the stacked-cell plot.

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

The base capacitors come from the stacked-cell method of the stacked-PA paper (section IV-A, equations (5) to (12), base read for gate). `design/stacked_cell.py` fits the equivalent circuit of one npn13G2 instance (Cbe, Rbe, Cbc, Rbc, Cce, Rce, Lce, gm0 and tau) to ngspice Y-parameters around 28 GHz, scales it to a position, and evaluates each cell's added power and optimum base termination against input power, with Zk as the feed resistor in parallel with Ck. Ck2 and Ck3 of each stack are read off doc/stacked_cell.png at the power each cell sees at the output stack's 1 dB point, and each netlist comment names its plot point. The method gives Ck of 74 and 35 fF for the output stack and 38 and 17.5 fF for the driver (`make stacked-cell`, typical models). They divide the swing evenly: at OP1dB the peak Vce of the three output devices lie within 4% of their mean at every corner.

![Added power and optimum Ck against drive](doc/stacked_cell.png)

The matches are lumped. The input match is a 1 pF DC block and a 0.05 nH series coil into the driver base, which the emitter coil already brings near 40 ohm (a scratch S-parameter run of the schematic). The intercell match feeds the driver collector through a 0.256 nH choke and reaches the output base through an 86 fF series capacitor, which presents about 250 ohm to the driver. The output match feeds the output collector through 1.15 nH and reaches 50 ohm through 0.4 nH and a 1 pF block, a load line of about 135 ohm. Each port has a low-frequency stabiliser, a coil in series with about 75 ohm to ground, which keeps mu above 1.15 from 1 to 100 GHz.

Coils are `spice/coil.sp`, a lumped model that is not a kit device and stays outside the drawn core. It keeps only the top metal's DC resistance in series (0.8 ohm/nH) and sets Q to 15 at 28 GHz with a parallel resistor, so that a choke drops a few mV of the rail.

The bias block multiplies iref by 4 in lv nmos under an hv cascode (28 fixed units and 4, 2 and 1 switched units for the trim), then by 10 and 7.5 in an hv pmos mirror. That feeds one reference loop per stack: eight Nx=1 npn13G2 at the stack's common-emitter density (4 mA and 3 mA), held at the stack's Q1 Vce by a cascode from the stack's own t2 tap, so that density, Vce and self-heating track. An hv nmos source follower is the beta helper, and it drives the reference base and the common-emitter base through rppd feeds whose Ib*R drops are equal. Each stack has a divider chain with three Vbe multipliers, so the taps follow Vbe as the stack's bases do, and each helper's current, which is the base current of its loop, is mirrored into the chain's t2 tap so that beta's spread over process does not move the taps. en low stops the multiplier and leaves a trickle into each reference, so every npn13G2 keeps a few uA and the chains stay powered.

## Benches

| Bench | Analysis | Figures | CPU at tt |
|---|---|---|---|
| sparam | S-parameters 1 to 100 GHz, 50 ohm ports | s21_db, s21_deg, mu_min, s11_max_db | 2.2 s |
| compress | one transient at 28 GHz, 18 steps in dB, gain read cycle by cycle | gain_db, op1db_dbm, psat_dbm, vce_peak_spread_pct | 787 s, 280,727 time points |
| dcop | 40 ns transient, enabled, no drive, read at the end | vce_error_pct, pdc_mw | 2.8 s |
| enable | en rising through 1 kohm after the circuit sat disabled | overshoot_pct | 7.9 s |

The measurement code in `measure/` turns the benches' Touchstone and raw files into figures with numpy and scikit-rf. A compression step counts only when its last two 10-cycle windows agree within 0.02 dB, and a figure whose steps are missing or unsettled is not printed, so its row fails. CPU times are ngspice's analysis times at tt in that CI run, where up to eight runs shared the 8 cores, and the spec check of the whole `signoff run` took 800 s. The compression transient took 784 to 799 s at the three corners.

## Open items

signoff/pending lists everything that is not built yet: the drawn core and its extraction, the envelope model with its bench and IM3 records, the datasheet, the planted faults and the crossing runs. The compression transient takes about 13 CPU minutes a corner, inside the plan's 15 minutes (design notes).

## Repository

| Path | Contents |
|---|---|
| spice/ | one block a file: bias, match_in, stack_driver, match_inter, stack_output, match_out, coil, and the top level papstack28.sp |
| benches/ | sparam, compress, dcop and enable decks |
| measure/ | measurement code of the sparam and compress benches |
| design/ | the stacked-cell fit and plot |
| signoff/ | the locked limits (a copy, never edited), the configuration and the pending list |
| doc/ | design notes, the review table, the stacked-cell plot |
| runs/ | recorded runs too long or too wide for CI |
| tests/ | pytest tests and their cases |
