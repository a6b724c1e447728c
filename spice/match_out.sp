* output match
.subckt match_out in rfout vcc vss

* output collector feed
* 1.15 nH takes up the part of the stack's 83 fF output that the series branch leaves.
xchoke vcc in coil l=1.15n

* series branch to 50 ohm
* +j65 ohm in series with the 50 ohm load is 135 ohm in parallel, the output load line.
xlseries in mid coil l=0.4n
xcblock mid rfout cap_cmim w=26u l=26u

* low-frequency stabiliser
* Terminates the output below a few GHz, where the block above leaves it open, so mu
* stays above 1.1 at the low end; about 0.15 dB of loss at 28 GHz.
xlstab rfout stab coil l=1.5n
xrstab stab vss vss rppd w=4u l=1.2u
.ends match_out
