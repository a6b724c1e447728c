* output match
.subckt match_out in rfout vcc vss

* output collector feed
* 0.6 nH takes up the part of the stack's output capacitance (83 fF of devices and 34 fF of
* extracted wiring on c3) that the series branch leaves; S21 is flat within 0.3 dB from 0.5 to 0.9 nH.
xchoke vcc in coil l=0.6n

* series branch to 50 ohm
* +j50 ohm in series with the 50 ohm load is 100 ohm in parallel, the output load line. The stack
* then limits on its 16 mA of current with about 0.5 V of swing a device, so peak Vce stays near
* 1.74 V at fast_hot (compress, extracted core) instead of the 1.92 V of the 135 ohm line.
xlseries in mid coil l=0.317n
xcblock mid rfout cap_cmim w=26u l=26u

* low-frequency stabiliser
* Terminates the output below a few GHz, where the block above leaves it open, so mu
* stays above 1.1 at the low end; about 0.15 dB of loss at 28 GHz.
xlstab rfout stab coil l=1.5n
xrstab stab vss vss rppd w=4u l=1.2u
.ends match_out
