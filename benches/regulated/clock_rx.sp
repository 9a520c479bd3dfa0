clock receiver duty cycle, gain, smallest clock and squelch
.param idle=6m slow=50m fast=200m trial=0 start=30.3n switch=50.3n

* Every transient starts from the operating point, where clock_supply's rails and iref and the squelch
* are settled, so no start-up needs to be simulated. The supplies' own settling is timed on clock_supply.
* The nodeset and a shunt of 1e10 ohm on every node let the operating point of clock_supply converge
* at ss and ff at -40 C, where gmin and source stepping fail.
.option rshunt=1e10
.nodeset v(vrx)=0.9 v(vline)=0.95 v(iref)=0.3
vsupply_rx vdd_rx 0 dc {vdd}
vsupply_line vdd_line 0 dc {vdd}
xsupply vrx vline iref vdd_rx vdd_line 0 clock_supply

* pad signal
* The 6 mV sine of the crosstalk on an idle wire runs until start, then a 50 mV clock with 180 ps
* edges until switch, then a 200 mV clock with 50 ps edges. A search trial is a clock of trial
* alone, which starts from 0 V at the operating point. The envelopes step inside the low half of
* the pulses.
vslow slow_unit 0 pulse(-1 1 0.5n 180p 180p 320p 1n)
vfast fast_unit 0 pulse(-1 1 0.5n 50p 50p 450p 1n)
vidle idle_envelope 0 pwl(0 {idle} {start} {idle} {start + 0.1n} 0)
vslow_envelope slow_envelope 0 pwl(0 0 0.1n {trial} {start} {trial} {start + 0.1n} {slow} {switch} {slow} {switch + 0.1n} 0)
vfast_envelope fast_envelope 0 pwl(0 0 {switch} 0 {switch + 0.1n} {fast})
bdrive drive 0 v=v(idle_envelope)*sin(2*pi*1e9*time) + v(slow_envelope)*v(slow_unit) + v(fast_envelope)*v(fast_unit)
vclk clk drive dc 0 ac 1
rclk clk pad 50
cpad pad 0 200f

xdut pad ck ckb iref vrx 0 clock_rx

* ck drives the delay line at code 0, its code lines held low by the logic's drivers, ckb an equal gate
xline ck z vline 0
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
XMNZ lz z 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
XMPZ lz z vline vline sg13_lv_pmos w=20u l=0.13u ng=1

.control
set num_threads=1

* gain to the squaring stage about the operating point
ac lin 1 1g 1g
let gain = abs(v(xdut.sqin)/v(pad))
echo "gain_1ghz = $&gain"
setplot const

* Run 0 is the squelch, duty and energy transient, whose 50 mV part is also the search's top. The
* runs after it bisect between 2 mV and 50 mV, each a clock from the operating point for 36 ns.
let misses = 0
let bottom = 2e-3
let top = 50e-3
let trial = 0
let run = 0
while run lt 8
  if run = 0
    tran 10p 60n
    set window = 43n
  else
    if run = 1
      let trial = bottom
    else
      let trial = (bottom + top)/2
    end
    alterparam idle = 0
    alterparam slow = 0
    alterparam fast = 0
    alterparam start = 100n
    alterparam switch = 200n
    alterparam trial = $&trial
    reset
    tran 20p 36.2n
    set window = 29n
  end
  let half = v(vrx)[length(v(vrx)) - 1]/2

  * full swing: six rises through 90% and six falls through 10% of the rail, five periods apart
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
  meas tran swing_ck_rise1 when v(ck)=$&upper rise=1 td=$window
  meas tran swing_ck_rise6 when v(ck)=$&upper rise=6 td=$window
  meas tran swing_ck_fall1 when v(ck)=$&lower fall=1 td=$window
  meas tran swing_ck_fall6 when v(ck)=$&lower fall=6 td=$window
  meas tran swing_ckb_rise1 when v(ckb)=$&upper rise=1 td=$window
  meas tran swing_ckb_rise6 when v(ckb)=$&upper rise=6 td=$window
  meas tran swing_ckb_fall1 when v(ckb)=$&lower fall=1 td=$window
  meas tran swing_ckb_fall6 when v(ckb)=$&lower fall=6 td=$window
  let found = (swing_ck_rise1 gt 0) & (swing_ck_rise6 gt 0) & (swing_ck_fall1 gt 0) & (swing_ck_fall6 gt 0)
  let found = found & (swing_ckb_rise1 gt 0) & (swing_ckb_rise6 gt 0) & (swing_ckb_fall1 gt 0) & (swing_ckb_fall6 gt 0)
  let periods = abs(swing_ck_rise6 - swing_ck_rise1 - 5n) + abs(swing_ck_fall6 - swing_ck_fall1 - 5n)
  let periods = periods + abs(swing_ckb_rise6 - swing_ckb_rise1 - 5n) + abs(swing_ckb_fall6 - swing_ckb_fall1 - 5n)
  let pass = found & (periods lt 0.1n)
  let first_edge = vecmin((v(ck) lt half)*time + (v(ck) ge half))
  set pass_text = $&pass

  if run = 0
    * edges of ck and ckb on the idle sine, from 10 ns
    let points = length(time)
    let later = time[1,points - 1]
    let counted = (later gt 10n) & (later le 30.3n)
    let ck_high = v(ck) gt half
    let ckb_high = v(ckb) gt half
    let ck_changes = abs(ck_high[1,points - 1] - ck_high[0,points - 2])*counted
    let ckb_changes = abs(ckb_high[1,points - 1] - ckb_high[0,points - 2])*counted
    let idle_edges_ck = mean(ck_changes)*length(ck_changes)
    let idle_edges_ckb = mean(ckb_changes)*length(ckb_changes)
    let idle_edges = idle_edges_ck + idle_edges_ckb
    let release = -1
    meas tran release when v(ck)=$&half cross=1 td=30.3n
    let release_ns = (release - 30.3n)*1e9
    let run_misses = (release lt 30.3n) + (1 - pass)
    echo idle edges ck $&idle_edges_ck ckb $&idle_edges_ckb, release $&release_ns ns

    * one cycle of each clock, 18 ns and 6 ns after it starts
    let run_duty = 0
    let run_delay = 0
    let run_skew = 0
    let run_energy = 0
    foreach cycle 48.2n 56.2n
      let tpad = -1
      let tpadf = -1
      let tpad2 = -1
      let tck = -1
      let tckf = -1
      let tck2 = -1
      let tckb = -1
      let tckbr = -1
      let tckb2 = -1
      meas tran tpad when v(pad)=0 rise=1 td=$cycle
      meas tran tpadf when v(pad)=0 fall=1 td=$&tpad
      meas tran tpad2 when v(pad)=0 rise=2 td=$cycle
      meas tran tck when v(ck)=half rise=1 td=$&tpad
      meas tran tckf when v(ck)=half fall=1 td=$&tck
      meas tran tck2 when v(ck)=half rise=2 td=$&tpad
      meas tran tckb when v(ckb)=half fall=1 td=$&tpad
      meas tran tckbr when v(ckb)=half rise=1 td=$&tckb
      meas tran tckb2 when v(ckb)=half fall=2 td=$&tpad
      if (tpad < 0) | (tpadf < 0) | (tpad2 < 0) | (tck < 0) | (tckf < 0) | (tck2 < 0) | (tckb < 0) | (tckbr < 0) | (tckb2 < 0)
        let run_misses = run_misses + 1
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

      * a cycle is two bits
      let charge = 0
      meas tran charge integ i(vsupply_rx) from=$&tpad to=$&tpad2
      let energy = -charge*v(vdd_rx)[length(v(vdd_rx)) - 1]/2*1e12
      echo cycle from $cycle, duty error ck $&ck_error ckb $&ckb_error ps, delay $&delay ps, skew $&skew ps, energy $&energy pJ per bit
      if worst > run_duty
        let run_duty = worst
      end
      if delay > run_delay
        let run_delay = delay
      end
      if skew > run_skew
        let run_skew = skew
      end
      if energy > run_energy
        let run_energy = energy
      end
    end

    * shell variables carry the figures past the plots of the search
    set idle_edges_text = $&idle_edges
    set release_text = $&release_ns
    set run_misses_text = $&run_misses
    set duty_text = $&run_duty
    set delay_text = $&run_delay
    set skew_text = $&run_skew
    set energy_text = $&run_energy
    setplot const
    let misses = misses + $run_misses_text
    let duty_max = $duty_text
    let delay_max = $delay_text
    let skew_max = $skew_text
    let energy_max = $energy_text
  else
    let trial_mv = trial*1e3
    echo amplitude $&trial_mv mV, full swing $&pass, first edge of ck at $&first_edge s
    setplot const

    * a pass at the bottom ends the search and is counted as a missed edge
    if run = 1
      if $pass_text = 1
        let misses = misses + 1
        let top = bottom
        break
      end
    else
      if $pass_text = 1
        let top = trial
      else
        let bottom = trial
      end
    end
  end
  let run = run + 1
end
let min_clock_mv = top*1e3
let held_mv = bottom*1e3

echo "missed_edges = $&misses"
echo "duty_error_ps = $&duty_max"
echo "delay_ps = $&delay_max"
echo "skew_ps = $&skew_max"
echo "energy_pj = $&energy_max"
echo "min_clock_mv = $&min_clock_mv"
echo "squelch_held_mv = $&held_mv"
echo "idle_edges = $idle_edges_text"
echo "squelch_release_ns = $release_text"
.endc

.end
