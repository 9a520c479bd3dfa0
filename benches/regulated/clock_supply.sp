clock supply start-up, line and load regulation, reference current

* both input supplies come up in 1 ns and step by +10 mV at 60 ns, and the dc values give the operating point
vrx vdd_rx 0 dc {vdd} pwl(0 0 1n {vdd} 60n {vdd} 60.1n {vdd + 0.01})
vline vdd_line 0 dc {vdd} pwl(0 0 1n {vdd} 60n {vdd} 60.1n {vdd + 0.01})

xdut vclk_rx vclk_line iref vdd_rx vdd_line 0 clock_supply

* 1 GHz clock through 50 ohm, 50 ps edges, at the level of the rails
vclock clock 0 pulse(0 1 0.5n 50p 50p 450p 1n)
rclock clock clock_in 50
xcw_clock clock_in 0 cparasitic c=5f

* both loads stop at 82 ns and start again at 100 ns, each change while the clock is low
venable enable 0 pwl(0 1 81.6n 1 81.65n 0 99.6n 0 99.65n 1)
renable enable enable_in 50

* rx load
* clock_rx draws about 0.2 mA of class-A bias, which 5 kOhm of rppd stands in for, and about 0.25 mA
* more in its squaring stages and output inverters, which a gated chain into 200 fF of wire draws
vsense_rx vclk_rx load_rx 0
xrbias_rx load_rx 0 0 rppd w=0.5u l=9.5u
xgate_rx rx1 clock_in enable_in load_rx 0 sg13g2_nand2_1
xinv_rx1 rx2 rx1 load_rx 0 sg13g2_inv_4
xinv_rx2 rx3 rx2 load_rx 0 sg13g2_inv_16
xcw_rx rx3 0 cparasitic c=200f

* line load
* 34 stages of the delay line with their load units and the duty corrector switch about 0.65 pF a cycle
vsense_line vclk_line load_line 0
xgate_line line1 clock_in enable_in load_line 0 sg13g2_nand2_1
xinv_line1 line2 line1 load_line 0 sg13g2_inv_4
xinv_line2 line3 line2 load_line 0 sg13g2_inv_16
xcw_line line3 0 cparasitic c=600f

* clock_rx's diode-connected bias pmos, through an ammeter
vsense_iref iref_diode iref 0
xmiref iref_diode iref_diode vclk_rx vclk_rx sg13_lv_pmos w=1u l=0.13u ng=1

.control
set num_threads=1
option klu

* operating point under klu
op
let op_rx = v(vclk_rx)
let op_line = v(vclk_line)
echo "op_vclk_rx_v = $&op_rx"
echo "op_vclk_line_v = $&op_line"

tran 5p 120n

* rail averages over each clock period
let periods = 119
let average_rx = vector(periods)
let average_line = vector(periods)
let k = 0
while k < periods
  let t1 = k*1n + 0.5n
  let t2 = t1 + 1n
  meas tran cycle_rx avg v(vclk_rx) from=$&t1 to=$&t2
  meas tran cycle_line avg v(vclk_line) from=$&t1 to=$&t2
  let average_rx[k] = cycle_rx
  let average_line[k] = cycle_line
  let k = k + 1
end

* settled values before the step, after it, and after the load restarts
meas tran final_rx avg v(vclk_rx) from=55.5n to=59.5n
meas tran final_line avg v(vclk_line) from=55.5n to=59.5n
meas tran stepped_rx avg v(vclk_rx) from=75.5n to=79.5n
meas tran stepped_line avg v(vclk_line) from=75.5n to=79.5n
meas tran restarted_rx avg v(vclk_rx) from=114.5n to=118.5n
meas tran restarted_line avg v(vclk_line) from=114.5n to=118.5n
meas tran iref_before avg i(vsense_iref) from=55.5n to=59.5n
meas tran iref_after avg i(vsense_iref) from=75.5n to=79.5n
meas tran supply_rx avg i(vrx) from=55.5n to=59.5n
meas tran load_rx avg i(vsense_rx) from=55.5n to=59.5n
meas tran load_line avg i(vsense_line) from=55.5n to=59.5n
meas tran iref_node avg v(iref) from=55.5n to=59.5n
meas tran ripple_rx pp v(vclk_rx) from=55.5n to=59.5n
meas tran ripple_line pp v(vclk_line) from=55.5n to=59.5n

* settling after the ramp, from the last period outside 0.5 mV
let settle_ns = 0
let k = 0
while k < 55
  if (abs(average_rx[k] - final_rx) > 0.5m) | (abs(average_line[k] - final_line) > 0.5m)
    let settle_ns = k + 1.5 - 1
  end
  let k = k + 1
end

* load restart at 100 ns, periods from 100.5 ns on
let load_step_mv = 0
let load_settle_ns = 0
let load_ring_mv = 0
let k = 100
while k < periods
  let error_rx = average_rx[k] - restarted_rx
  let error_line = average_line[k] - restarted_line
  if abs(error_rx) > load_step_mv/1000
    let load_step_mv = abs(error_rx)*1000
  end
  if abs(error_line) > load_step_mv/1000
    let load_step_mv = abs(error_line)*1000
  end
  if (abs(error_rx) > 0.5m) | (abs(error_line) > 0.5m)
    let load_settle_ns = k + 1.5 - 100
  end
  let k = k + 1
end

* overshoot past the restarted value, which a ringing loop shows
let side_rx = 1
let side_line = 1
if average_rx[100] < restarted_rx
  let side_rx = -1
end
if average_line[100] < restarted_line
  let side_line = -1
end
let k = 100
while k < periods
  let over_rx = (average_rx[k] - restarted_rx)*side_rx
  let over_line = (average_line[k] - restarted_line)*side_line
  if -over_rx*1000 > load_ring_mv
    let load_ring_mv = -over_rx*1000
  end
  if -over_line*1000 > load_ring_mv
    let load_ring_mv = -over_line*1000
  end
  let k = k + 1
end

let vclk_rx_v = final_rx
let vclk_line_v = final_line
let dropout_rx_mv = (v(vdd_rx)[length(v(vdd_rx)) - 1] - 0.01 - final_rx)*1000
let dropout_line_mv = (v(vdd_line)[length(v(vdd_line)) - 1] - 0.01 - final_line)*1000
let line_reg_rx_mv = (stepped_rx - final_rx)*1000
let line_reg_line_mv = (stepped_line - final_line)*1000
let iref_ua = iref_before*1e6
let iref_line_reg_pct = (iref_after - iref_before)/iref_before*100
let quiescent_ua = (-supply_rx - load_rx)*1e6
let load_rx_ua = load_rx*1e6
let load_line_ua = load_line*1e6
let iref_node_v = iref_node
let stopped_rx_mv = (average_rx[98] - final_rx)*1000
let stopped_line_mv = (average_line[98] - final_line)*1000

echo "vclk_rx_v = $&vclk_rx_v"
echo "vclk_line_v = $&vclk_line_v"
echo "dropout_rx_mv = $&dropout_rx_mv"
echo "dropout_line_mv = $&dropout_line_mv"
echo "line_reg_rx_mv = $&line_reg_rx_mv"
echo "line_reg_line_mv = $&line_reg_line_mv"
echo "settle_ns = $&settle_ns"
echo "load_step_mv = $&load_step_mv"
echo "load_settle_ns = $&load_settle_ns"
echo "load_ring_mv = $&load_ring_mv"
echo "stopped_rx_mv = $&stopped_rx_mv"
echo "stopped_line_mv = $&stopped_line_mv"
echo "iref_ua = $&iref_ua"
echo "iref_node_v = $&iref_node_v"
echo "iref_line_reg_pct = $&iref_line_reg_pct"
echo "quiescent_ua = $&quiescent_ua"
let ripple_rx_mv = ripple_rx*1000
let ripple_line_mv = ripple_line*1000
echo "ripple_rx_mv = $&ripple_rx_mv"
echo "ripple_line_mv = $&ripple_line_mv"
echo "load_rx_ua = $&load_rx_ua"
echo "load_line_ua = $&load_line_ua"
.endc

.end
