delay line code sweep
.param code=0

vsup vdd 0 {vdd}

* one clock pulse, 500 ps high, through the source impedance
vclk clk 0 pwl(0 0 100p 0 150p {vdd} 600p {vdd} 650p 0)
rclk clk a 50

* thermometer code as the logic decodes it, row h high while code[6:4] > h and
* fine l high while code[3:0] > l, through the logic's output resistance and 20 fF of route
vrow0 row0_drive 0 {vdd*min(floor(code/16), 1)}
rrow0 row0_drive row0 1k
crow0 row0 0 20f
vrow1 row1_drive 0 {vdd*min(max(floor(code/16) - 1, 0), 1)}
rrow1 row1_drive row1 1k
crow1 row1 0 20f
vrow2 row2_drive 0 {vdd*min(max(floor(code/16) - 2, 0), 1)}
rrow2 row2_drive row2 1k
crow2 row2 0 20f
vrow3 row3_drive 0 {vdd*min(max(floor(code/16) - 3, 0), 1)}
rrow3 row3_drive row3 1k
crow3 row3 0 20f
vrow4 row4_drive 0 {vdd*min(max(floor(code/16) - 4, 0), 1)}
rrow4 row4_drive row4 1k
crow4 row4 0 20f
vrow5 row5_drive 0 {vdd*min(max(floor(code/16) - 5, 0), 1)}
rrow5 row5_drive row5 1k
crow5 row5 0 20f
vrow6 row6_drive 0 {vdd*min(max(floor(code/16) - 6, 0), 1)}
rrow6 row6_drive row6 1k
crow6 row6 0 20f
vfine0 fine0_drive 0 {vdd*min(code - 16*floor(code/16), 1)}
rfine0 fine0_drive fine0 1k
cfine0 fine0 0 20f
vfine1 fine1_drive 0 {vdd*min(max(code - 16*floor(code/16) - 1, 0), 1)}
rfine1 fine1_drive fine1 1k
cfine1 fine1 0 20f
vfine2 fine2_drive 0 {vdd*min(max(code - 16*floor(code/16) - 2, 0), 1)}
rfine2 fine2_drive fine2 1k
cfine2 fine2 0 20f
vfine3 fine3_drive 0 {vdd*min(max(code - 16*floor(code/16) - 3, 0), 1)}
rfine3 fine3_drive fine3 1k
cfine3 fine3 0 20f
vfine4 fine4_drive 0 {vdd*min(max(code - 16*floor(code/16) - 4, 0), 1)}
rfine4 fine4_drive fine4 1k
cfine4 fine4 0 20f
vfine5 fine5_drive 0 {vdd*min(max(code - 16*floor(code/16) - 5, 0), 1)}
rfine5 fine5_drive fine5 1k
cfine5 fine5 0 20f
vfine6 fine6_drive 0 {vdd*min(max(code - 16*floor(code/16) - 6, 0), 1)}
rfine6 fine6_drive fine6 1k
cfine6 fine6 0 20f
vfine7 fine7_drive 0 {vdd*min(max(code - 16*floor(code/16) - 7, 0), 1)}
rfine7 fine7_drive fine7 1k
cfine7 fine7 0 20f
vfine8 fine8_drive 0 {vdd*min(max(code - 16*floor(code/16) - 8, 0), 1)}
rfine8 fine8_drive fine8 1k
cfine8 fine8 0 20f
vfine9 fine9_drive 0 {vdd*min(max(code - 16*floor(code/16) - 9, 0), 1)}
rfine9 fine9_drive fine9 1k
cfine9 fine9 0 20f
vfine10 fine10_drive 0 {vdd*min(max(code - 16*floor(code/16) - 10, 0), 1)}
rfine10 fine10_drive fine10 1k
cfine10 fine10 0 20f
vfine11 fine11_drive 0 {vdd*min(max(code - 16*floor(code/16) - 11, 0), 1)}
rfine11 fine11_drive fine11 1k
cfine11 fine11 0 20f
vfine12 fine12_drive 0 {vdd*min(max(code - 16*floor(code/16) - 12, 0), 1)}
rfine12 fine12_drive fine12 1k
cfine12 fine12 0 20f
vfine13 fine13_drive 0 {vdd*min(max(code - 16*floor(code/16) - 13, 0), 1)}
rfine13 fine13_drive fine13 1k
cfine13 fine13 0 20f
vfine14 fine14_drive 0 {vdd*min(max(code - 16*floor(code/16) - 14, 0), 1)}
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
let misses = 0
let decode_errors = 0
let skew_max = 0
let duty_max = 0
let energy0 = 0
let energy127 = 0

* the end codes and the middle one run first with the falling edge too,
* and set the time window of the others
let tstop = 8e-9
let k = 0
while k < 128
  let cc = k - 2 + (k gt 65)
  if k = 0
    let cc = 127
  end
  if k = 1
    let cc = 0
  end
  if k = 2
    let cc = 64
  end
  let full = (cc eq 127) | (cc eq 0) | (cc eq 64)
  if k > 2
    let tstop = 0.15e-9 + (delay_y[0] + (delay_y[127] - delay_y[0])*cc/127)*1e-12 + 0.3e-9
  end
  if k = 2
    let tstop = 0.75e-9 + (delay_y[0] + delay_y[127])*0.5e-12 + 0.3e-9
  end
  alterparam code = $&cc
  reset
  tran 10p $&tstop

  * the lines that are high must count the code
  let lines = 16*(v(row0_drive)[0] + v(row1_drive)[0] + v(row2_drive)[0] + v(row3_drive)[0] + v(row4_drive)[0] + v(row5_drive)[0] + v(row6_drive)[0])
  let lines = lines + v(fine0_drive)[0] + v(fine1_drive)[0] + v(fine2_drive)[0] + v(fine3_drive)[0] + v(fine4_drive)[0] + v(fine5_drive)[0] + v(fine6_drive)[0] + v(fine7_drive)[0]
  let lines = lines + v(fine8_drive)[0] + v(fine9_drive)[0] + v(fine10_drive)[0] + v(fine11_drive)[0] + v(fine12_drive)[0] + v(fine13_drive)[0] + v(fine14_drive)[0]
  if abs(lines/v(vdd)[0] - cc) gt 0.01
    let decode_errors = decode_errors + 1
  end

  let half = v(vdd)[0]/2
  let tin = -1
  let ty = -1
  let tyb = -1
  meas tran tin when v(a)=half rise=1
  meas tran ty when v(y)=half rise=1
  meas tran tyb when v(yb)=half fall=1
  if (tin < 0) | (ty < 0) | (tyb < 0)
    let misses = misses + 1
  end
  let delay_y[cc] = (ty - tin)*1e12
  let delay_yb[cc] = (tyb - tin)*1e12
  let skew = abs(tyb - ty)*1e12
  if skew > skew_max
    let skew_max = skew
  end

  if full
    let tinf = -1
    let tyf = -1
    let tybr = -1
    meas tran tinf when v(a)=half fall=1
    meas tran tyf when v(y)=half fall=1
    meas tran tybr when v(yb)=half rise=1
    if (tinf < 0) | (tyf < 0) | (tybr < 0)
      let misses = misses + 1
    end
    let duty = abs((tyf - ty) - (tinf - tin))*1e12
    let dutyb = abs((tybr - tyb) - (tinf - tin))*1e12
    let skew = abs(tybr - tyf)*1e12
    if skew > skew_max
      let skew_max = skew
    end
    if duty > duty_max
      let duty_max = duty
    end
    if dutyb > duty_max
      let duty_max = dutyb
    end
    * one rising and one falling edge are one 1 GHz cycle, two bits
    let energy = -integ(i(vsup))*v(vdd)[0]
    let e = energy[length(energy) - 1]*0.5e12
    if cc = 0
      let energy0 = e
    end
    if cc = 127
      let energy127 = e
    end
    echo code $&cc duty error y $&duty yb $&dutyb ps, energy $&e pJ per bit
  end
  let dy = delay_y[cc]
  let dyb = delay_yb[cc]
  echo code $&cc delay y $&dy yb $&dyb ps
  let k = k + 1
end

* steps of both edges
let step_max = 0
let step_min = 1e6
let k = 1
while k < 128
  let step = delay_y[k] - delay_y[k - 1]
  let stepb = delay_yb[k] - delay_yb[k - 1]
  if step > step_max
    let step_max = step
  end
  if stepb > step_max
    let step_max = stepb
  end
  if step < step_min
    let step_min = step
  end
  if stepb < step_min
    let step_min = stepb
  end
  let k = k + 1
end
let range = delay_y[127] - delay_y[0]
let rangeb = delay_yb[127] - delay_yb[0]
if rangeb < range
  let range = rangeb
end
let insertion = delay_y[0]

echo "missed_edges = $&misses"
echo "decode_errors = $&decode_errors"
echo "step_max_ps = $&step_max"
echo "step_min_ps = $&step_min"
echo "range_ps = $&range"
echo "insertion_ps = $&insertion"
echo "skew_ps = $&skew_max"
echo "duty_error_ps = $&duty_max"
echo "energy_code0_pj = $&energy0"
echo "energy_code127_pj = $&energy127"
.endc

.end
