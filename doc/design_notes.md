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
