* output match
.subckt match_out in rfout vcc vss

* output collector feed
* 0.465 nH takes up the part of the stack's output capacitance (79 fF of devices and 46 fF of
* extracted wiring on c3, 22 mS at 28 GHz) that the series branch leaves.
xchoke vcc in coil l=0.465n

* series branch to 50 ohm
* 0.17 nH and the 1 pF block in series with the 50 ohm load give, with the choke's loss, 64 ohm
* in parallel at c3 (AC at tt), the output load line. The stack then limits on its 20 mA with
* about 0.43 V of swing a device, against the 100 ohm line's 0.53 V at 16 mA. A 70 ohm line put
* the middle device at 2.02 V into a 3:1 load at 45 deg at fast_hot (vswr, schematic).
xlseries in mid coil l=0.17n
xcblock mid rfout cap_cmim w=26u l=26u

* low-frequency stabiliser
* Terminates the output below a few GHz, where the block above leaves it open, so mu
* stays above 1.1 at the low end; about 0.15 dB of loss at 28 GHz.
xlstab rfout stab coil l=1.5n
xrstab stab vss vss rppd w=4u l=1.2u
.ends match_out
