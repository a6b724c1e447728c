* intercell match
.subckt match_inter in out vcc vss

* driver collector feed
* 0.2 nH resonates the driver's 50 fF output and 19 fF of extracted wiring on its c3 together with
* the capacitive susceptance of the series branch, leaving about 250 ohm of load line.
xchoke vcc in coil l=0.2n

* series capacitor, also the dc block
* 86 fF takes the output stack's base (about 14.5 - j4.8 ohm at 20 mA, AC at tt) to within 4 % of the 250 ohm line.
xcseries in out cap_cmim w=7.55u l=7.55u
.ends match_inter
