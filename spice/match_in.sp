* input match
.subckt match_in rfin base vss

* low-frequency stabiliser
* Loads the source below about 5 GHz, where the stacks still have gain, and is a
* 5 mS shunt at 28 GHz that the series coil absorbs.
xlstab rfin stab coil l=1n
xrstab stab vss vss rppd w=4u l=1.2u

* dc block and series match
* The driver base with 70 pH of emitter coil is about 37 + j12 ohm at 28 GHz, so a
* 1 pF block (-j5.7 ohm) and a short series coil are all the match needs.
xcblock rfin mid cap_cmim w=26u l=26u
xlseries mid base coil l=0.05n
.ends match_in
