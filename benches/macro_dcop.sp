* macro_dcop: the drawn macro (papstack28_macro, its extraction) with its eight coils as the top level's lumped
* models, enabled, no drive, trim code 100, read at the end of a transient as benches/dcop.sp reads it. It shows
* that the macro's rails, wiring and pins feed both stacks: DC power, each stack's current and each stack's span
* between the coil terminals, which are macro pins. The coil values are the top level's (spice/papstack28.sp);
* the two emitter coils keep the values that the top level gives beside its wiring file, which this netlist
* does not hold (at DC a coil is its series resistance only).
.include ../spice/papstack28_macro.sp
.include ../spice/coil.sp

xmac rfin rfout vcc 0 iref en trim2 trim1 trim0 in_stab in_lser drv_b1 drv_e1 drv_c3 out_e1 out_c3 out_lser out_stab
+ papstack28_macro
xlstab_in rfin in_stab coil l=1n
xlseries_in in_lser drv_b1 coil l=0.05n
xle_drv drv_e1 0 coil l=60.39p
xchoke_drv vcc drv_c3 coil l=0.2n
xle_out out_e1 0 coil l=12.21p
xchoke_out vcc out_c3 coil l=0.465n
xlseries_out out_c3 out_lser coil l=0.17n
xlstab_out rfout out_stab coil l=1.5n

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
save v(vcc) i(vvcc) v(iref) v(drv_e1) v(drv_c3) v(out_e1) v(out_c3)
save l.xle_drv.lcoil#branch l.xle_out.lcoil#branch
* 40 ns from the operating point: every value below is read at the END of the run, never from .op
tran 50p 40n
rusage time
let n = length(time) - 1
* steadiness: the output stack's current may not move by more than 0.1 % over the last 10 ns
let w30 = (time ge 29e-9) * (time le 31e-9)
let drift = abs(l.xle_out.lcoil#branch[n] - mean(l.xle_out.lcoil#branch * w30) / mean(w30))
if time[n] < 39.9e-9
  echo "macro_dcop: the transient stopped before 40 ns, so no figure is printed"
else
if drift gt (1e-3 * abs(l.xle_out.lcoil#branch[n]))
  echo "macro_dcop: the output stack current still moves at 40 ns, so no figure is printed"
else
* DC power from the rail and the reference pin, each stack's current, and each stack's span (top collector to
* bottom emitter, at the coil terminals)
  let pdc_mw = 1e3 * (-i(vvcc)[n] * v(vcc)[n] + v(iref)[n] * 100e-6)
  let idrv_ma = 1e3 * l.xle_drv.lcoil#branch[n]
  let iout_ma = 1e3 * l.xle_out.lcoil#branch[n]
  let iout_pct = 100 * iout_ma / 20
  let span_drv_v = v(drv_c3)[n] - v(drv_e1)[n]
  let span_out_v = v(out_c3)[n] - v(out_e1)[n]
  print pdc_mw idrv_ma iout_ma iout_pct span_drv_v span_out_v
end
end
.endc
.end
