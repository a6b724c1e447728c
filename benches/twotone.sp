* papstack28 twotone: two equal tones 280 MHz apart about 28 GHz, IM3 read over the last common period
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

* logic pins through 1 kohm
ven en_s 0 dc {vlogic}
vtrim2 trim2_s 0 dc {vlogic}
vtrim1 trim1_s 0 dc 0
vtrim0 trim0_s 0 dc 0
ren en_s en 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

* drive plan
* The tones are bins 199 and 201 of 140 MHz, so they and their third-order products (bins 197 and
* 203) repeat every 7.142857 ns, 200 cycles of 28 GHz. tt_backoff sets the total available power of
* both tones below tt_ip1, the input 1 dB point at typical. The first 25 ns let the bias, the
* coupling capacitors and the kit's 5 ns thermal node settle, then two common periods are recorded.
.param tt_ip1 = -11.5
.param tt_backoff = 10
.param tt_bin = 140e6
.param tt_k1 = 199
.param tt_k2 = 201
.param tt_start = 25e-9
.param tt_periods = 2
.param tt_rs = 50
.param tt_rl = 50
.param tt_f0 = 28e9
.param tt_tone = {tt_ip1-tt_backoff-3.0102999566398}
.param tt_amp = {sqrt(8*tt_rs*1e-3*exp(0.2302585092994046*tt_tone))}
.param tt_f1 = {tt_k1*tt_bin}
.param tt_f2 = {tt_k2*tt_bin}
.param tt_end = {tt_start+tt_periods/tt_bin}
.csparam tt_f1 = {tt_f1}
.csparam tt_f2 = {tt_f2}
.csparam tt_bin = {tt_bin}
.csparam tt_period = {1/tt_bin}
.csparam tt_start = {tt_start}
.csparam tt_periods = {tt_periods}
.csparam tt_rs = {tt_rs}
.csparam tt_rl = {tt_rl}
.csparam tt_ip1 = {tt_ip1}
.csparam tt_backoff = {tt_backoff}
* one spare cycle past the plan: the stop time passes through text
.csparam tt_tstop = {tt_end+1/tt_f0}
.csparam tt_tmax = {1/(45*tt_f0)}

* the source: each tone's open-circuit amplitude sqrt(8 Rs Pavs), both behind one Rs; the load: 50 ohm
vtone1 src mid dc 0 sin(0 {tt_amp} {tt_f1})
vtone2 mid 0 dc 0 sin(0 {tt_amp} {tt_f2})
rsrc src rfin {tt_rs}
rload rfout 0 {tt_rl}

* trapezoidal, because gear damps the 28 GHz matches
* ngspice's default sparse solver: KLU found no operating point of the extracted core with the wiring file and
* the drawn matches at tt or fast_hot (singular at the output stack's c2), and ran no faster where it did (design notes)
.options method=trap reltol=1e-4

.control
save time v(src) v(rfout)
echo "f1_hz $&tt_f1" > twotone_plan.txt
echo "f2_hz $&tt_f2" >> twotone_plan.txt
echo "bin_hz $&tt_bin" >> twotone_plan.txt
echo "period_s $&tt_period" >> twotone_plan.txt
echo "start_s $&tt_start" >> twotone_plan.txt
echo "periods $&tt_periods" >> twotone_plan.txt
echo "rsrc_ohm $&tt_rs" >> twotone_plan.txt
echo "rload_ohm $&tt_rl" >> twotone_plan.txt
echo "ip1_dbm $&tt_ip1" >> twotone_plan.txt
echo "backoff_db $&tt_backoff" >> twotone_plan.txt
tran $&tt_tmax $&tt_tstop 0 $&tt_tmax
set filetype=binary
write twotone.raw
rusage time tranpoints traniter
.endc
.end
