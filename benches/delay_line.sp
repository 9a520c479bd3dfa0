delay line code sweep
.param code=0

vsup vdd 0 {vdd}

* one clock pulse, 500 ps high, through the source impedance
vclk clk 0 pwl(0 0 100p 0 150p {vdd} 600p {vdd} 650p 0)
rclk clk a 50

vd0 dly0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 dly1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 dly2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 dly3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 dly4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 dly5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 dly6 0 {vdd*(floor(code/64)-2*floor(code/128))}

xdut a y yb dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd 0 delay_line

* three slicer clock inputs on each output, about 60 fF
XMNY ly y 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
XMPY ly y vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1
XMNYB lyb yb 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
XMPYB lyb yb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1

.control
set num_threads=1
let delay_y = vector(128)
let delay_yb = vector(128)
let misses = 0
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
