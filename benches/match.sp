* papstack28 match: each match alone with its lumped coils, its dissipative loss at 28 GHz into its design load
.include ../spice/match_in.sp
.include ../spice/match_inter.sp
.include ../spice/match_out.sp
.include ../spice/coil.sp

* Each match is driven through a 0 V ammeter at its input and loaded through one at its output, with its coils
* as in the top level (vcc is AC ground here). The loss is the power entering the match over the power its
* design load takes, 10 log(Pin/Pload): it counts every coil's, resistor's and capacitor's loss and no
* mismatch, and does not depend on the source (finding 38's 1.68 dB for the intercell match is this figure).
* Design loads at 28 GHz, from the netlist comments: the driver's base 37 + j12 ohm (spice/papstack28.sp),
* the output stack's base 14.5 - j4.8 ohm (spice/match_inter.sp), and the 50 ohm port.

* input match, from a 50 ohm source into the driver's base
vsi si 0 dc 0 ac 1
rsi si ai 50
vini ai rfin dc 0
xmi rfin lser_i stab_i 0 match_in
xlstab_i rfin stab_i coil l=1n
xlseries_i lser_i bi coil l=0.05n
vouti bi li dc 0
rli li mi 37
lli mi 0 {12/(2*3.14159265*28e9)}

* intercell match, from the driver's collector into the output stack's base
vsn sn 0 dc 0 ac 1
rsn sn an 250
vinn an c3n dc 0
xmn c3n bn 0 match_inter
xchoke_n c3n 0 coil l=0.2n
voutn bn ln dc 0
rln ln mn 14.5
cln mn 0 {1/(2*3.14159265*28e9*4.8)}
rdcn mn 0 1g   ; a DC path for the load's nodes behind the series capacitor, 1e-8 of the load's admittance

* output match, from the output stack's collector into the 50 ohm port
vso so 0 dc 0 ac 1
rso so ao 64
vino ao c3o dc 0
xmo lser_o rfout stab_o 0 match_out
xchoke_o c3o 0 coil l=0.465n
xlseries_o c3o lser_o coil l=0.17n
xlstab_o rfout stab_o coil l=1.5n
vouto rfout lo dc 0
rlo lo 0 50

.control
ac lin 1 28g 28g
let pin_i = real(v(rfin))*real(i(vini)) + imag(v(rfin))*imag(i(vini))
let pl_i = 37 * (real(i(vouti))^2 + imag(i(vouti))^2)
let pin_n = real(v(c3n))*real(i(vinn)) + imag(v(c3n))*imag(i(vinn))
let pl_n = 14.5 * (real(i(voutn))^2 + imag(i(voutn))^2)
let pin_o = real(v(c3o))*real(i(vino)) + imag(v(c3o))*imag(i(vino))
let pl_o = 50 * (real(i(vouto))^2 + imag(i(vouto))^2)
let match_in_loss_db = 10*log10(pin_i/pl_i)
let match_inter_loss_db = 10*log10(pin_n/pl_n)
let match_out_loss_db = 10*log10(pin_o/pl_o)
print match_in_loss_db match_inter_loss_db match_out_loss_db
.endc
.end
