delay line code sweep

* sweep order, 1 to step down from code 127
.param down=0

* One transient steps the code, a slot for each code. The lines change at the start of a slot and
* the clock rises after settle, so a code is timed only on settled lines and an empty chain.
.param first_code=0 direction=127 base=8n grow=0 settle=0.8n high=0.5n edge=50p
.func ramp1(x) = min(max(x, 0), 1)
.func slot(t) = floor(2*max(t, 0)/((base - grow/2) + sqrt((base - grow/2)*(base - grow/2) + 2*grow*max(t, 0))))
.func slot_start(k) = base*k + grow*k*(k - 1)/2
.func code_at(t) = min(max(first_code + direction*(slot(t) - 1 + ramp1((t - slot_start(slot(t)))/edge)), 0), 127)
.func fine_level(c, l) = ramp1(c - 16*floor(c/16) - l) - ramp1(c - 16*floor(c/16) - 15)
.func clock_level(t) = ramp1((t - slot_start(slot(t)) - settle)/edge) - ramp1((t - slot_start(slot(t)) - settle - high)/edge)

vsup vdd 0 {vdd}
vorder order 0 {down}

* clock with 50 ps edges through the source impedance
bclk clk 0 v = vdd*clock_level(time)
rclk clk a 50

* code lines as the logic decodes them, row h high while code[6:4] > h and fine l high while
* code[3:0] > l, each with 50 ps edges through the logic's output resistance and 20 fF of route
brow0 row0_drive 0 v = vdd*ramp1(code_at(time) - 15)
rrow0 row0_drive row0 1k
crow0 row0 0 20f
brow1 row1_drive 0 v = vdd*ramp1(code_at(time) - 31)
rrow1 row1_drive row1 1k
crow1 row1 0 20f
brow2 row2_drive 0 v = vdd*ramp1(code_at(time) - 47)
rrow2 row2_drive row2 1k
crow2 row2 0 20f
brow3 row3_drive 0 v = vdd*ramp1(code_at(time) - 63)
rrow3 row3_drive row3 1k
crow3 row3 0 20f
brow4 row4_drive 0 v = vdd*ramp1(code_at(time) - 79)
rrow4 row4_drive row4 1k
crow4 row4 0 20f
brow5 row5_drive 0 v = vdd*ramp1(code_at(time) - 95)
rrow5 row5_drive row5 1k
crow5 row5 0 20f
brow6 row6_drive 0 v = vdd*ramp1(code_at(time) - 111)
rrow6 row6_drive row6 1k
crow6 row6 0 20f
bfine0 fine0_drive 0 v = vdd*fine_level(code_at(time), 0)
rfine0 fine0_drive fine0 1k
cfine0 fine0 0 20f
bfine1 fine1_drive 0 v = vdd*fine_level(code_at(time), 1)
rfine1 fine1_drive fine1 1k
cfine1 fine1 0 20f
bfine2 fine2_drive 0 v = vdd*fine_level(code_at(time), 2)
rfine2 fine2_drive fine2 1k
cfine2 fine2 0 20f
bfine3 fine3_drive 0 v = vdd*fine_level(code_at(time), 3)
rfine3 fine3_drive fine3 1k
cfine3 fine3 0 20f
bfine4 fine4_drive 0 v = vdd*fine_level(code_at(time), 4)
rfine4 fine4_drive fine4 1k
cfine4 fine4 0 20f
bfine5 fine5_drive 0 v = vdd*fine_level(code_at(time), 5)
rfine5 fine5_drive fine5 1k
cfine5 fine5 0 20f
bfine6 fine6_drive 0 v = vdd*fine_level(code_at(time), 6)
rfine6 fine6_drive fine6 1k
cfine6 fine6 0 20f
bfine7 fine7_drive 0 v = vdd*fine_level(code_at(time), 7)
rfine7 fine7_drive fine7 1k
cfine7 fine7 0 20f
bfine8 fine8_drive 0 v = vdd*fine_level(code_at(time), 8)
rfine8 fine8_drive fine8 1k
cfine8 fine8 0 20f
bfine9 fine9_drive 0 v = vdd*fine_level(code_at(time), 9)
rfine9 fine9_drive fine9 1k
cfine9 fine9 0 20f
bfine10 fine10_drive 0 v = vdd*fine_level(code_at(time), 10)
rfine10 fine10_drive fine10 1k
cfine10 fine10 0 20f
bfine11 fine11_drive 0 v = vdd*fine_level(code_at(time), 11)
rfine11 fine11_drive fine11 1k
cfine11 fine11 0 20f
bfine12 fine12_drive 0 v = vdd*fine_level(code_at(time), 12)
rfine12 fine12_drive fine12 1k
cfine12 fine12 0 20f
bfine13 fine13_drive 0 v = vdd*fine_level(code_at(time), 13)
rfine13 fine13_drive fine13 1k
cfine13 fine13 0 20f
bfine14 fine14_drive 0 v = vdd*fine_level(code_at(time), 14)
rfine14 fine14_drive fine14 1k
cfine14 fine14 0 20f

xdut a y yb row0 row1 row2 row3 row4 row5 row6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 vdd 0 delay_line

* lane loads on a supply of their own: each output drives a slicer's clock buffer and rx_retimer's
* clock gates, y also rx_demux's input inverter, and each has 15 fF of spine
vload vload 0 {vdd}
xcw_y y 0 cparasitic c=15f
xcw_yb yb 0 cparasitic c=15f

* slicer clock buffers, with the rest of each slicer's clock net as one inverter
XMNSY sy y 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPSY sy y vload vload sg13_lv_pmos w=3u l=0.13u ng=2
XMNSY2 sy2 sy 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMPSY2 sy2 sy vload vload sg13_lv_pmos w=3u l=0.13u ng=1
XMNSYB syb yb 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPSYB syb yb vload vload sg13_lv_pmos w=3u l=0.13u ng=2
XMNSYB2 syb2 syb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMPSYB2 syb2 syb vload vload sg13_lv_pmos w=3u l=0.13u ng=1

* the retimer itself, its inputs held at one of each level so half its clocked stacks conduct
vq vq 0 {vdd}
rqe vq qe 1k
rqeb qeb 0 1k
rqo qo 0 1k
rqob vq qob 1k
xretimer qe qeb qo qob y yb re ro vload 0 rx_retimer

* rx_demux's input inverter and its first driver
XMNDX dx y 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPDX dx y vload vload sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNDD dd dx 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMPDD dd dx vload vload sg13_lv_pmos w=2u l=0.13u ng=1

.control
set num_threads=1
let delay_y = vector(128)
let delay_yb = vector(128)
let span = vector(2)
let misses = 0
let decode_errors = 0
let crowded = 0
let skew_max = 0
let duty_max = 0
let energy0 = 0
let energy127 = 0

* slot timing, as in the parameters
let settle = 0.8e-9
let high = 0.5e-9
let margin = 0.3e-9

* every vector that outlives a run is made before the first, since let makes new ones in the run's own plot
let half = 0
let first = 0
let dir = 1
let base = 0
let grow = 0
let tstop = 0
let k = 0
let cc = 0
let tk = 0
let tnext = 0
let te = 0
let found = 0
let last = 0
let skew = 0
let duty = 0
let dutyb = 0
let per_bit = 0
let dy = 0
let dyb = 0
let step = 0
let stepb = 0
let step_max = 0
let step_min = 1e6
let range = 0
let insertion = 0

* codes 0 and 127 in two long slots, for the time each code's edges need
tran 10p 16n
let half = v(vdd)[0]/2
let k = 0
while k < 2
  let tk = k*8e-9
  let tin = -1
  let tinf = -1
  let ty = -1
  let tyb = -1
  let tyf = -1
  let tybr = -1
  meas tran tin when v(a)=half rise=1 td=$&tk
  meas tran tinf when v(a)=half fall=1 td=$&tk
  meas tran ty when v(y)=half rise=1 td=$&tk
  meas tran tyb when v(yb)=half fall=1 td=$&tk
  meas tran tyf when v(y)=half fall=1 td=$&tk
  meas tran tybr when v(yb)=half rise=1 td=$&tk
  let found = (tin gt 0) & (tinf gt 0) & (ty gt 0) & (tyb gt 0) & (tyf gt 0) & (tybr gt 0)
  let last = max(max(ty, tyb), max(tyf, tybr))
  if found & (last lt tk + 8e-9 - margin)
    let span[k] = max(ty - tin, tyb - tin)
    let span[k] = max(span[k], max(tyf - tinf, tybr - tinf))
  else
    let misses = misses + 1
  end
  let k = k + 1
end

* the sweep, up from code 0 or down from 127, each slot as long as its code needs, after a probe that found every edge
if misses = 0
  if v(order)[0] > 0.5
    let first = 127
    let dir = -1
  end
  let base = settle + high + margin + span[0] + (span[1] - span[0])*first/127
  let grow = dir*(span[1] - span[0])/127
  let tstop = base*128 + grow*128*127/2
  alterparam first_code = $&first
  alterparam direction = $&dir
  alterparam base = $&base
  alterparam grow = $&grow
  reset
  tran 10p $&tstop

  let lines = 16*(v(row0) + v(row1) + v(row2) + v(row3) + v(row4) + v(row5) + v(row6))
  let lines = lines + v(fine0) + v(fine1) + v(fine2) + v(fine3) + v(fine4) + v(fine5) + v(fine6) + v(fine7)
  let lines = (lines + v(fine8) + v(fine9) + v(fine10) + v(fine11) + v(fine12) + v(fine13) + v(fine14))/v(vdd)[0]
  let energy = -integ(i(vsup))*v(vdd)[0]
  let k = 0
  while k < 128
    let cc = first + dir*k
    let tk = base*k + grow*k*(k - 1)/2
    let tnext = tk + base + grow*k
    let te = tk + settle

    * the lines must count the code and have settled when the clock rises
    meas tran counted find lines at=$&te
    if abs(counted - cc) gt 0.005
      let decode_errors = decode_errors + 1
    end

    let tin = -1
    let tinf = -1
    let ty = -1
    let tyb = -1
    let tyf = -1
    let tybr = -1
    meas tran tin when v(a)=half rise=1 td=$&tk
    meas tran tinf when v(a)=half fall=1 td=$&tk
    meas tran ty when v(y)=half rise=1 td=$&tk
    meas tran tyb when v(yb)=half fall=1 td=$&tk
    meas tran tyf when v(y)=half fall=1 td=$&tk
    meas tran tybr when v(yb)=half rise=1 td=$&tk
    let found = (tin gt 0) & (tinf gt 0) & (ty gt 0) & (tyb gt 0) & (tyf gt 0) & (tybr gt 0)
    let last = max(max(ty, tyb), max(tyf, tybr))
    if found = 0
      let misses = misses + 1
    else
      if last > tnext - margin/2
        let crowded = crowded + 1
      end
    end
    let delay_y[cc] = (ty - tin)*1e12
    let delay_yb[cc] = (tyb - tin)*1e12
    let skew = max(abs(tyb - ty), abs(tybr - tyf))*1e12
    let skew_max = max(skew, skew_max)
    let duty = abs((tyf - ty) - (tinf - tin))*1e12
    let dutyb = abs((tybr - tyb) - (tinf - tin))*1e12
    let duty_max = max(duty_max, max(duty, dutyb))

    * one rising and one falling edge are one 1 GHz cycle, two bits
    if (cc = 0) | (cc = 127)
      meas tran e_start find energy at=$&tk
      meas tran e_stop find energy at=$&tnext
      let per_bit = (e_stop - e_start)*0.5e12
      if cc = 0
        let energy0 = per_bit
      else
        let energy127 = per_bit
      end
    end
    let dy = delay_y[cc]
    let dyb = delay_yb[cc]
    echo code $&cc delay y $&dy yb $&dyb ps, duty error y $&duty yb $&dutyb ps
    let k = k + 1
  end
end

* steps of both edges
let step_max = 0
let step_min = 1e6
let k = 1
while k < 128
  let step = delay_y[k] - delay_y[k - 1]
  let stepb = delay_yb[k] - delay_yb[k - 1]
  let step_max = max(step_max, max(step, stepb))
  let step_min = min(step_min, min(step, stepb))
  let k = k + 1
end
let range = min(delay_y[127] - delay_y[0], delay_yb[127] - delay_yb[0])
let insertion = delay_y[0]

echo "missed_edges = $&misses"
echo "decode_errors = $&decode_errors"
echo "crowded_slots = $&crowded"
if (misses = 0) & (decode_errors = 0) & (crowded = 0)
  echo "step_max_ps = $&step_max"
  echo "step_min_ps = $&step_min"
  echo "range_ps = $&range"
  echo "insertion_ps = $&insertion"
  echo "skew_ps = $&skew_max"
  echo "duty_error_ps = $&duty_max"
  echo "energy_code0_pj = $&energy0"
  echo "energy_code127_pj = $&energy127"
else
  echo "error: the sweep missed an edge, the code lines had not settled, or an edge came too close to the next code"
end
.endc

.end
