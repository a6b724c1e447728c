* output match
.subckt match_out in rfout vcc vss

* output collector feed
* 0.57 nH takes up the part of the stack's output capacitance (79 fF of devices and 37 fF of
* extracted wiring on c3, 19.8 mS at 28 GHz) that the series branch leaves.
xchoke vcc in coil l=0.57n

* series branch to 50 ohm
* +j32 ohm in series with the 50 ohm load is 70 ohm in parallel, the output load line (69 ohm with
* the choke's loss, AC at tt). The stack then limits on its 20 mA of current with about 0.47 V of
* swing a device, less than the 100 ohm line's 0.53 V at 16 mA, which keeps the top device under
* 2.0 V into a 3:1 load at fast_hot.
xlseries in mid coil l=0.189n
xcblock mid rfout cap_cmim w=26u l=26u

* low-frequency stabiliser
* Terminates the output below a few GHz, where the block above leaves it open, so mu
* stays above 1.1 at the low end; about 0.15 dB of loss at 28 GHz.
xlstab rfout stab coil l=1.5n
xrstab stab vss vss rppd w=4u l=1.2u
.ends match_out
