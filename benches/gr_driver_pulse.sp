gr_driver lone one into the long channel

.include $ROOT/benches/channel_long_clock.spice

vdd vdd 0 {vdd}

* phases p0..p3 = ph0 ph2 ph4 ph6, 500 MHz, 50 ohm and 50 ps edges
vph0 ph0src 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
vph2 ph2src 0 pulse(0 {vdd} 1.5n 50p 50p 950p 2n)
vph4 ph4src 0 pulse(0 {vdd} 2n 50p 50p 950p 2n)
vph6 ph6src 0 pulse(0 {vdd} 2.5n 50p 50p 950p 2n)
Rph0 ph0src p0 50
Rph2 ph2src p1 50
Rph4 ph4src p2 50
Rph6 ph6src p3 50

* static inputs, separate for each instance so gate kickback stays local
Rlow 0 low 50
Ren vdd en 50
Ropenhigh vdd openhigh 50
Ropenlow 0 openlow 50
Ropenen vdd openen 50
Rmixhigh vdd mixhigh 50
Rmixlow 0 mixlow 50
Rmixen vdd mixen 50
Rtermen vdd termen 50
Rmixtermen vdd mixtermen 50

* lone one on capacitor 1, bit 49
* s1 follows p1's rising edge at 25.5 ns by 100 ps and holds for 2 ns
vone onesrc 0 pwl(0 0 25.6n 0 25.65n {vdd} 27.6n {vdd} 27.65n 0)
Rone onesrc one 50

* driver under test into the long channel
vdd_pulse vdd_pulse 0 {vdd}
vsw_pulse vsw_pulse 0 {vswing}
Xdut low one low low p0 p1 p2 p3 en drive vsw_pulse vdd_pulse 0 gr_driver
vprobe drive near 0
Xnear near vdd 0 pad_esd
Xlong near far channel_long_clock
Xfar far vdd 0 pad_esd
Xterm far termen term_ground rx_term
vterm term_ground 0 0

* same driver into a high impedance, ones on capacitors 0 and 1
vdd_open vdd_open 0 {vdd}
vsw_open vsw_open 0 {vswing}
Xopen openhigh openhigh openlow openlow p0 p1 p2 p3 openen open vsw_open vdd_open 0 gr_driver
Xopenpad open vdd 0 pad_esd

* 1100 stream into the long channel for energy and source resistance
vdd_mix vdd_mix 0 {vdd}
vsw_mix vsw_mix 0 {vswing}
Xmix mixhigh mixhigh mixlow mixlow p0 p1 p2 p3 mixen mixdrive vsw_mix vdd_mix 0 gr_driver
vmixprobe mixdrive mixnear 0
Xmixnear mixnear vdd 0 pad_esd
Xmixlong mixnear mixfar channel_long_clock
Xmixfar mixfar vdd 0 pad_esd
Xmixterm mixfar mixtermen 0 rx_term

.control
set num_threads=1
tran 2p 40n 0 5p

* meas output goes to /dev/null so that only the figures at the end are printed
let half = v(vdd)[0]/2
* 25 mm at 6.5 ps/mm
let delay = 162.5e-12
let failed = 0

* steady zero, capacitor 0, cycle 10
let zero_on = -1
let zero_off = -1
meas tran zero_on when v(xdut.xslot0.gzero)=$&half rise=1 td=21n > /dev/null
meas tran zero_off when v(xdut.xslot0.gzero)=$&half fall=1 td=21n > /dev/null
if zero_on < 0 or zero_off < zero_on
  let failed = failed + 1
end
let zero_mid = (zero_on + zero_off)/2
let zero_far = zero_mid + delay
let cap = v(xdut.xslot0.top) - v(xdut.xslot0.bot)
meas tran cap_start find cap at=$&zero_on > /dev/null
meas tran cap_mid find cap at=$&zero_mid > /dev/null
meas tran far_zero find v(far) at=$&zero_far > /dev/null
meas tran term_current find i(vterm) at=$&zero_far > /dev/null

* lone one, capacitor 1, cycle 12
let one_on = -1
let one_off = -1
meas tran one_on when v(xdut.xslot1.gtopline)=$&half rise=1 td=25.5n > /dev/null
meas tran one_off when v(xdut.xslot1.gtopline)=$&half fall=1 td=25.5n > /dev/null
if one_on < 0 or one_off < one_on
  let failed = failed + 1
end
let window_start = one_on + delay - 250e-12
let window_stop = one_off + delay + 500e-12
meas tran far_max max v(far) from=$&window_start to=$&window_stop > /dev/null

* open circuit, capacitor 0 sends a one and capacitor 2 a zero, cycle 10
let open_one_on = -1
let open_one_off = -1
let open_zero_on = -1
let open_zero_off = -1
meas tran open_one_on when v(xopen.xslot0.gtopline)=$&half rise=1 td=21n > /dev/null
meas tran open_one_off when v(xopen.xslot0.gtopline)=$&half fall=1 td=21n > /dev/null
meas tran open_zero_on when v(xopen.xslot2.gzero)=$&half rise=1 td=22n > /dev/null
meas tran open_zero_off when v(xopen.xslot2.gzero)=$&half fall=1 td=22n > /dev/null
if open_one_on < 0 or open_one_off < open_one_on or open_zero_on < 0 or open_zero_off < open_zero_on
  let failed = failed + 1
end
let open_one_mid = (open_one_on + open_one_off)/2
let open_zero_mid = (open_zero_on + open_zero_off)/2
meas tran open_one find v(open) at=$&open_one_mid > /dev/null
meas tran open_zero find v(open) at=$&open_zero_mid > /dev/null

* source resistance from the driving capacitor, its pad and its current
let mix_one_on = -1
let mix_one_off = -1
let mix_zero_on = -1
let mix_zero_off = -1
meas tran mix_one_on when v(xmix.xslot0.gtopline)=$&half rise=1 td=21n > /dev/null
meas tran mix_one_off when v(xmix.xslot0.gtopline)=$&half fall=1 td=21n > /dev/null
meas tran mix_zero_on when v(xmix.xslot2.gzero)=$&half rise=1 td=22n > /dev/null
meas tran mix_zero_off when v(xmix.xslot2.gzero)=$&half fall=1 td=22n > /dev/null
if mix_one_on < 0 or mix_one_off < mix_one_on or mix_zero_on < 0 or mix_zero_off < mix_zero_on
  let failed = failed + 1
end
let mix_one_mid = (mix_one_on + mix_one_off)/2
let mix_zero_mid = (mix_zero_on + mix_zero_off)/2
let cap_one = v(xmix.xslot0.top) - v(xmix.xslot0.bot)
let cap_zero = v(xmix.xslot2.top) - v(xmix.xslot2.bot)
meas tran one_cap find cap_one at=$&mix_one_mid > /dev/null
meas tran one_pad find v(mixdrive) at=$&mix_one_mid > /dev/null
meas tran one_current find i(vmixprobe) at=$&mix_one_mid > /dev/null
meas tran zero_cap find cap_zero at=$&mix_zero_mid > /dev/null
meas tran zero_pad find v(mixdrive) at=$&mix_zero_mid > /dev/null
meas tran zero_current find i(vmixprobe) at=$&mix_zero_mid > /dev/null

* energy over cycles 8 to 11, 16 bits
let power_vdd = -v(vdd_mix)*i(vdd_mix)
let power_swing = -v(vsw_mix)*i(vsw_mix)
meas tran energy_vdd integ power_vdd from=17n to=25n > /dev/null
meas tran energy_swing integ power_swing from=17n to=25n > /dev/null

if failed > 0
  echo "error: $&failed drive windows not found"
else
  let open_swing_mv = (open_one - open_zero)/2*1e3
  let open_offset_mv = (open_one + open_zero)/2*1e3
  let source_one_ohm = (one_cap - one_pad)/abs(one_current)
  let source_zero_ohm = (zero_cap + zero_pad)/abs(zero_current)
  let dc_level_mv = abs(far_zero)*1e3
  let term_ohm = abs(far_zero/term_current)
  let droop_mv = (cap_start - cap_mid)*abs(far_zero)/cap_mid*1e3
  let pulse_peak_mv = (far_max - far_zero)/2*1e3
  let energy_vdd_pj = energy_vdd/16*1e12
  let energy_swing_pj = energy_swing/16*1e12
  echo "open_swing_mv = $&open_swing_mv"
  echo "open_offset_mv = $&open_offset_mv"
  echo "source_one_ohm = $&source_one_ohm"
  echo "source_zero_ohm = $&source_zero_ohm"
  echo "dc_level_mv = $&dc_level_mv"
  echo "term_ohm = $&term_ohm"
  echo "droop_mv = $&droop_mv"
  echo "pulse_peak_mv = $&pulse_peak_mv"
  echo "energy_vdd_pj = $&energy_vdd_pj"
  echo "energy_swing_pj = $&energy_swing_pj"
end
.endc

.end
