* papstack28 vswr: a fixed drive into a 3:1 load at one phase, held until the thermal node settles
.include ../spice/papstack28.sp
.include ../spice/match_in.sp
.include ../spice/match_inter.sp
.include ../spice/match_out.sp
.include ../spice/coil.sp

* the whole driver: enabled, trim 100 (trim2 high)
xpa rfin rfout vcc 0 iref en trim2 trim1 trim0 papstack28

* supply and reference: 100 uA into iref, with a high shunt resistance
vvcc vcc 0 dc {vdd}
iiref 0 iref dc 100u
riref iref 0 100meg

* logic pins through 1 kohm; the levels stand from before t=0
ven en_s 0 dc {vlogic}
vtrim2 trim2_s 0 dc {vlogic}
vtrim1 trim1_s 0 dc 0
vtrim0 trim0_s 0 dc 0
ren en_s en 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

* drive
* -9.5 dBm available, above the 50 ohm input 1 dB point of every corner on the extracted core with the wiring file
* and the drawn matches (compress: -10.3 dBm at fast_hot, the highest), so that the output stack is driven at or
* past its compression point whatever the load.
.param vs_pin = -9.5
.param vs_f0 = 28e9
.param vs_tc = {1/vs_f0}
.param vs_rs = 50
.param vs_ramp = 20
* 520 cycles: with the bias loops' tail cut, the free time-constant test passes from about 480
* cycles at 0 and 45 deg (fast_hot, extracted core), where the first version's loops needed 800.
.param vs_cycles = 520

* load: 3:1 (gamma 0.5) at vswr_phase degrees against 50 ohm, as R in series with a reactance
* that gives gamma at 28 GHz: an inductor for positive X, a capacitor for negative X (the other
* element is a short there, 1 fH or 1 mohm of reactance). The harmonics see R + j n X on the
* inductive side and R + j X / n on the capacitive side, so the 2nd and 3rd sit further out
* on the Smith chart than the fundamental, towards an open or a short.
.param vs_gmag = 0.5
.param vs_phase = {vswr_phase}
.param vs_gre = {vs_gmag*cos(vs_phase*3.141592653589793/180)}
.param vs_gim = {vs_gmag*sin(vs_phase*3.141592653589793/180)}
.param vs_den = {(1-vs_gre)*(1-vs_gre)+vs_gim*vs_gim}
.param vs_r = {50*(1-vs_gre*vs_gre-vs_gim*vs_gim)/vs_den}
.param vs_x = {50*2*vs_gim/vs_den}
.param vs_w = {2*3.141592653589793*vs_f0}
rload rfout la {vs_r}
lload la lb {max(vs_x, 0)/vs_w + 1f}
cload lb lc {1/(vs_w*max(-vs_x, 1m))}
vload lc 0 dc 0

.csparam vs_f0 = {vs_f0}
.csparam vs_rs = {vs_rs}
.csparam vs_pin = {vs_pin}
.csparam vs_cycles = {vs_cycles}
.csparam vs_ramp = {vs_ramp}
.csparam vs_phase = {vs_phase}
.csparam vs_gmag = {vs_gmag}
.csparam vs_tstop = {(vs_cycles+1)*vs_tc}
.csparam vs_tmax = {vs_tc/45}

* the source: amplitude ramped over vs_ramp cycles to sqrt(8 Rs Pavs) open circuit, behind Rs
vramp ramp 0 pwl(0 0 {vs_ramp*vs_tc} 1)
bsrc src 0 v = v(ramp)*sqrt(8*{vs_rs}*1e-3*exp(0.2302585092994046*{vs_pin}))*sin(6.283185307179586*{vs_f0}*time)
rsrc src rfin {vs_rs}

* trapezoidal, because gear damps the 28 GHz matches
* reltol 1e-4: with reltol 1e-6 vce_vswr_max read 1.8917 V at fast_hot and 90 deg, against 1.8930 V here
* (extracted core, design notes)
* ngspice's default sparse solver: KLU found no operating point of the extracted core with the wiring file and
* the drawn matches at tt or fast_hot (singular at the output stack's c2), and ran no faster where it did (design notes)
.options method=trap reltol=1e-4

.control
save time v(src) v(rfout) i(vload)
+ v(xpa.xdrv.c1) v(xpa.xdrv.c2) v(xpa.drv_c3_row) v(xpa.drv_e1_row)
+ v(xpa.xout.c1) v(xpa.xout.c2) v(xpa.out_c3_row) v(xpa.out_e1_row)
echo "f0_hz $&vs_f0" > vswr_plan.txt
echo "rsrc_ohm $&vs_rs" >> vswr_plan.txt
echo "pin_dbm $&vs_pin" >> vswr_plan.txt
echo "cycles $&vs_cycles" >> vswr_plan.txt
echo "ramp_cycles $&vs_ramp" >> vswr_plan.txt
echo "phase_deg $&vs_phase" >> vswr_plan.txt
echo "gamma_mag $&vs_gmag" >> vswr_plan.txt
tran $&vs_tmax $&vs_tstop 0 $&vs_tmax
set filetype=binary
write vswr.raw
rusage time tranpoints traniter
.endc
.end
