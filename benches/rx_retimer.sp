rx_retimer behind two slicers at +-100 mV and +-20 mV
.param phase=3n

* supplies ramp from zero over 1 ns with uic, as in the lane, because no dc operating point
* of the whole bench is found at ss, 1.14 V, -40 C
Vdut vdut 0 pwl(0 0 1n {vdd})
Vslicer vslicer 0 pwl(0 0 1n {vdd})
Vdemux vdemux 0 pwl(0 0 1n {vdd})
Vclock vclock 0 pwl(0 0 1n {vdd})

* clock through the delay line at code 0
Vclk clkgen 0 PULSE(0 {vdd} 1n 50p 50p 450p 1n)
Rclk clkgen clk 50
Xdelay clk ck ckb row0 row1 row2 row3 row4 row5 row6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ vclock 0 delay_line
Xcwck ck 0 cparasitic c=15f
Xcwckb ckb 0 cparasitic c=15f

* code 0 from the logic's drivers
Vcode code 0 dc 0
Rrow0 code row0 1k
Rrow1 code row1 1k
Rrow2 code row2 1k
Rrow3 code row3 1k
Rrow4 code row4 1k
Rrow5 code row5 1k
Rrow6 code row6 1k
Rfine0 code fine0 1k
Rfine1 code fine1 1k
Rfine2 code fine2 1k
Rfine3 code fine3 1k
Rfine4 code fine4 1k
Rfine5 code fine5 1k
Rfine6 code fine6 1k
Rfine7 code fine7 1k
Rfine8 code fine8 1k
Rfine9 code fine9 1k
Rfine10 code fine10 1k
Rfine11 code fine11 1k
Rfine12 code fine12 1k
Rfine13 code fine13 1k
Rfine14 code fine14 1k

* data, bit j centred phase + j * 500 ps
* 64 bits at +-100 mV, then the same 64 bits at +-20 mV, each with 0011 four times
Vdata datagen 0 PWL(
+ 0p 0.1 475p 0.1 525p -0.1 975p -0.1 1025p -0.1 1475p -0.1 1525p -0.1 1975p -0.1
+ 2025p -0.1 2475p -0.1 2525p -0.1 2975p -0.1 3025p -0.1 3475p -0.1 3525p 0.1 3975p 0.1
+ 4025p -0.1 4475p -0.1 4525p -0.1 4975p -0.1 5025p 0.1 5475p 0.1 5525p 0.1 5975p 0.1
+ 6025p -0.1 6475p -0.1 6525p -0.1 6975p -0.1 7025p 0.1 7475p 0.1 7525p 0.1 7975p 0.1
+ 8025p -0.1 8475p -0.1 8525p -0.1 8975p -0.1 9025p 0.1 9475p 0.1 9525p 0.1 9975p 0.1
+ 10025p -0.1 10475p -0.1 10525p -0.1 10975p -0.1 11025p 0.1 11475p 0.1 11525p 0.1 11975p 0.1
+ 12025p -0.1 12475p -0.1 12525p -0.1 12975p -0.1 13025p -0.1 13475p -0.1 13525p -0.1 13975p -0.1
+ 14025p -0.1 14475p -0.1 14525p 0.1 14975p 0.1 15025p 0.1 15475p 0.1 15525p -0.1 15975p -0.1
+ 16025p -0.1 16475p -0.1 16525p -0.1 16975p -0.1 17025p -0.1 17475p -0.1 17525p 0.1 17975p 0.1
+ 18025p -0.1 18475p -0.1 18525p 0.1 18975p 0.1 19025p -0.1 19475p -0.1 19525p -0.1 19975p -0.1
+ 20025p -0.1 20475p -0.1 20525p 0.1 20975p 0.1 21025p 0.1 21475p 0.1 21525p 0.1 21975p 0.1
+ 22025p 0.1 22475p 0.1 22525p -0.1 22975p -0.1 23025p -0.1 23475p -0.1 23525p 0.1 23975p 0.1
+ 24025p -0.1 24475p -0.1 24525p -0.1 24975p -0.1 25025p -0.1 25475p -0.1 25525p 0.1 25975p 0.1
+ 26025p -0.1 26475p -0.1 26525p 0.1 26975p 0.1 27025p 0.1 27475p 0.1 27525p -0.1 27975p -0.1
+ 28025p -0.1 28475p -0.1 28525p 0.1 28975p 0.1 29025p 0.1 29475p 0.1 29525p 0.1 29975p 0.1
+ 30025p -0.1 30475p -0.1 30525p 0.1 30975p 0.1 31025p -0.1 31475p -0.1 31525p 0.1 31975p 0.1
+ 32025p -0.02 32475p -0.02 32525p -0.02 32975p -0.02 33025p 0.02 33475p 0.02 33525p 0.02 33975p 0.02
+ 34025p 0.02 34475p 0.02 34525p 0.02 34975p 0.02 35025p 0.02 35475p 0.02 35525p -0.02 35975p -0.02
+ 36025p -0.02 36475p -0.02 36525p -0.02 36975p -0.02 37025p 0.02 37475p 0.02 37525p 0.02 37975p 0.02
+ 38025p -0.02 38475p -0.02 38525p -0.02 38975p -0.02 39025p 0.02 39475p 0.02 39525p 0.02 39975p 0.02
+ 40025p -0.02 40475p -0.02 40525p -0.02 40975p -0.02 41025p 0.02 41475p 0.02 41525p 0.02 41975p 0.02
+ 42025p -0.02 42475p -0.02 42525p -0.02 42975p -0.02 43025p 0.02 43475p 0.02 43525p 0.02 43975p 0.02
+ 44025p 0.02 44475p 0.02 44525p -0.02 44975p -0.02 45025p -0.02 45475p -0.02 45525p -0.02 45975p -0.02
+ 46025p -0.02 46475p -0.02 46525p 0.02 46975p 0.02 47025p 0.02 47475p 0.02 47525p 0.02 47975p 0.02
+ 48025p -0.02 48475p -0.02 48525p -0.02 48975p -0.02 49025p -0.02 49475p -0.02 49525p 0.02 49975p 0.02
+ 50025p -0.02 50475p -0.02 50525p -0.02 50975p -0.02 51025p 0.02 51475p 0.02 51525p -0.02 51975p -0.02
+ 52025p -0.02 52475p -0.02 52525p 0.02 52975p 0.02 53025p 0.02 53475p 0.02 53525p -0.02 53975p -0.02
+ 54025p 0.02 54475p 0.02 54525p 0.02 54975p 0.02 55025p -0.02 55475p -0.02 55525p 0.02 55975p 0.02
+ 56025p -0.02 56475p -0.02 56525p 0.02 56975p 0.02 57025p 0.02 57475p 0.02 57525p -0.02 57975p -0.02
+ 58025p 0.02 58475p 0.02 58525p 0.02 58975p 0.02 59025p 0.02 59475p 0.02 59525p 0.02 59975p 0.02
+ 60025p -0.02 60475p -0.02 60525p 0.02 60975p 0.02 61025p 0.02 61475p 0.02 61525p -0.02 61975p -0.02
+ 62025p -0.02 62475p -0.02 62525p -0.02 62975p -0.02 63025p 0.02 63475p 0.02 63525p 0.02 68250p 0.02
+ ) td={phase - 250p}
Rdata datagen pad 50
Xpad pad vslicer 0 pad_esd

* trim code 0
Vtrim trim 0 dc 0
Rte0 trim te0 50
Rte1 trim te1 50
Rte2 trim te2 50
Rte3 trim te3 50
Rte4 trim te4 50
Rte5 trim te5 50
Rto0 trim to0 50
Rto1 trim to1 50
Rto2 trim to2 50
Rto3 trim to3 50
Rto4 trim to4 50
Rto5 trim to5 50

* slicers against ground
Xeven pad 0 ck te0 te1 te2 te3 te4 te5 qe qeb vslicer 0 slicer
Xodd pad 0 ckb to0 to1 to2 to3 to4 to5 qo qob vslicer 0 slicer
Xcwqe qe 0 cparasitic c=5f
Xcwqeb qeb 0 cparasitic c=5f
Xcwqo qo 0 cparasitic c=5f
Xcwqob qob 0 cparasitic c=5f

* device
Xdut qe qeb qo qob ck ckb re ro vdut 0 rx_retimer
Xcwre re 0 cparasitic c=5f
Xcwro ro 0 cparasitic c=5f

* next stage, its word outputs with their routes only
Xdemux re ro ck q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdemux 0 rx_demux
Xcwq0 q0 0 cparasitic c=3f
Xcwq1 q1 0 cparasitic c=3f
Xcwq2 q2 0 cparasitic c=3f
Xcwq3 q3 0 cparasitic c=3f
Xcwq4 q4 0 cparasitic c=3f
Xcwq5 q5 0 cparasitic c=3f
Xcwq6 q6 0 cparasitic c=3f
Xcwq7 q7 0 cparasitic c=3f
Xcwck250 ck250 0 cparasitic c=15f

.control
set num_threads=1

* sampling phase from a short run
* the slicer's own clock buffer takes about 40 ps, so each bit is centred 40 ps after ck
save v(ck) v(vdut)
tran 10p 4n 0 10p uic
let half = v(vdut)[length(v(vdut)) - 1] / 2
set half_vdd = $&half
let first = -1
meas tran first when v(ck)=$half_vdd rise=1 from=2.5n
if first lt 0
  echo "error: no rising edge of ck"
  echo "errors_100mv = 999"
  echo "errors_20mv = 999"
  echo "swapped_pairs = 999"
  quit
end
let centre = first + 40p
set centre_text = $&centre
destroy all

alterparam phase = $centre_text
reset
save v(ck) v(ckb) v(qe) v(qo) v(re) v(ro) v(datagen) vdut#branch v(xdut.e1) v(xdut.o1) v(xdut.xe1.master) v(xdut.xe1.masterb) v(xdut.xo1.master) v(xdut.xo1.masterb) v(xdut.xe2.master) v(xdut.xe2.slave) v(xdut.xo2.master) v(xdut.xo2.slave)
let t_stop = $centre_text + 68n
tran 10p $&t_stop 0 10p uic
let centre = $centre_text
let half = $half_vdd

* ones and zeros over 64 pairs
let pairs = 64
let rise = vector(pairs + 3)
let fall = vector(pairs + 3)
let missing = 0
let k = 0
while k lt pairs + 3
  let t_from = centre - 300p + k * 1n
  let edge = -1
  meas tran edge when v(ck)=$half_vdd rise=1 from=$&t_from
  let rise[k] = edge
  let edge = -1
  meas tran edge when v(ck)=$half_vdd fall=1 from=$&t_from
  let fall[k] = edge
  if rise[k] lt 0
    let missing = missing + 1
  end
  if fall[k] lt rise[k]
    let missing = missing + 1
  end
  let k = k + 1
end

* pair k is sampled at edge k, reaches re and ro after edge k + 2 and is read 650 ps later
let even_sent = vector(pairs + 1)
let odd_sent = vector(pairs + 1)
let even_got = vector(pairs)
let odd_got = vector(pairs)
let k = 0
while k lt pairs
  let level = 0
  let at = centre + k * 1n
  meas tran level find v(datagen) at=$&at
  let even_sent[k] = level gt 0
  let at = at + 500p
  meas tran level find v(datagen) at=$&at
  let odd_sent[k] = level gt 0
  let level = 0
  let at = rise[k + 2] + 650p
  meas tran level find v(re) at=$&at
  let even_got[k] = level gt half
  let level = 0
  meas tran level find v(ro) at=$&at
  let odd_got[k] = level gt half
  let k = k + 1
end
let even_sent[pairs] = 1 - even_sent[pairs - 1]

* wrong bits at each level, and pairs with the newer even bit
let errors_100mv = 0
let errors_20mv = 0
let swapped = 0
let ones = 0
let k = 0
while k lt pairs
  let wrong = abs(even_got[k] - even_sent[k]) + abs(odd_got[k] - odd_sent[k])
  let ones = ones + even_sent[k] + odd_sent[k]
  if k lt pairs / 2
    let errors_100mv = errors_100mv + wrong
  else
    let errors_20mv = errors_20mv + wrong
  end
  let newer = (even_got[k] eq even_sent[k + 1]) * (even_sent[k + 1] ne even_sent[k])
  let swapped = swapped + newer * (odd_got[k] eq odd_sent[k])
  let k = k + 1
end

* timing of both slicers and of the capturing flops
* the setup slack runs from the last crossing of a master's two nodes to
* the edge that closes it, for every bit that moved it
let slack_e1 = 1
let slack_o1 = 1
let q_latest = 0
let q_earliest = 1
let k = 0
while k lt pairs
  let t_start = rise[k] + 1p
  let t_stop = rise[k + 1]
  let cross = -1
  meas tran cross when v(xdut.xe1.master)=v(xdut.xe1.masterb) cross=last from=$&t_start to=$&t_stop
  if cross gt 0
    if t_stop - cross lt slack_e1
      let slack_e1 = t_stop - cross
    end
  end
  let cross = -1
  meas tran cross when v(qe)=$half_vdd cross=last from=$&t_start to=$&t_stop
  if cross gt 0
    if cross - rise[k] gt q_latest
      let q_latest = cross - rise[k]
    end
  end
  let cross = -1
  meas tran cross when v(qe)=$half_vdd cross=1 from=$&t_start to=$&t_stop
  if cross gt 0
    if cross - rise[k] lt q_earliest
      let q_earliest = cross - rise[k]
    end
  end

  let t_start = fall[k] + 1p
  let t_stop = fall[k + 1]
  let cross = -1
  meas tran cross when v(xdut.xo1.master)=v(xdut.xo1.masterb) cross=last from=$&t_start to=$&t_stop
  if cross gt 0
    if t_stop - cross lt slack_o1
      let slack_o1 = t_stop - cross
    end
  end
  let cross = -1
  meas tran cross when v(qo)=$half_vdd cross=last from=$&t_start to=$&t_stop
  if cross gt 0
    if cross - fall[k] gt q_latest
      let q_latest = cross - fall[k]
    end
  end
  let cross = -1
  meas tran cross when v(qo)=$half_vdd cross=1 from=$&t_start to=$&t_stop
  if cross gt 0
    if cross - fall[k] lt q_earliest
      let q_earliest = cross - fall[k]
    end
  end
  let k = k + 1
end

* clocked nodes against the rails, a sign of a stage left floating
let top = 0
let bottom = 0
foreach node xdut.e1 xdut.o1 xdut.xe1.master xdut.xe1.masterb xdut.xo1.master xdut.xo1.masterb xdut.xe2.master xdut.xe2.slave xdut.xo2.master xdut.xo2.slave
  let hi = vecmax(v($node))
  let lo = vecmin(v($node))
  if hi gt top
    let top = hi
  end
  if lo lt bottom
    let bottom = lo
  end
end
let above = (top - 2 * half) * 1000
let below = bottom * 1000
echo "node_above_vdd_mv = $&above"
echo "node_below_vss_mv = $&below"

* energy over 64 periods, 128 bits
let charge = 1
let t_start = rise[2]
let t_stop = rise[66]
meas tran charge integ i(vdut) from=$&t_start to=$&t_stop
let energy = -charge * 2 * half / 128 * 1e15

if missing gt 0
  echo "error: $&missing clock edges not found"
  let errors_100mv = 999
  let errors_20mv = 999
  let swapped = 999
end
echo "errors_100mv = $&errors_100mv"
echo "errors_20mv = $&errors_20mv"
echo "swapped_pairs = $&swapped"
echo "bits = 128"
echo "ones = $&ones"
let slack_e1_ps = slack_e1 * 1e12
let slack_o1_ps = slack_o1 * 1e12
let q_latest_ps = q_latest * 1e12
let q_earliest_ps = q_earliest * 1e12
echo "setup_slack_e1_ps = $&slack_e1_ps"
echo "setup_slack_o1_ps = $&slack_o1_ps"
echo "slicer_q_latest_ps = $&q_latest_ps"
echo "slicer_q_earliest_ps = $&q_earliest_ps"
if charge lt 0
  echo "energy_fj_per_bit = $&energy"
end
.endc
.end
