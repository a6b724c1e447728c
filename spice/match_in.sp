* input match
.subckt match_in rfin lser stab vss

* coils
* Lumped models in the top level (spice/papstack28.sp), since the specification keeps coils out of the drawn core.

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
