clock receiver duty cycle, gain and smallest clock
.param amp=0.05 edge=180p

* rails come up over the first nanosecond, so the bias is seen to settle
* the dc values give the operating point for the ac run
vrx vrx 0 dc {vdd} pwl(0 0 1n {vdd})
vline vline 0 dc {vdd} pwl(0 0 1n {vdd})

* forwarded clock at 1 GHz through the source impedance, 200 fF of pad
vclk clk 0 pulse({-amp} {amp} 0.5n {edge} {edge} {500p - edge} 1n) ac 1
rclk clk pad 50
cpad pad 0 200f

xdut pad ck ckb vrx 0 clock_rx

* ck drives the delay line at code 0, its code lines held low by the logic's drivers, ckb an equal gate
xline ck y yb vline 0
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off delay_line
roff off 0 1k
XMNB lb ckb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPB lb ckb vline vline sg13_lv_pmos w=1u l=0.13u ng=1
XMNY ly y 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
XMPY ly y vline vline sg13_lv_pmos w=20u l=0.13u ng=1
XMNYB lyb yb 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
XMPYB lyb yb vline vline sg13_lv_pmos w=20u l=0.13u ng=1

.control
set num_threads=1

* gain to the squaring stage about the self-biased operating point
ac lin 1 1g 1g
let gain = abs(v(xdut.sqin)/v(pad))
echo "gain_1ghz = $&gain"
setplot const

let misses = 0
let duty_max = 0
let duty_early_max = 0
let delay_max = 0
let skew_max = 0
let energy_max = 0
foreach case 50 200
  if $case = 200
    alterparam amp = 0.2
    alterparam edge = 50p
    reset
  end
  tran 10p 38n
  let half = v(vrx)[length(v(vrx)) - 1]/2

  * one cycle at 15 ns and one after 30 ns
  foreach start 14.2n 30.2n
    let tpad = -1
    let tpadf = -1
    let tpad2 = -1
    let tck = -1
    let tckf = -1
    let tck2 = -1
    let tckb = -1
    let tckbr = -1
    let tckb2 = -1
    meas tran tpad when v(pad)=0 rise=1 td=$start
    meas tran tpadf when v(pad)=0 fall=1 td=$start
    meas tran tpad2 when v(pad)=0 rise=2 td=$start
    meas tran tck when v(ck)=half rise=1 td=$&tpad
    meas tran tckf when v(ck)=half fall=1 td=$&tck
    meas tran tck2 when v(ck)=half rise=2 td=$&tpad
    meas tran tckb when v(ckb)=half fall=1 td=$&tpad
    meas tran tckbr when v(ckb)=half rise=1 td=$&tckb
    meas tran tckb2 when v(ckb)=half fall=2 td=$&tpad
    if (tpad < 0) | (tpadf < 0) | (tpad2 < 0) | (tck < 0) | (tckf < 0) | (tck2 < 0) | (tckb < 0) | (tckbr < 0) | (tckb2 < 0)
      let misses = misses + 1
    end

    * duty error as half the difference of high and low time, less that of the pad
    let pad_error = ((tpadf - tpad) - (tpad2 - tpadf))*0.5e12
    let ck_error = ((tckf - tck) - (tck2 - tckf))*0.5e12 - pad_error
    let ckb_error = ((tckb2 - tckbr) - (tckbr - tckb))*0.5e12 + pad_error
    let delay = (tck - tpad)*1e12
    let skew = abs(tckb - tck)*1e12
    let worst = abs(ck_error)
    if abs(ckb_error) > worst
      let worst = abs(ckb_error)
    end
    echo amplitude $case mV, from $start, duty error ck $&ck_error ckb $&ckb_error ps, delay $&delay ps, skew $&skew ps
    if $start = 14.2n
      if worst > duty_early_max
        let duty_early_max = worst
      end
    else
      if worst > duty_max
        let duty_max = worst
      end
      if delay > delay_max
        let delay_max = delay
      end
      if skew > skew_max
        let skew_max = skew
      end
    end
  end

  * eight cycles are sixteen bits
  meas tran charge integ i(vrx) from=30n to=38n
  let energy = -charge*v(vrx)[length(v(vrx)) - 1]/16*1e12
  echo amplitude $case mV, energy $&energy pJ per bit
  if energy > energy_max
    let energy_max = energy
  end
end

* smallest pad amplitude that still gives ck and ckb full swing, by geometric bisection between
* 0.05 mV and 50 mV: a pass needs six rises through 90% and six falls through 10% of the supply,
* five periods apart, on each output from 12 ns
alterparam edge = 180p
setplot const
let bottom = 0.05e-3
let top = 50e-3
let full_swing = 0
let tries = 0
let trial = 0
let trial_mv = 0
let pass = 0
let search_step = 0
while search_step lt 10
  if search_step = 0
    let trial = top
  end
  if search_step = 1
    let trial = bottom
  end
  if search_step gt 1
    let trial = sqrt(bottom*top)
  end
  alterparam amp = $&trial
  reset
  tran 10p 18.2n
  let upper = 0.9*v(vrx)[length(v(vrx)) - 1]
  let lower = 0.1*v(vrx)[length(v(vrx)) - 1]
  let swing_ck_rise1 = -1
  let swing_ck_rise6 = -1
  let swing_ck_fall1 = -1
  let swing_ck_fall6 = -1
  let swing_ckb_rise1 = -1
  let swing_ckb_rise6 = -1
  let swing_ckb_fall1 = -1
  let swing_ckb_fall6 = -1
  meas tran swing_ck_rise1 when v(ck)=$&upper rise=1 td=12n
  meas tran swing_ck_rise6 when v(ck)=$&upper rise=6 td=12n
  meas tran swing_ck_fall1 when v(ck)=$&lower fall=1 td=12n
  meas tran swing_ck_fall6 when v(ck)=$&lower fall=6 td=12n
  meas tran swing_ckb_rise1 when v(ckb)=$&upper rise=1 td=12n
  meas tran swing_ckb_rise6 when v(ckb)=$&upper rise=6 td=12n
  meas tran swing_ckb_fall1 when v(ckb)=$&lower fall=1 td=12n
  meas tran swing_ckb_fall6 when v(ckb)=$&lower fall=6 td=12n
  let found = (swing_ck_rise1 gt 0) & (swing_ck_rise6 gt 0) & (swing_ck_fall1 gt 0) & (swing_ck_fall6 gt 0)
  let found = found & (swing_ckb_rise1 gt 0) & (swing_ckb_rise6 gt 0) & (swing_ckb_fall1 gt 0) & (swing_ckb_fall6 gt 0)
  let periods = abs(swing_ck_rise6 - swing_ck_rise1 - 5n) + abs(swing_ck_fall6 - swing_ck_fall1 - 5n)
  let periods = periods + abs(swing_ckb_rise6 - swing_ckb_rise1 - 5n) + abs(swing_ckb_fall6 - swing_ckb_fall1 - 5n)
  let pass = found & (periods lt 0.1n)
  let trial_mv = trial*1e3
  echo amplitude $&trial_mv mV, full swing $&pass
  let tries = tries + 1

  * a miss at 50 mV or a pass at the bottom ends the search and is counted as a missed edge
  if search_step = 0
    if pass = 0
      let misses = misses + 1
      let full_swing = top
      break
    end
  end
  if search_step = 1
    if pass = 1
      let misses = misses + 1
      let full_swing = bottom
      break
    end
  end
  if search_step gt 1
    if pass = 1
      let top = trial
    else
      let bottom = trial
    end
  end
  let full_swing = top
  let search_step = search_step + 1
end
let full_swing_mv = full_swing*1e3

echo "missed_edges = $&misses"
echo "duty_error_ps = $&duty_max"
echo "duty_error_15ns_ps = $&duty_early_max"
echo "delay_ps = $&delay_max"
echo "skew_ps = $&skew_max"
echo "energy_pj = $&energy_max"
echo "min_clock_mv = $&full_swing_mv"
echo "search_runs = $&tries"
.endc

.end
