* input match
.subckt match_in rfin base vss

* low-frequency stabiliser
* About 78 ohm behind 1 nH: loads the source below about 5 GHz, where the stacks still have
* gain, and is a 5 mS shunt at 28 GHz.
xlstab rfin stab coil l=1n
xrstab stab vss vss rppd w=4u l=1.2u

* dc block and series match
* The driver base with 70 pH of emitter coil is about 37 + j12 ohm at 28 GHz, close enough
* to 50 ohm behind a 1 pF block (-j5.7 ohm). The short series coil adds +j8.8 ohm, which does
* not cancel that reactance; it turns the reflection so that the worst S11 over 27 to 29 GHz is
* -15.0 dB instead of -14.4 dB without it (sparam at tt, stacks extracted).
xcblock rfin mid cap_cmim w=26u l=26u
xlseries mid base coil l=0.05n
.ends match_in
