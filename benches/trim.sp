* trim: the output stack's DC current at each trim code, relative to code 100, read at the end of each code's slot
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

* slots of 300 ns: code 100 first (the reference), then 000 to 111 in order; bits change through 100 ps edges.
* The bias loops settle in a few ns, but a leg switched off leaves its switch node floating, and its unit keeps
* conducting a current that falls as 1/t while that node charges: 100 ns slots read the steps 1.3 % off (extracted
* bias, tt), 300 ns slots 0.3 %, so each code holds 300 ns
.param tslot = 300n
.param tedge = 100p
ven ensrc 0 {vlogic}
ren ensrc en 1k
vtrim2 t2src 0 pwl(0 {vlogic} {tslot} {vlogic} {tslot+tedge} 0 {5*tslot} 0 {5*tslot+tedge} {vlogic})
vtrim1 t1src 0 pwl(0 0 {3*tslot} 0 {3*tslot+tedge} {vlogic} {5*tslot} {vlogic} {5*tslot+tedge} 0
+ {7*tslot} 0 {7*tslot+tedge} {vlogic})
vtrim0 t0src 0 pwl(0 0 {2*tslot} 0 {2*tslot+tedge} {vlogic} {3*tslot} {vlogic} {3*tslot+tedge} 0
+ {4*tslot} 0 {4*tslot+tedge} {vlogic} {5*tslot} {vlogic} {5*tslot+tedge} 0
+ {6*tslot} 0 {6*tslot+tedge} {vlogic} {7*tslot} {vlogic} {7*tslot+tedge} 0
+ {8*tslot} 0 {8*tslot+tedge} {vlogic})
rtrim2 t2src trim2 1k
rtrim1 t1src trim1 1k
rtrim0 t0src trim0 1k

.control
save l.xpa.xle_out.lcoil#branch v(trim2) v(trim1) v(trim0)
tran 100p 2700n
rusage time
let tslot = 300e-9
let n = length(time) - 1
if time[n] < 9 * tslot - 1e-12
  echo "trim: the transient stopped before the last slot ended, so no figure is printed"
else
* each slot's current: the mean over its last 2 ns; its steadiness: against the mean over the 2 ns 10 ns earlier
  let islot = vector(9)
  let idrift = vector(9)
  let k = 0
  while k < 9
    let wend = (time ge (k + 1) * tslot - 2e-9) * (time le (k + 1) * tslot)
    let wmid = (time ge (k + 1) * tslot - 12e-9) * (time le (k + 1) * tslot - 10e-9)
    let islot[k] = mean(l.xpa.xle_out.lcoil#branch * wend) / mean(wend)
    let idrift[k] = abs(islot[k] - mean(l.xpa.xle_out.lcoil#branch * wmid) / mean(wmid)) / islot[k]
    let k = k + 1
  end
* a slot whose current still moves by more than 0.05 % over its last 10 ns leaves every figure unprinted
  if vecmax(idrift) gt 5e-4
    echo "trim: a code's current still moves at the end of its slot, so no figure is printed"
  else
    let iout_c100_ma = 1e3 * islot[0]
    let iout_c000_pct = 100 * islot[1] / islot[0]
    let iout_c001_pct = 100 * islot[2] / islot[0]
    let iout_c010_pct = 100 * islot[3] / islot[0]
    let iout_c011_pct = 100 * islot[4] / islot[0]
    let iout_c100_pct = 100 * islot[5] / islot[0]
    let iout_c101_pct = 100 * islot[6] / islot[0]
    let iout_c110_pct = 100 * islot[7] / islot[0]
    let iout_c111_pct = 100 * islot[8] / islot[0]
    let steps = vector(7)
    let k = 0
    while k < 7
      let steps[k] = 100 * (islot[k + 2] - islot[k + 1]) / islot[0]
      let k = k + 1
    end
    let step_min_pct = vecmin(steps)
    let step_max_pct = vecmax(steps)
    print iout_c100_ma iout_c000_pct iout_c001_pct iout_c010_pct iout_c011_pct
    print iout_c100_pct iout_c101_pct iout_c110_pct iout_c111_pct step_min_pct step_max_pct
  end
end
.endc
.end
