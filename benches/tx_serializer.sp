tx_serializer prbs7 through tx_clkgen, and the capture window of its inputs

* set from a first run to the power-up phase of ck250
.param low_delay=0 high_delay=0
.param sweep_low_delay=0 sweep_high_delay=0 sweep_low_delay_odd=0 sweep_high_delay_odd=0
.param sweep_width=4n sweep_period=8n

vring vdd_ring 0 pwl(0 0 2n {vdd})
vserial vdd_serial 0 pwl(0 0 2n {vdd})
vdriver vdd_driver 0 pwl(0 0 2n {vdd})
vswing swing 0 pwl(0 0 2n {vswing})

vclock clock_source 0 pulse(0 {vdd} 3n 50p 50p 200p 500p)
rclock clock_source ck2g 50

* prbs7 words, bit 8n+i on d(i), each half launched after its own edge of ck250
vd0 data0 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0) td={low_delay}
vd1 data1 0 pwl(0 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0 21n 0 21.05n {vdd} 25n {vdd} 25.05n 0 37n 0 37.05n {vdd} 45n {vdd} 45.05n 0) td={low_delay}
vd2 data2 0 pwl(0 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0 21n 0 21.05n {vdd} 29n {vdd} 29.05n 0 37n 0 37.05n {vdd} 45n {vdd} 45.05n 0) td={low_delay}
vd3 data3 0 pwl(0 0 9n 0 9.05n {vdd} 29n {vdd} 29.05n 0 33n 0 33.05n {vdd} 37n {vdd} 37.05n 0) td={low_delay}
vd4 data4 0 pwl(0 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0 25n 0 25.05n {vdd} 29n {vdd} 29.05n 0 37n 0 37.05n {vdd} 45n {vdd} 45.05n 0) td={high_delay}
vd5 data5 0 pwl(0 0 5n 0 5.05n {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 33n {vdd} 33.05n 0 37n 0 37.05n {vdd} 45n {vdd} 45.05n 0) td={high_delay}
vd6 data6 0 pwl(0 0 5n 0 5.05n {vdd} 9n {vdd} 9.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 25n 0 25.05n {vdd} 37n {vdd} 37.05n 0 41n 0 41.05n {vdd} 45n {vdd} 45.05n 0) td={high_delay}
vd7 data7 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0 21n 0 21.05n {vdd} 25n {vdd} 25.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 37n 0 37.05n {vdd} 45n {vdd} 45.05n 0) td={high_delay}

* capture sweep after the words, in series with them
* every bit toggles once a word, one step later against its capture edge each word. odd bits
* start a word later, so at every offset one bit of each half rises and one falls
vs0 sweep0 data0 pulse(0 {vdd} {sweep_low_delay} 50p 50p {sweep_width} {sweep_period})
vs1 sweep1 data1 pulse(0 {vdd} {sweep_low_delay_odd} 50p 50p {sweep_width} {sweep_period})
vs2 sweep2 data2 pulse(0 {vdd} {sweep_low_delay} 50p 50p {sweep_width} {sweep_period})
vs3 sweep3 data3 pulse(0 {vdd} {sweep_low_delay_odd} 50p 50p {sweep_width} {sweep_period})
vs4 sweep4 data4 pulse(0 {vdd} {sweep_high_delay} 50p 50p {sweep_width} {sweep_period})
vs5 sweep5 data5 pulse(0 {vdd} {sweep_high_delay_odd} 50p 50p {sweep_width} {sweep_period})
vs6 sweep6 data6 pulse(0 {vdd} {sweep_high_delay} 50p 50p {sweep_width} {sweep_period})
vs7 sweep7 data7 pulse(0 {vdd} {sweep_high_delay_odd} 50p 50p {sweep_width} {sweep_period})
rd0 sweep0 d0 50
rd1 sweep1 d1 50
rd2 sweep2 d2 50
rd3 sweep3 d3 50
rd4 sweep4 d4 50
rd5 sweep5 d5 50
rd6 sweep6 d6 50
rd7 sweep7 d7 50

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

* the logic's flops put their output about 0.25 ns after the edge at slow and 0.1 ns at fast,
* and the later figure is used at every corner
let launch_delay = 250p
let sweep_first = -195p
let sweep_step = 15p
let sweep_words = 20
let word_time = 4n + sweep_step

* ck250 edges after power-up
tran 5p 15n 0 25p uic
let start = -1
let start_fall = -1
meas tran supply find v(vdd_ring) at=6n
let half = supply/2
meas tran start when v(ck250)=$&half rise=1 td=7n
meas tran start_fall when v(ck250)=$&half fall=1 td=$&start
let missing = 0
if start lt 0
  let missing = 1
  let start = 7n
end
if start_fall lt start
  let missing = missing + 1
  let start_fall = start + 2n
end
let phase = start - 4n*floor(start/4n)
let high_time = start_fall - start

* word n launched on rising edge n (low half) and falling edge n (high half)
let low_delay = phase + launch_delay - 1n
let high_delay = phase + high_time + launch_delay - 1n
if low_delay lt 0
  let low_delay = low_delay + 4n
  let high_delay = high_delay + 4n
end

* the sweep's first rising edge, past the last word
let sweep_start = phase + 52n
let sweep_high_delay = sweep_start + sweep_first - 25p
let sweep_low_delay = sweep_high_delay + high_time
let sweep_high_delay_odd = sweep_high_delay + word_time
let sweep_low_delay_odd = sweep_low_delay + word_time
let sweep_width = word_time - 50p
let sweep_period = 2*word_time
let stop = sweep_start + (sweep_words + 1)*4n + 2n
alterparam low_delay = $&low_delay
alterparam high_delay = $&high_delay
alterparam sweep_low_delay = $&sweep_low_delay
alterparam sweep_high_delay = $&sweep_high_delay
alterparam sweep_low_delay_odd = $&sweep_low_delay_odd
alterparam sweep_high_delay_odd = $&sweep_high_delay_odd
alterparam sweep_width = $&sweep_width
alterparam sweep_period = $&sweep_period

* vectors of this run are gone after the next one, so keep what is needed as text
set startup_missing = $&missing
set low_first = $&sweep_low_delay
set high_first = $&sweep_high_delay
set stop_time = $&stop
reset

tran 5p $stop_time 0 25p uic
let missing = $startup_missing
meas tran supply find v(vdd_serial) at=30n
let half = supply/2

compose sent values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1

* sample each drive window at its middle, in line order
let windows = 64
let got = vector(64)
let start = -1
meas tran start when v(ck250)=$&half rise=1 td=7n
if start lt 0
  let missing = missing + 1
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
while offset lt 48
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

* distance of every word change at the pins from the edges that take its half
let word_setup = 4n
let word_hold = 4n
let bit = 0
while bit lt 8
  if bit lt 4
    set edge = fall
  else
    set edge = rise
  end
  let count = 1
  let crossing = 0
  while crossing lt 44n
    let crossing = -1
    meas tran crossing when v(d$&bit)=$&half cross=$&count td=14n
    if crossing lt 0
      let missing = missing + 1
      let crossing = 44n
    end
    if crossing lt 44n
      let taken = -1
      let earlier = -1
      let look = crossing - 4n
      meas tran taken when v(ck250)=$&half $edge=1 td=$&crossing
      meas tran earlier when v(ck250)=$&half $edge=1 td=$&look
      if taken - crossing lt word_setup
        let word_setup = taken - crossing
      end
      if crossing - earlier lt word_hold
        let word_hold = crossing - earlier
      end
    end
    let count = count + 1
  end
  let bit = bit + 1
end

* capture sweep, each bit read at its own flop 1.5 ns after the edge
* setup is the last offset before the edge that is still taken, scanning from the early side,
* and hold the first offset after it that is no longer taken, scanning from the late side
let setup = vector(8)
let hold = vector(8)
let offsets = vector(sweep_words)
let taken_new = vector(sweep_words)
let taken_old = vector(sweep_words)
let bit = 0
while bit lt 8
  if bit lt 4
    set edge = fall
    let node = bit
    let first = $low_first + 25p
  else
    set edge = rise
    let node = bit - 4
    let first = $high_first + 25p
  end
  if (bit - 2*floor(bit/2)) eq 1
    let first = first + word_time
  end
  let k = 0
  while k lt sweep_words
    let crossing = -1
    let capture = -1
    let look = first + k*word_time - 1n
    meas tran crossing when v(d$&bit)=$&half cross=1 td=$&look
    let look = crossing - 2n
    meas tran capture when v(ck250)=$&half $edge=1 td=$&look
    if crossing lt 0 or capture lt 0
      let missing = missing + 1
    end
    let after = crossing + 1n
    let before = crossing - 1n
    let read = capture + 1.5n
    meas tran new find v(d$&bit) at=$&after
    meas tran old find v(d$&bit) at=$&before
    if bit lt 4
      meas tran held find v(xdut.low$&node) at=$&read
    else
      meas tran held find v(xdut.high$&node) at=$&read
    end
    if (new gt half) eq (old gt half)
      let missing = missing + 1
    end
    let offsets[k] = crossing - capture
    let taken_new[k] = (held gt half) eq (new gt half)
    let taken_old[k] = (held gt half) eq (old gt half)
    let k = k + 1
  end

  let k = 0
  while k lt sweep_words
    if taken_new[k] eq 0
      break
    end
    let k = k + 1
  end
  if k eq 0 or k eq sweep_words
    let missing = missing + 1
    let setup[bit] = 1
  else
    let setup[bit] = -offsets[k - 1]
  end

  let k = sweep_words - 1
  while k ge 0
    if taken_old[k] eq 0
      break
    end
    let k = k - 1
  end
  if k lt 0 or k eq sweep_words - 1
    let missing = missing + 1
    let hold[bit] = 1
  else
    let hold[bit] = offsets[k + 1]
  end
  let bit = bit + 1
end

* worse bit of each half
let setup_low = vecmax(setup[0,3])
let setup_high = vecmax(setup[4,7])
let hold_low = vecmax(hold[0,3])
let hold_high = vecmax(hold[4,7])

* energy over four words, 32 bits at 2 Gb/s
meas tran charge_serial integ i(vserial) from=24n to=40n
meas tran charge_ring integ i(vring) from=24n to=40n
let energy_serial = -charge_serial*supply/32*1e12
let energy_tx = -(charge_serial + charge_ring)*supply/32*1e12

let margin_ps = margin*1e12
let word_setup_ps = word_setup*1e12
let word_hold_ps = word_hold*1e12
let setup_low_ps = setup_low*1e12
let setup_high_ps = setup_high*1e12
let hold_low_ps = hold_low*1e12
let hold_high_ps = hold_high*1e12
let setup_ps = vecmax(setup)*1e12
let hold_ps = vecmax(hold)*1e12
let step_ps = sweep_step*1e12
echo "errors = $&errors"
echo "bits = $&windows"
echo "window_setup_margin_ps = $&margin_ps"
echo "word_setup_ps = $&word_setup_ps"
echo "word_hold_ps = $&word_hold_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "setup_low_ps = $&setup_low_ps"
echo "setup_high_ps = $&setup_high_ps"
echo "hold_low_ps = $&hold_low_ps"
echo "hold_high_ps = $&hold_high_ps"
echo "sweep_step_ps = $&step_ps"
echo "energy_serializer_pj_per_bit = $&energy_serial"
echo "energy_tx_pj_per_bit = $&energy_tx"
echo "missing_edges = $&missing"
.endc
.end
