* input match: its capacitor and resistor, as drawn (layout/match_in.py)
* The two coils are lumped models in the top level (spice/papstack28.sp): the stabiliser coil from rfin to
* stab (1 nH) and the series coil from lser to the driver's base (0.05 nH). rfin, lser and stab are their
* terminals.
.subckt match_in rfin lser stab vss

* low-frequency stabiliser resistor
* About 78 ohm behind the 1 nH coil: loads the source below about 5 GHz, where the stacks still have
* gain, and is a 5 mS shunt at 28 GHz.
xrstab stab vss vss rppd w=4u l=1.2u

* dc block
* 1 pF (26 um a side, inside the RF MIM's 7 to 75 um) as the kit's RF MIM, which carries its plate's and
* feed's inductance and loss. The bottom plate (MINUS, with the model's substrate network to bn) faces the
* 50 ohm port. wfeed is the model's default 2 um, which is what Magic's extraction (w and l only) simulates,
* and what is drawn.
xcblock lser rfin vss cap_rfcmim w=26u l=26u wfeed=2u
.ends match_in
