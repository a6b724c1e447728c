* dcop: papstack28 DC operating point, enabled, no drive, trim code 100, read at the end of a transient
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

* logic pins through 1 kohm: enabled, trim code 100 (static in this bench)
ven ensrc 0 pwl(0 {vlogic} 1 {vlogic})
ren ensrc en 1k
vtrim2 t2src 0 pwl(0 {vlogic} 1 {vlogic})
rtrim2 t2src trim2 1k
vtrim1 t1src 0 0
rtrim1 t1src trim1 1k
vtrim0 t0src 0 0
rtrim0 t0src trim0 1k

.control
save v(vcc) i(vvcc) v(iref)
save v(xpa.drv_e1_row) v(xpa.xdrv.c1) v(xpa.xdrv.c2) v(xpa.drv_c3_row)
save v(xpa.out_e1_row) v(xpa.xout.c1) v(xpa.xout.c2) v(xpa.out_c3_row)
save l.xpa.xle_drv.lcoil#branch l.xpa.xle_out.lcoil#branch
* the reference cascodes' collectors and bases, nets labelled in the bias layout
save v(xpa.xbias.co) v(xpa.xbias.bco) v(xpa.xbias.cd) v(xpa.xbias.bcd)
* 40 ns from the operating point: every value below is read at the END of the run, never from .op
tran 50p 40n
rusage time
let n = length(time) - 1
* steadiness: the output stack's current may not move by more than 0.1 % over the last 10 ns (it would, had the
* operating point failed and the run started from a transient one)
let w30 = (time ge 29e-9) * (time le 31e-9)
let drift = abs(l.xpa.xle_out.lcoil#branch[n] - mean(l.xpa.xle_out.lcoil#branch * w30) / mean(w30))
if time[n] < 39.9e-9
  echo "dcop: the transient stopped before 40 ns, so no figure is printed"
else
if drift gt (1e-3 * abs(l.xpa.xle_out.lcoil#branch[n]))
  echo "dcop: the output stack current still moves at 40 ns, so no figure is printed"
else
* Vce of the six stacked positions, and a third of each stack's span (top collector to bottom emitter)
  let vce1_drv = v(xpa.xdrv.c1)[n] - v(xpa.drv_e1_row)[n]
  let vce2_drv = v(xpa.xdrv.c2)[n] - v(xpa.xdrv.c1)[n]
  let vce3_drv = v(xpa.drv_c3_row)[n] - v(xpa.xdrv.c2)[n]
  let vce1_out = v(xpa.xout.c1)[n] - v(xpa.out_e1_row)[n]
  let vce2_out = v(xpa.xout.c2)[n] - v(xpa.xout.c1)[n]
  let vce3_out = v(xpa.out_c3_row)[n] - v(xpa.xout.c2)[n]
  let third_drv = (v(xpa.drv_c3_row)[n] - v(xpa.drv_e1_row)[n]) / 3
  let third_out = (v(xpa.out_c3_row)[n] - v(xpa.out_e1_row)[n]) / 3
  let errs = vector(6)
  let errs[0] = abs(vce1_drv - third_drv) / third_drv
  let errs[1] = abs(vce2_drv - third_drv) / third_drv
  let errs[2] = abs(vce3_drv - third_drv) / third_drv
  let errs[3] = abs(vce1_out - third_out) / third_out
  let errs[4] = abs(vce2_out - third_out) / third_out
  let errs[5] = abs(vce3_out - third_out) / third_out
  let vce_error_pct = 100 * vecmax(errs)
  let vce_error_drv_pct = 100 * vecmax(errs[0,2])
  let vce_error_out_pct = 100 * vecmax(errs[3,5])
* stack currents from the emitter coils; 16 x Nx=1 (driver) and 16 x Nx=2 (output) common-emitter devices
  let idrv_ma = 1e3 * l.xpa.xle_drv.lcoil#branch[n]
  let iout_ma = 1e3 * l.xpa.xle_out.lcoil#branch[n]
  let ce_density_drv = idrv_ma / 16
  let ce_density_out = iout_ma / 32
* the output stack's current against its design value, 20 mA at code 100
  let iout_pct = 100 * iout_ma / 20
* DC power from the rail and the reference pin; the bias block's share is the total less the stacks' emitter
* currents times vcc (the stacks' base currents come through the bias block and are counted with the stacks)
  let pdc_mw = 1e3 * (-i(vvcc)[n] * v(vcc)[n] + v(iref)[n] * 100e-6)
  let pbias_mw = pdc_mw - v(vcc)[n] * (idrv_ma + iout_ma)
* reference cascodes' base-collector voltage, positive when forward; the larger of the two loops
  let vbc_out = v(xpa.xbias.bco)[n] - v(xpa.xbias.co)[n]
  let vbc_drv = v(xpa.xbias.bcd)[n] - v(xpa.xbias.cd)[n]
  let bias_vbc_max_v = vbc_out + (vbc_drv - vbc_out) * (vbc_drv gt vbc_out)
  print vce_error_pct vce_error_drv_pct vce_error_out_pct pdc_mw pbias_mw
  print idrv_ma iout_ma iout_pct ce_density_drv ce_density_out
  print vbc_out vbc_drv bias_vbc_max_v
  print vce1_drv vce2_drv vce3_drv vce1_out vce2_out vce3_out third_drv third_out
end
end
.endc
