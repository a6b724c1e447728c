* output match
.subckt match_out lser rfout stab vss

* coils
* Lumped models in the top level (spice/papstack28.sp), since the specification keeps coils out of the drawn core.

* dc block
* 1 pF (26 um a side) as the kit's RF MIM, with its plate's and feed's inductance and loss. The bottom
* plate (MINUS, with the model's substrate network to bn) faces the 50 ohm port. wfeed is the model's
* default 2 um, which is what Magic's extraction (w and l only) simulates, and what is drawn.
xcblock lser rfout vss cap_rfcmim w=26u l=26u wfeed=2u

* low-frequency stabiliser resistor
* Behind the 1.5 nH coil, terminates the output below a few GHz, where the block above leaves it open,
* so mu stays above 1.1 at the low end; about 0.15 dB of loss at 28 GHz.
xrstab stab vss vss rppd w=4u l=1.2u
.ends match_out
