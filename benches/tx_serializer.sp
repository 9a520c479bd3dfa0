tx_serializer prbs7 through tx_clkgen

* word_phase is set by a first run to the power-up phase of ck250, so each
* word reaches d0..d7 1 ns after a rising edge of ck250
.param word_phase=0

vring vdd_ring 0 pwl(0 0 2n {vdd})
vserial vdd_serial 0 pwl(0 0 2n {vdd})
vdriver vdd_driver 0 pwl(0 0 2n {vdd})
vswing swing 0 pwl(0 0 2n {vswing})

vclock clock_source 0 pulse(0 {vdd} 3n 50p 50p 200p 500p)
rclock clock_source ck2g 50

* prbs7 words, bit 8n+i on d(i)
vd0 data0 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 53n 0 53.05n {vdd}) td={word_phase}
rd0 data0 d0 50
vd1 data1 0 pwl(0 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0 21n 0 21.05n {vdd} 25n {vdd} 25.05n 0 37n 0 37.05n {vdd} 53n {vdd} 53.05n 0) td={word_phase}
rd1 data1 d1 50
vd2 data2 0 pwl(0 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0 21n 0 21.05n {vdd} 29n {vdd} 29.05n 0 37n 0 37.05n {vdd} 49n {vdd} 49.05n 0 53n 0 53.05n {vdd}) td={word_phase}
rd2 data2 d2 50
vd3 data3 0 pwl(0 0 9n 0 9.05n {vdd} 29n {vdd} 29.05n 0 33n 0 33.05n {vdd} 37n {vdd} 37.05n 0 53n 0 53.05n {vdd}) td={word_phase}
rd3 data3 d3 50
vd4 data4 0 pwl(0 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0 25n 0 25.05n {vdd} 29n {vdd} 29.05n 0 37n 0 37.05n {vdd} 45n {vdd} 45.05n 0 49n 0 49.05n {vdd}) td={word_phase}
rd4 data4 d4 50
vd5 data5 0 pwl(0 0 5n 0 5.05n {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 33n {vdd} 33.05n 0 37n 0 37.05n {vdd} 45n {vdd} 45.05n 0) td={word_phase}
rd5 data5 d5 50
vd6 data6 0 pwl(0 0 5n 0 5.05n {vdd} 9n {vdd} 9.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 25n 0 25.05n {vdd} 37n {vdd} 37.05n 0 41n 0 41.05n {vdd} 53n {vdd} 53.05n 0) td={word_phase}
rd6 data6 d6 50
vd7 data7 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0 21n 0 21.05n {vdd} 25n {vdd} 25.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 37n 0 37.05n {vdd}) td={word_phase}
rd7 data7 d7 50

xclkgen ck2g ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 vdd_ring 0 tx_clkgen
xdut d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 s0 s1 s2 s3 vdd_serial 0 tx_serializer

* word logic on ck250
xword0 word0 ck250 0 vdd_serial vdd_serial 0 sg13g2_dfrbpq_1
xword1 word1 ck250 0 vdd_serial vdd_serial 0 sg13g2_dfrbpq_1

* drivers on a 50 ohm line, estimate of the channel
xdata s0 s1 s2 s3 ph0 ph2 ph4 ph6 vdd_driver pad_data swing vdd_driver 0 gr_driver
xclock vdd_driver 0 vdd_driver 0 ph1 ph3 ph5 ph7 vdd_driver pad_clock swing vdd_driver 0 gr_driver
xpad_data pad_data vdd_driver 0 pad_esd
xpad_clock pad_clock vdd_driver 0 pad_esd
rline_data pad_data 0 50
rline_clock pad_clock 0 50

* routes as in the lane
xcw_ck2g ck2g 0 cparasitic c=10f
xcw_ck250 ck250 0 cparasitic c=30f
xcw_ph0 ph0 0 cparasitic c=25f
xcw_ph1 ph1 0 cparasitic c=25f
xcw_ph2 ph2 0 cparasitic c=25f
xcw_ph3 ph3 0 cparasitic c=25f
xcw_ph4 ph4 0 cparasitic c=25f
xcw_ph5 ph5 0 cparasitic c=25f
xcw_ph6 ph6 0 cparasitic c=25f
xcw_ph7 ph7 0 cparasitic c=25f
xcw_d0 d0 0 cparasitic c=20f
xcw_d1 d1 0 cparasitic c=20f
xcw_d2 d2 0 cparasitic c=20f
xcw_d3 d3 0 cparasitic c=20f
xcw_d4 d4 0 cparasitic c=20f
xcw_d5 d5 0 cparasitic c=20f
xcw_d6 d6 0 cparasitic c=20f
xcw_d7 d7 0 cparasitic c=20f
xcw_s0 s0 0 cparasitic c=10f
xcw_s1 s1 0 cparasitic c=10f
xcw_s2 s2 0 cparasitic c=10f
xcw_s3 s3 0 cparasitic c=10f

.control
set num_threads=1

* ck250 phase after power-up
tran 5p 12n 0 25p uic
let start = -1
meas tran start when v(ck250)=0.5 rise=1 td=7n
let phase = start - 4n*floor(start/4n)
if start lt 0
  let phase = 0
end
alterparam word_phase = $&phase
reset

tran 5p 48n 0 25p uic
meas tran supply find v(vdd_serial) at=30n
let half = supply/2

compose sent values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1

* sample each drive window at its middle, in line order
let windows = 64
let got = vector(64)
let missing = 0
let start = -1
meas tran start when v(ck250)=$&half rise=1 td=7n
if start lt 0
  let missing = 1
end
let margin = 1
let previous = -1
meas tran previous when v(ph6)=$&half rise=1 td=12n
if previous lt 0
  let missing = missing + 1
end
let window = 0
while window lt windows
  let cap = window - 4*floor(window/4)
  let launch_phase = 2*cap
  let open_phase = 2*cap + 2 - 8*floor((2*cap + 2)/8)
  let launch = -1
  let open = -1
  meas tran launch when v(ph$&launch_phase)=$&half rise=1 td=$&previous
  meas tran open when v(ph$&open_phase)=$&half rise=1 td=$&launch
  if launch lt 0
    let missing = missing + 1
  end
  if open lt 0
    let missing = missing + 1
  end
  let sample = open + 250p
  meas tran before find v(s$&cap) at=$&launch
  meas tran level find v(s$&cap) at=$&sample
  let got[window] = level gt half
  if (before gt half) ne (level gt half)
    meas tran change when v(s$&cap)=$&half cross=1 td=$&launch
    if open - change lt margin
      let margin = open - change
    end
  end
  let previous = launch
  let window = window + 1
end

* errors at the best word alignment, s(k) carrying d(k) and d(k+4)
let errors = windows
let offset = 0
while offset lt 41
  let count = 0
  let window = 0
  while window lt windows
    if got[window] ne sent[window + offset]
      let count = count + 1
    end
    let window = window + 1
  end
  if count lt errors
    let errors = count
  end
  let offset = offset + 4
end

* energy over four words, 32 bits at 2 Gb/s
meas tran charge_serial integ i(vserial) from=24n to=40n
meas tran charge_ring integ i(vring) from=24n to=40n
let energy_serial = -charge_serial*supply/32*1e12
let energy_tx = -(charge_serial + charge_ring)*supply/32*1e12

let margin_ps = margin*1e12
echo "errors = $&errors"
echo "bits = $&windows"
echo "window_setup_margin_ps = $&margin_ps"
echo "energy_serializer_pj_per_bit = $&energy_serial"
echo "energy_tx_pj_per_bit = $&energy_tx"
echo "missing_edges = $&missing"
.endc
.end
