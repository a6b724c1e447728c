* enable: papstack28 sits disabled, then en rises through 1 kohm with a 100 ps edge; bias loop turn-on
.include ../spice/papstack28.sp

xpa rfin rfout vcc 0 iref en trim2 trim1 trim0 papstack28

* rail, and the RF ports with no drive
vvcc vcc 0 {vdd}
vrf rfsrc 0 0
rrfin rfsrc rfin 50
rrfout rfout 0 50

* reference current: 100 uA into the pin from a high-impedance source
iiref 0 iref 100u
rirefsh iref 0 100meg

* en low for 15 ns, then a 100 ps rise to vlogic; trim code 100 throughout; all through 1 kohm
ven ensrc 0 pwl(0 0 15n 0 15.1n {vlogic})
ren ensrc en 1k
vtrim2 t2src 0 {vlogic}
rtrim2 t2src trim2 1k
vtrim1 t1src 0 0
rtrim1 t1src trim1 1k
vtrim0 t0src 0 0
rtrim0 t0src trim0 1k

.control
save v(vcc) i(vvcc) v(iref)
save v(xpa.drv_e1) v(xpa.xdrv.c1) v(xpa.xdrv.c2) v(xpa.drv_c3)
save v(xpa.out_e1) v(xpa.xout.c1) v(xpa.xout.c2) v(xpa.out_c3)
save v(xpa.xbias.eo) v(xpa.xbias.co) v(xpa.xbias.ed) v(xpa.xbias.cd)
save l.xpa.xle_out.lcoil#branch l.xpa.xle_drv.lcoil#branch
tran 50p 130n
rusage time
let n = length(time) - 1
if time[n] < 129.9e-9
  echo "enable: the transient stopped early, so no figure is printed"
else
* disabled window: 5 to 15 ns (the run starts from the disabled operating point; en rises at 15 ns)
  let dis = (time ge 5e-9) * (time le 15e-9)
  let pwr = -i(vvcc) * v(vcc) + v(iref) * 100e-6
  let pdis_mw = 1e3 * mean(pwr * dis) / mean(dis)
* every stacked position and both references' two devices, largest Vce while disabled
  let vces = vector(10)
  let vces[0] = vecmax((v(xpa.xdrv.c1) - v(xpa.drv_e1)) * dis)
  let vces[1] = vecmax((v(xpa.xdrv.c2) - v(xpa.xdrv.c1)) * dis)
  let vces[2] = vecmax((v(xpa.drv_c3) - v(xpa.xdrv.c2)) * dis)
  let vces[3] = vecmax((v(xpa.xout.c1) - v(xpa.out_e1)) * dis)
  let vces[4] = vecmax((v(xpa.xout.c2) - v(xpa.xout.c1)) * dis)
  let vces[5] = vecmax((v(xpa.out_c3) - v(xpa.xout.c2)) * dis)
  let vces[6] = vecmax(v(xpa.xbias.eo) * dis)
  let vces[7] = vecmax((v(xpa.xbias.co) - v(xpa.xbias.eo)) * dis)
  let vces[8] = vecmax(v(xpa.xbias.ed) * dis)
  let vces[9] = vecmax((v(xpa.xbias.cd) - v(xpa.xbias.ed)) * dis)
  let vce_disabled_max = vecmax(vces)
  let iout_dis_ua = 1e6 * mean(l.xpa.xle_out.lcoil#branch * dis) / mean(dis)
  let idrv_dis_ua = 1e6 * mean(l.xpa.xle_drv.lcoil#branch * dis) / mean(dis)
* output stack current after en rises: its peak against its final value (mean of the last 10 ns)
  let on = time ge 15e-9
  let last = time ge 120e-9
  let iout = l.xpa.xle_out.lcoil#branch
  let iout_final_ma = 1e3 * mean(iout * last) / mean(last)
  let overshoot_pct = 100 * (1e3 * vecmax(iout * on) - iout_final_ma) / iout_final_ma
* settling: the last time the current is more than 2 % from its final value, counted from the en edge
  let off2 = abs(1e3 * iout - iout_final_ma) gt (0.02 * iout_final_ma)
  let settle_ns = 1e9 * vecmax(time * off2 * on) - 15
  print pdis_mw vce_disabled_max iout_dis_ua idrv_dis_ua
* the driver stack's current likewise (its loop has its own helper)
  let idrv = l.xpa.xle_drv.lcoil#branch
  let idrv_final_ma = 1e3 * mean(idrv * last) / mean(last)
  let overshoot_drv_pct = 100 * (1e3 * vecmax(idrv * on) - idrv_final_ma) / idrv_final_ma
  print overshoot_pct iout_final_ma settle_ns overshoot_drv_pct idrv_final_ma
end
.endc
