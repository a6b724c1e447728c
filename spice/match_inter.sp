* intercell match
.subckt match_inter in out vss

* coils
* The feed choke is a lumped model in the top level (spice/papstack28.sp), since the specification keeps coils out of the drawn core.

* series capacitor, also the dc block
* 86 fF takes the output stack's base (about 14.5 - j4.8 ohm at 20 mA, AC at tt) to within 4 % of the 250 ohm line.
* A plain cap_cmim like each Ck: the planted fault's decade-small 8.6 fF could not be drawn as the RF MIM, which
* is valid from 7 um a side (about 75 fF and up).
* vss is the cell's substrate tie.
xcseries in out cap_cmim w=7.55u l=7.55u
.ends match_inter
