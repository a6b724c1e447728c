* kick: a 1 ns current pulse into every common-base base of both stacks, enabled, no drive
.include ../spice/papstack28.sp
.include ../spice/match_in.sp
.include ../spice/match_inter.sp
.include ../spice/match_out.sp
.include ../spice/coil.sp

xpa rfin rfout vcc 0 iref en trim2 trim1 trim0 papstack28

* rail, and the RF ports with no drive
vvcc vcc 0 {vdd}
vrf rfsrc 0 0
rrfin rfsrc rfin 50
rrfout rfout 0 50

* reference current: 100 uA into the pin from a high-impedance source
iiref 0 iref 100u
rirefsh iref 0 100meg

* logic pins through 1 kohm: enabled, trim code 100
ven ensrc 0 {vlogic}
ren ensrc en 1k
vtrim2 t2src 0 {vlogic}
rtrim2 t2src trim2 1k
vtrim1 t1src 0 0
rtrim1 t1src trim1 1k
vtrim0 t0src 0 0
rtrim0 t0src trim0 1k

* the kick: 50 uA for 1 ns at 20 ns into each base, about one and a half times the output stack's base current
* (top-level nodes named as the flattened inner nets reach the bases)
ikd2 0 xpa.xdrv.b2 pulse(0 50u 20n 50p 50p 1n 1)
ikd3 0 xpa.xdrv.b3 pulse(0 50u 20n 50p 50p 1n 1)
iko2 0 xpa.xout.b2 pulse(0 50u 20n 50p 50p 1n 1)
iko3 0 xpa.xout.b3 pulse(0 50u 20n 50p 50p 1n 1)

.control
save v(xpa.xdrv.b2) v(xpa.xdrv.b3) v(xpa.xout.b2) v(xpa.xout.b3)
save l.xpa.xle_out.lcoil#branch l.xpa.xle_drv.lcoil#branch
tran 20p 80n
rusage time
let n = length(time) - 1
if time[n] < 79.9e-9
  echo "kick: the transient stopped early, so no figure is printed"
else
  let before = (time ge 15e-9) * (time le 20e-9)
  let after = time ge 20e-9
  let late = time ge 70e-9
* each base's largest excursion after the kick, and where it sits 50 ns later
  let base_peak_mv = 0
  let base_rest_mv = 0
  foreach b xdrv.b2 xdrv.b3 xout.b2 xout.b3
    let v0 = mean(v(xpa.{$b}) * before) / mean(before)
    let peak = 1e3 * vecmax(abs(v(xpa.{$b}) - v0) * after)
    let rest = 1e3 * vecmax(abs(v(xpa.{$b}) - v0) * late)
    let base_peak_mv = base_peak_mv + (peak - base_peak_mv) * (peak gt base_peak_mv)
    let base_rest_mv = base_rest_mv + (rest - base_rest_mv) * (rest gt base_rest_mv)
  end
* each stack's current: largest excursion, and the last time it is more than 1 % off, from the kick
  foreach s out drv
    let i = l.xpa.xle_{$s}.lcoil#branch
    let i0 = mean(i * before) / mean(before)
    let kick_{$s}_peak_pct = 100 * vecmax(abs(i - i0) * after) / i0
    let off = abs(i - i0) gt (0.01 * i0)
    let kick_{$s}_settle_ns = 1e9 * vecmax(time * off * after) - 20
  end
  print base_peak_mv base_rest_mv kick_out_peak_pct kick_out_settle_ns kick_drv_peak_pct kick_drv_settle_ns
end
.endc
.end
