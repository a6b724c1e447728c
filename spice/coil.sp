* coil
* Lumped spiral model. The series resistor holds only the top metal's DC loss, so a choke
* drops little of the rail; the parallel resistor brings the quality factor down to q at f0.
.subckt coil a b l=1n q=15 f0=28e9 ohm_per_nh=0.8
.param rdc = {ohm_per_nh*l*1e9}
.param xl = {2*3.14159265*f0*l}
.param rpar = {xl/(1/q - rdc/xl)}
lcoil a mid {l}
rseries mid b {rdc}
rshunt a b {rpar}
.ends coil
