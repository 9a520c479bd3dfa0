tx_clkgen phases from power-up

* supplies ramp from zero so the ring starts from whatever state it powers up in
vring vdd_ring 0 pwl(0 0 2n {vdd})
vserial vdd_serial 0 pwl(0 0 2n {vdd})
vdriver vdd_driver 0 pwl(0 0 2n {vdd})
vswing swing 0 pwl(0 0 2n {vswing})

vclock clock_source 0 pulse(0 {vdd} 3n 50p 50p 200p 500p)
rclock clock_source ck2g 50

xdut ck2g ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 vdd_ring 0 tx_clkgen

* next stages
xserializer 0 0 0 0 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 s0 s1 s2 s3 vdd_serial 0 tx_serializer
xword0 word0 ck250 0 vdd_serial vdd_serial 0 sg13g2_dfrbpq_1
xword1 word1 ck250 0 vdd_serial vdd_serial 0 sg13g2_dfrbpq_1

* drivers on a 50 ohm line, estimate of the channel
xdata s0 s1 s2 s3 ph0 ph2 ph4 ph6 vdd_driver pad_data swing vdd_driver 0 gr_driver
xclock vdd_driver 0 vdd_driver 0 ph1 ph3 ph5 ph7 vdd_driver pad_clock swing vdd_driver 0 gr_driver
xpad_data pad_data vdd_driver 0 pad_esd
xpad_clock pad_clock vdd_driver 0 pad_esd
rline_data pad_data 0 50
rline_clock pad_clock 0 50

* phase routes across the two drivers, wire estimate
cw_ph0 ph0 0 25f
cw_ph1 ph1 0 25f
cw_ph2 ph2 0 25f
cw_ph3 ph3 0 25f
cw_ph4 ph4 0 25f
cw_ph5 ph5 0 25f
cw_ph6 ph6 0 25f
cw_ph7 ph7 0 25f

.control
set num_threads=1
tran 5p 38n 0 25p uic

meas tran supply find v(vdd_ring) at=30n
let half = supply/2
let worst = 0
let duty_low = 100
let duty_high = 0
let missing = 0

* rising edges in ring order over eight periods
* checking starts 3 ns after the first clock edge, so a slow or wrong start-up shows as a spacing error
let edge = -1
meas tran edge when v(ph7)=$&half rise=1 td=6n
if edge lt 0
  let missing = missing + 1
end
let previous = edge
let cycle = 0
while cycle lt 8
  foreach k 0 1 2 3 4 5 6 7
    let edge = -1
    meas tran edge when v(ph$k)=$&half rise=1 td=$&previous
    let fall = -1
    meas tran fall when v(ph$k)=$&half fall=1 td=$&edge
    if edge lt 0
      let missing = missing + 1
    end
    if fall lt 0
      let missing = missing + 1
    end
    let error = abs(edge - previous - 250p)
    if error gt worst
      let worst = error
    end
    let duty = 100*(fall - edge)/2n
    if duty lt duty_low
      let duty_low = duty
    end
    if duty gt duty_high
      let duty_high = duty
    end
    let previous = edge
  end
  let cycle = cycle + 1
end

* word clock
let first = -1
let second = -1
meas tran first when v(ck250)=$&half rise=1 td=22n
meas tran second when v(ck250)=$&half rise=2 td=22n
if first lt 0
  let missing = missing + 1
end
if second lt 0
  let missing = missing + 1
end
let ck250_period = (second - first)*1e9

* energy over four words, 32 bits at 2 Gb/s
meas tran charge integ i(vring) from=22n to=38n
let energy = -charge*supply/32*1e12

let phase_error = worst*1e12
let duty_error = max(abs(duty_low - 50), abs(duty_high - 50))
echo "phase_error_max_ps = $&phase_error"
echo "duty_min_pct = $&duty_low"
echo "duty_max_pct = $&duty_high"
echo "duty_error_pct = $&duty_error"
echo "ck250_period_ns = $&ck250_period"
echo "energy_clkgen_pj_per_bit = $&energy"
echo "missing_edges = $&missing"
.endc
.end
