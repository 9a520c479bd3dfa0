slicer offset at code 0, trim range and step, decision time and energy

* supplies
Vdut vdut 0 {vdd}
Vdd vdd 0 {vdd}

* 1 GHz clock, first rising edge at 0.475 ns
Vck ckgen 0 pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
Rck ckgen ck 50

* retimer clocks
Vckr ckrgen 0 pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
Vckbr ckbrgen 0 pulse({vdd} 0 0.45n 50p 50p 450p 1n)
Rckr ckrgen ckr 50
Rckbr ckbrgen ckbr 50

* dc level, plus a square wave for the timing run
Vin ingen instep dc 0
Vstep instep 0 pulse(0 0 1n 50p 50p 950p 2n)
Rin ingen in 50
Xpad in vdd 0 pad_esd

* trim code
Vt0 t0gen 0 dc 0
Vt1 t1gen 0 dc 0
Vt2 t2gen 0 dc 0
Vt3 t3gen 0 dc 0
Vt4 t4gen 0 dc 0
Vt5 t5gen 0 dc 0
Rt0 t0gen t0 50
Rt1 t1gen t1 50
Rt2 t2gen t2 50
Rt3 t3gen t3 50
Rt4 t4gen t4 50
Rt5 t5gen t5 50

Xdut in 0 ck t0 t1 t2 t3 t4 t5 q qb vdut 0 slicer

* retimer as the load of q and qb, its odd inputs resting
Xretimer q qb qo_rest qob_rest ckr ckbr re ro vdd 0 rx_retimer
Rqo_rest qo_rest 0 1k
Rqob_rest qob_rest vdd 1k
* wire estimate
Cwq q 0 3f
Cwqb qb 0 3f

.control
set num_threads=1

op
let level = v(vdd)
set vlevel = $&level
destroy all
let vlevel = $vlevel

* threshold search
* each search is a bisection over +-vmax on the second decision of a 2.4 ns run
let vmax = 0.2
let signs = vector(10)
let mags = vector(10)
compose signs values 0 0 0 0 0 1 1 1 1 1
compose mags values 0 1 15 16 31 0 1 15 16 31
let thr = vector(10)
let unbracketed = 0

let n = 0
repeat 10
  let sign = signs[n]
  let mag = mags[n]
  let v0 = vlevel*(floor(mag/1) - 2*floor(mag/2))
  let v1 = vlevel*(floor(mag/2) - 2*floor(mag/4))
  let v2 = vlevel*(floor(mag/4) - 2*floor(mag/8))
  let v3 = vlevel*(floor(mag/8) - 2*floor(mag/16))
  let v4 = vlevel*(floor(mag/16) - 2*floor(mag/32))
  let v5 = vlevel*sign
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  alter vt5 dc = $&v5

  let lo = -vmax
  let hi = vmax
  repeat 12
    let mid = (lo + hi)/2
    alter vin dc = $&mid
    tran 5p 2.4n
    let last = length(time) - 1
    let qend = v(q)[last] - v(qb)[last]
    set qsign = $&qend
    destroy all
    if $qsign > 0
      let hi = mid
    else
      let lo = mid
    end
  end
  let thr[n] = (lo + hi)/2
  if abs(thr[n]) > vmax - 0.001
    let unbracketed = unbracketed + 1
    echo "error: no threshold within +-$&vmax V at sign $&sign magnitude $&mag"
  end
  let n = n + 1
end

* thresholds in mV, index 0..4 for sign 0 and 5..9 for sign 1
let thr_mv = 1000*thr
let offset = thr_mv[0]
let plus = thr_mv[9] - thr_mv[0]
let minus = thr_mv[4] - thr_mv[0]
let range = plus
if -minus < plus
  let range = -minus
end

* steps in the direction of a rising code, -0 to +0 included
let steps = vector(5)
let steps[0] = thr_mv[2] - thr_mv[3]
let steps[1] = thr_mv[0] - thr_mv[1]
let steps[2] = thr_mv[5] - thr_mv[0]
let steps[3] = thr_mv[6] - thr_mv[5]
let steps[4] = thr_mv[8] - thr_mv[7]
let step_max = vecmax(abs(steps))
let step_min = vecmin(steps)

* decision time and energy, +-5 mV about the code-0 threshold
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
let centre = thr[0]
alter vin dc = $&centre
alter @vstep[pulse] = [ -5m 5m 1n 50p 50p 950p 2n ]
tran 1p 6.4n
let half = vlevel/2
let t_q = -1
let t_qb = -1
let charge = 1
meas tran t_q trig v(ck) val=$&half td=1.2n rise=1 targ v(q) val=$&half td=1.2n rise=1
meas tran t_qb trig v(ck) val=$&half td=2.2n rise=1 targ v(qb) val=$&half td=2.2n rise=1
meas tran charge integ i(vdut) from=1.975n to=5.975n
let decision = t_q
if t_qb > t_q
  let decision = t_qb
end
let energy = -1e15*vlevel*charge/4

if unbracketed = 0
  echo "offset_raw_mv = $&offset"
  echo "trim_plus_mv = $&plus"
  echo "trim_minus_mv = $&minus"
  echo "trim_range_mv = $&range"
  echo "trim_step_max_mv = $&step_max"
  echo "trim_step_min_mv = $&step_min"
end
if t_q > 0 & t_qb > 0 & charge < 0
  let decision_ps = 1e12*decision
  echo "decision_ps = $&decision_ps"
  echo "energy_fj = $&energy"
end
.endc

.end
