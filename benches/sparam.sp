* papstack28 sparam: S-parameters from 1 to 100 GHz between 50 ohm ports
.include ../spice/papstack28.sp
.include ../spice/match_in.sp
.include ../spice/match_inter.sp
.include ../spice/match_out.sp
.include ../spice/coil.sp

* the whole driver: enabled, trim 100 (trim2 high)
xpa p1 p2 vcc 0 iref en trim2 trim1 trim0 papstack28

* supply and reference: 100 uA into iref, with a high shunt resistance
vvcc vcc 0 dc {vdd}
iiref 0 iref dc 100u
riref iref 0 100meg

* logic pins through 1 kohm; the levels stand from before t=0 (no analysis here has time)
ven en_s 0 dc {vlogic}
vtrim2 trim2_s 0 dc {vlogic}
vtrim1 trim1_s 0 dc 0
vtrim0 trim0_s 0 dc 0
ren en_s en 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

* 50 ohm ports (the IP's rfin and rfout are DC-blocked inside)
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50

.control
sp dec 200 1g 100g
let Rbase = 50
wrs2p sparam_wide.s2p
sp lin 201 27g 29g
let Rbase = 50
wrs2p sparam_band.s2p
rusage time
.endc
.end
