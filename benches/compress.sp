* papstack28 compress: one transient at 28 GHz, drive stepped in dB, gain read cycle by cycle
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

* logic pins through 1 kohm; the levels stand from before t=0 (the en edge is the enable bench's)
ven en_s 0 dc {vlogic}
vtrim2 trim2_s 0 dc {vlogic}
vtrim1 trim1_s 0 dc 0
vtrim0 trim0_s 0 dc 0
ren en_s en 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

* drive plan
* Three small-signal steps, then 1 dB steps from cx_ip1-2 to cx_ip1+3 and one step at cx_ip1+6 for
* psat, where cx_ip1 is the input 1 dB point at typical; move it when the gain moves (about -11.5 dBm on the
* extracted core with the wiring file in; -11.8 dBm before it, CI of eea6ac0). Each large step
* dwells about 11 ns (16 ns at the top), and measure.compress judges every step by a free time-constant
* fit of its tail. With the bias loops' tail cut, the fit leaves under 0.01 dB to go on every step.
.param cx_ip1 = -11.5
.param cx_f0 = 28e9
.param cx_tc = {1/cx_f0}
.param cx_rs = 50
.param cx_rl = 50
.param cx_p1 = {cx_ip1-25} cx_n1 = 150
.param cx_p2 = {cx_ip1-20} cx_n2 = 70
.param cx_p3 = {cx_ip1-15} cx_n3 = 70
.param cx_p4 = {cx_ip1-2} cx_n4 = 300
.param cx_p5 = {cx_ip1-1} cx_n5 = 300
.param cx_p6 = {cx_ip1} cx_n6 = 300
.param cx_p7 = {cx_ip1+1} cx_n7 = 300
.param cx_p8 = {cx_ip1+2} cx_n8 = 300
.param cx_p9 = {cx_ip1+3} cx_n9 = 300
.param cx_p10 = {cx_ip1+6} cx_n10 = 450
.param cx_e1 = {cx_n1}
.param cx_e2 = {cx_e1+cx_n2}
.param cx_e3 = {cx_e2+cx_n3}
.param cx_e4 = {cx_e3+cx_n4}
.param cx_e5 = {cx_e4+cx_n5}
.param cx_e6 = {cx_e5+cx_n6}
.param cx_e7 = {cx_e6+cx_n7}
.param cx_e8 = {cx_e7+cx_n8}
.param cx_e9 = {cx_e8+cx_n9}
.param cx_e10 = {cx_e9+cx_n10}
vdbm dbm 0 pwl(
+ 0 {cx_p1}
+ {(cx_e1-0.5)*cx_tc} {cx_p1} {cx_e1*cx_tc} {cx_p2}
+ {(cx_e2-0.5)*cx_tc} {cx_p2} {cx_e2*cx_tc} {cx_p3}
+ {(cx_e3-0.5)*cx_tc} {cx_p3} {cx_e3*cx_tc} {cx_p4}
+ {(cx_e4-0.5)*cx_tc} {cx_p4} {cx_e4*cx_tc} {cx_p5}
+ {(cx_e5-0.5)*cx_tc} {cx_p5} {cx_e5*cx_tc} {cx_p6}
+ {(cx_e6-0.5)*cx_tc} {cx_p6} {cx_e6*cx_tc} {cx_p7}
+ {(cx_e7-0.5)*cx_tc} {cx_p7} {cx_e7*cx_tc} {cx_p8}
+ {(cx_e8-0.5)*cx_tc} {cx_p8} {cx_e8*cx_tc} {cx_p9}
+ {(cx_e9-0.5)*cx_tc} {cx_p9} {cx_e9*cx_tc} {cx_p10}
+ )
.csparam cx_f0 = {cx_f0}
.csparam cx_rs = {cx_rs}
.csparam cx_rl = {cx_rl}
.csparam cx_cycles = {cx_e10}
* one spare cycle past the plan: the stop time passes through text
.csparam cx_tstop = {(cx_e10+1)*cx_tc}
.csparam cx_tmax = {cx_tc/45}

* the source: open-circuit amplitude sqrt(8 Rs Pavs), behind Rs; the load: 50 ohm
bsrc src 0 v = sqrt(8*{cx_rs}*1e-3*exp(0.2302585092994046*v(dbm)))*sin(6.283185307179586*{cx_f0}*time)
rsrc src rfin {cx_rs}
rload rfout 0 {cx_rl}

* trapezoidal at T/45 with reltol 1e-4. At ss, 85 C and 3.135 V (extracted core) OP1dB read 5.528 dBm here, 5.521
* dBm at T/90, and 5.566, 5.565 and 5.560 dBm at T/45, T/90 and T/360 with reltol 1e-6 (the truncation error setting
* 210 points a cycle at the first two); at tt 8.678 against 8.681 dBm. Finer fixed steps at reltol 1e-4 read up to
* 1.4 dB higher: each time point's Newton iteration stops within the looser tolerance, and the errors lift the output
* stack's DC current (design notes)
* ngspice's default sparse solver: KLU found no operating point of the extracted core with the wiring file and
* the drawn matches at tt or fast_hot (singular at the output stack's c2), and ran no faster where it did (design notes)
.options method=trap reltol=1e-4

.control
save time v(dbm) v(src) v(rfout)
+ v(xpa.xdrv.c1) v(xpa.xdrv.c2) v(xpa.drv_c3_row) v(xpa.drv_e1_row) v(xpa.xdrv.b2) v(xpa.xdrv.b3)
+ v(xpa.xout.c1) v(xpa.xout.c2) v(xpa.out_c3_row) v(xpa.out_e1_row) v(xpa.xout.b2) v(xpa.xout.b3)
+ l.xpa.xle_drv.lcoil#branch l.xpa.xle_out.lcoil#branch
echo "f0_hz $&cx_f0" > compress_plan.txt
echo "rsrc_ohm $&cx_rs" >> compress_plan.txt
echo "rload_ohm $&cx_rl" >> compress_plan.txt
echo "cycles $&cx_cycles" >> compress_plan.txt
echo "steps 10" >> compress_plan.txt
echo "small_steps 3" >> compress_plan.txt
tran $&cx_tmax $&cx_tstop 0 $&cx_tmax
set filetype=binary
write compress.raw
rusage time tranpoints traniter
.endc
.end
