* enable: papstack28 sits disabled, en rises through 1 kohm with a 100 ps edge, then falls again; bias loop turn-on and turn-off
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

* en low for 15 ns, a 100 ps rise to vlogic, a 100 ps fall at 130 ns; trim code 100 throughout; all through 1 kohm
ven ensrc 0 pwl(0 0 15n 0 15.1n {vlogic} 130n {vlogic} 130.1n 0)
ren ensrc en 1k
vtrim2 t2src 0 {vlogic}
rtrim2 t2src trim2 1k
vtrim1 t1src 0 0
rtrim1 t1src trim1 1k
vtrim0 t0src 0 0
rtrim0 t0src trim0 1k

.control
save v(vcc) i(vvcc) v(iref)
save v(xpa.drv_e1_row) v(xpa.xdrv.c1) v(xpa.xdrv.c2) v(xpa.drv_c3_row)
save v(xpa.out_e1_row) v(xpa.xout.c1) v(xpa.xout.c2) v(xpa.out_c3_row)
save v(xpa.xbias.eo) v(xpa.xbias.co) v(xpa.xbias.ed) v(xpa.xbias.cd)
save l.xpa.xle_out.lcoil#branch l.xpa.xle_drv.lcoil#branch
tran 50p 230n
rusage time
let n = length(time) - 1
if time[n] < 229.9e-9
  echo "enable: the transient stopped early, so no figure is printed"
else
* disabled window: 5 to 15 ns (the run starts from the disabled operating point; en rises at 15 ns)
  let dis = (time ge 5e-9) * (time le 15e-9)
  let pwr = -i(vvcc) * v(vcc) + v(iref) * 100e-6
  let pdis_mw = 1e3 * mean(pwr * dis) / mean(dis)
* Vce of every stacked position and of both references' two devices
  let vce_drv1 = v(xpa.xdrv.c1) - v(xpa.drv_e1_row)
  let vce_drv2 = v(xpa.xdrv.c2) - v(xpa.xdrv.c1)
  let vce_drv3 = v(xpa.drv_c3_row) - v(xpa.xdrv.c2)
  let vce_out1 = v(xpa.xout.c1) - v(xpa.out_e1_row)
  let vce_out2 = v(xpa.xout.c2) - v(xpa.xout.c1)
  let vce_out3 = v(xpa.out_c3_row) - v(xpa.xout.c2)
  let vce_refo = v(xpa.xbias.eo)
  let vce_caso = v(xpa.xbias.co) - v(xpa.xbias.eo)
  let vce_refd = v(xpa.xbias.ed)
  let vce_casd = v(xpa.xbias.cd) - v(xpa.xbias.ed)
* largest of them while disabled, over the rising edge and over the falling edge
  let rise = (time ge 15e-9) * (time le 130e-9)
  let fall = time ge 130e-9
  let vce_disabled_max = 0
  let vce_rise_max_v = 0
  let vce_fall_max_v = 0
  foreach d drv1 drv2 drv3 out1 out2 out3 refo caso refd casd
    let peak = vecmax(vce_{$d} * dis)
    let vce_disabled_max = vce_disabled_max + (peak - vce_disabled_max) * (peak gt vce_disabled_max)
    let peak = vecmax(vce_{$d} * rise)
    let vce_rise_max_v = vce_rise_max_v + (peak - vce_rise_max_v) * (peak gt vce_rise_max_v)
    let peak = vecmax(vce_{$d} * fall)
    let vce_fall_max_v = vce_fall_max_v + (peak - vce_fall_max_v) * (peak gt vce_fall_max_v)
  end
  let iout_dis_ua = 1e6 * mean(l.xpa.xle_out.lcoil#branch * dis) / mean(dis)
  let idrv_dis_ua = 1e6 * mean(l.xpa.xle_drv.lcoil#branch * dis) / mean(dis)
* output stack current after en rises: its peak against its final value (mean of the 10 ns before en falls)
  let on = (time ge 15e-9) * (time le 130e-9)
  let last = (time ge 120e-9) * (time le 130e-9)
  let iout = l.xpa.xle_out.lcoil#branch
  let iout_final_ma = 1e3 * mean(iout * last) / mean(last)
  let ovs_out = 100 * (1e3 * vecmax(iout * on) - iout_final_ma) / iout_final_ma
* settling: the last time the current is more than 1 % from its final value, counted from the en edge
  let off1 = abs(1e3 * iout - iout_final_ma) gt (0.01 * iout_final_ma)
  let settle_ns = 1e9 * vecmax(time * off1 * on) - 15
  print pdis_mw vce_disabled_max iout_dis_ua idrv_dis_ua
* the driver stack's current likewise (its loop has its own helper)
  let idrv = l.xpa.xle_drv.lcoil#branch
  let idrv_final_ma = 1e3 * mean(idrv * last) / mean(last)
  let ovs_drv = 100 * (1e3 * vecmax(idrv * on) - idrv_final_ma) / idrv_final_ma
* an overshoot counts only when the loop reached its design current (20 mA and 6 mA) within 20 %,
* so that a dead loop cannot pass with none
  if abs(iout_final_ma - 20) lt 4
    let overshoot_pct = ovs_out
    print overshoot_pct
  else
    echo "enable: the output stack settled at $&iout_final_ma mA, not within 20 % of 20 mA, so overshoot_pct is not printed"
  end
  if abs(idrv_final_ma - 6) lt 1.2
    let overshoot_drv_pct = ovs_drv
    print overshoot_drv_pct
  else
    echo "enable: the driver stack settled at $&idrv_final_ma mA, not within 20 % of 6 mA, so overshoot_drv_pct is not printed"
  end
  print iout_final_ma idrv_final_ma
* a current still off by 1 % in the last 20 ns before en falls has not settled: no settle_ns then
  if settle_ns lt 95
    print settle_ns
  else
    echo "enable: the output stack current is still more than 1 % from its final value 95 ns after en rises, so settle_ns is not printed"
  end
* after en falls: the stacks' and the whole block's currents over the last 10 ns
  let off = time ge 220e-9
  let iout_off_ua = 1e6 * mean(iout * off) / mean(off)
  let idrv_off_ua = 1e6 * mean(idrv * off) / mean(off)
  let idis_ma = 1e3 * mean(-i(vvcc) * off) / mean(off)
  let pdis_fall_mw = 1e3 * mean(pwr * off) / mean(off)
  print vce_rise_max_v vce_fall_max_v iout_off_ua idrv_off_ua idis_ma pdis_fall_mw
end
.endc
