rx_demux behind rx_retimer, PRBS7 split into even and odd slicer outputs

* clock
Vck ckgen 0 PULSE(0 {vdd} 1n 50p 50p 450p 1n)
Vckb ckbgen 0 PULSE({vdd} 0 1n 50p 50p 450p 1n)
Rck ckgen ck 50
Rckb ckbgen ckb 50

* slicer outputs
* each settles 450 ps after its own clock edge, as the slicers do at the slow corner
Vqe qegen 0 PWL(
+ 0n {vdd} 2.45n {vdd} 2.5n 0 8.45n 0 8.5n {vdd} 9.45n {vdd}
+ 9.5n 0 14.45n 0 14.5n {vdd} 16.45n {vdd} 16.5n 0 20.45n 0
+ 20.5n {vdd} 21.45n {vdd} 21.5n 0 22.45n 0 22.5n {vdd} 23.45n {vdd}
+ 23.5n 0 26.45n 0 26.5n {vdd} 30.45n {vdd} 30.5n 0 32.45n 0
+ 32.5n {vdd} 33.45n {vdd} 33.5n 0 36.45n 0 36.5n {vdd} 37.45n {vdd}
+ 37.5n 0 38.45n 0 38.5n {vdd} 40.45n {vdd} 40.5n 0 42.45n 0
+ 42.5n {vdd} 45.45n {vdd} 45.5n 0 46.45n 0 46.5n {vdd} 47.45n {vdd}
+ 47.5n 0 48.45n 0 48.5n {vdd} 49.45n {vdd} 49.5n 0 51.45n 0
+ 51.5n {vdd} 56.45n {vdd} 56.5n 0 57.45n 0 57.5n {vdd} 58.45n {vdd}
+ 58.5n 0 62.45n 0 62.5n {vdd} 65.45n {vdd} 65.5n 0 68.45n 0
+ 68.5n {vdd} 69.45n {vdd} 69.5n 0 71.45n 0 71.5n {vdd} 72.45n {vdd}
+ 72.5n 0 74.45n 0 74.5n {vdd} 76.45n {vdd} 76.5n 0 77.45n 0
+ 77.5n {vdd} 79.45n {vdd} 79.5n 0 80.45n 0 80.5n {vdd} 81.45n {vdd}
+ 81.5n 0 82.45n 0 82.5n {vdd} 84.45n {vdd} 84.5n 0 85.45n 0
+ 85.5n {vdd} 89.45n {vdd} 89.5n 0 90.45n 0 90.5n {vdd} 92.45n {vdd}
+ 92.5n 0 95.45n 0 95.5n {vdd} 97.45n {vdd} 97.5n 0 98.45n 0
+ 98.5n {vdd} 99.45n {vdd} 99.5n 0 101.45n 0 101.5n {vdd} 102.45n {vdd}
+ 102.5n 0 103.45n 0 103.5n {vdd} 106.45n {vdd} 106.5n 0 107.45n 0
+ 107.5n {vdd} 110.45n {vdd} 110.5n 0 112.45n 0 112.5n {vdd} 114.45n {vdd}
+ 114.5n 0 116.45n 0 116.5n {vdd} 117.45n {vdd} 117.5n 0 118.45n 0
+ 118.5n {vdd} 119.45n {vdd} 119.5n 0 120.45n 0 120.5n {vdd} 121.45n {vdd}
+ 121.5n 0 122.45n 0 122.5n {vdd}
+ )
Vqeb qebgen 0 PWL(
+ 0n 0 2.45n 0 2.5n {vdd} 8.45n {vdd} 8.5n 0 9.45n 0
+ 9.5n {vdd} 14.45n {vdd} 14.5n 0 16.45n 0 16.5n {vdd} 20.45n {vdd}
+ 20.5n 0 21.45n 0 21.5n {vdd} 22.45n {vdd} 22.5n 0 23.45n 0
+ 23.5n {vdd} 26.45n {vdd} 26.5n 0 30.45n 0 30.5n {vdd} 32.45n {vdd}
+ 32.5n 0 33.45n 0 33.5n {vdd} 36.45n {vdd} 36.5n 0 37.45n 0
+ 37.5n {vdd} 38.45n {vdd} 38.5n 0 40.45n 0 40.5n {vdd} 42.45n {vdd}
+ 42.5n 0 45.45n 0 45.5n {vdd} 46.45n {vdd} 46.5n 0 47.45n 0
+ 47.5n {vdd} 48.45n {vdd} 48.5n 0 49.45n 0 49.5n {vdd} 51.45n {vdd}
+ 51.5n 0 56.45n 0 56.5n {vdd} 57.45n {vdd} 57.5n 0 58.45n 0
+ 58.5n {vdd} 62.45n {vdd} 62.5n 0 65.45n 0 65.5n {vdd} 68.45n {vdd}
+ 68.5n 0 69.45n 0 69.5n {vdd} 71.45n {vdd} 71.5n 0 72.45n 0
+ 72.5n {vdd} 74.45n {vdd} 74.5n 0 76.45n 0 76.5n {vdd} 77.45n {vdd}
+ 77.5n 0 79.45n 0 79.5n {vdd} 80.45n {vdd} 80.5n 0 81.45n 0
+ 81.5n {vdd} 82.45n {vdd} 82.5n 0 84.45n 0 84.5n {vdd} 85.45n {vdd}
+ 85.5n 0 89.45n 0 89.5n {vdd} 90.45n {vdd} 90.5n 0 92.45n 0
+ 92.5n {vdd} 95.45n {vdd} 95.5n 0 97.45n 0 97.5n {vdd} 98.45n {vdd}
+ 98.5n 0 99.45n 0 99.5n {vdd} 101.45n {vdd} 101.5n 0 102.45n 0
+ 102.5n {vdd} 103.45n {vdd} 103.5n 0 106.45n 0 106.5n {vdd} 107.45n {vdd}
+ 107.5n 0 110.45n 0 110.5n {vdd} 112.45n {vdd} 112.5n 0 114.45n 0
+ 114.5n {vdd} 116.45n {vdd} 116.5n 0 117.45n 0 117.5n {vdd} 118.45n {vdd}
+ 118.5n 0 119.45n 0 119.5n {vdd} 120.45n {vdd} 120.5n 0 121.45n 0
+ 121.5n {vdd} 122.45n {vdd} 122.5n 0
+ )
Vqo qogen 0 PWL(
+ 0n 0 4.95n 0 5n {vdd} 5.95n {vdd} 6n 0 7.95n 0
+ 8n {vdd} 8.95n {vdd} 9n 0 10.95n 0 11n {vdd} 12.95n {vdd}
+ 13n 0 13.95n 0 14n {vdd} 15.95n {vdd} 16n 0 16.95n 0
+ 17n {vdd} 17.95n {vdd} 18n 0 18.95n 0 19n {vdd} 20.95n {vdd}
+ 21n 0 21.95n 0 22n {vdd} 25.95n {vdd} 26n 0 26.95n 0
+ 27n {vdd} 28.95n {vdd} 29n 0 31.95n 0 32n {vdd} 33.95n {vdd}
+ 34n 0 34.95n 0 35n {vdd} 35.95n {vdd} 36n 0 37.95n 0
+ 38n {vdd} 38.95n {vdd} 39n 0 39.95n 0 40n {vdd} 42.95n {vdd}
+ 43n 0 43.95n 0 44n {vdd} 46.95n {vdd} 47n 0 48.95n 0
+ 49n {vdd} 50.95n {vdd} 51n 0 52.95n 0 53n {vdd} 53.95n {vdd}
+ 54n 0 54.95n 0 55n {vdd} 55.95n {vdd} 56n 0 56.95n 0
+ 57n {vdd} 57.95n {vdd} 58n 0 58.95n 0 59n {vdd} 65.95n {vdd}
+ 66n 0 71.95n 0 72n {vdd} 72.95n {vdd} 73n 0 77.95n 0
+ 78n {vdd} 79.95n {vdd} 80n 0 83.95n 0 84n {vdd} 84.95n {vdd}
+ 85n 0 85.95n 0 86n {vdd} 86.95n {vdd} 87n 0 89.95n 0
+ 90n {vdd} 93.95n {vdd} 94n 0 95.95n 0 96n {vdd} 96.95n {vdd}
+ 97n 0 99.95n 0 100n {vdd} 100.95n {vdd} 101n 0 101.95n 0
+ 102n {vdd} 103.95n {vdd} 104n 0 105.95n 0 106n {vdd} 108.95n {vdd}
+ 109n 0 109.95n 0 110n {vdd} 110.95n {vdd} 111n 0 111.95n 0
+ 112n {vdd} 112.95n {vdd} 113n 0 114.95n 0 115n {vdd} 119.95n {vdd}
+ 120n 0 120.95n 0 121n {vdd} 121.95n {vdd} 122n 0 125.95n 0
+ 126n {vdd}
+ )
Vqob qobgen 0 PWL(
+ 0n {vdd} 4.95n {vdd} 5n 0 5.95n 0 6n {vdd} 7.95n {vdd}
+ 8n 0 8.95n 0 9n {vdd} 10.95n {vdd} 11n 0 12.95n 0
+ 13n {vdd} 13.95n {vdd} 14n 0 15.95n 0 16n {vdd} 16.95n {vdd}
+ 17n 0 17.95n 0 18n {vdd} 18.95n {vdd} 19n 0 20.95n 0
+ 21n {vdd} 21.95n {vdd} 22n 0 25.95n 0 26n {vdd} 26.95n {vdd}
+ 27n 0 28.95n 0 29n {vdd} 31.95n {vdd} 32n 0 33.95n 0
+ 34n {vdd} 34.95n {vdd} 35n 0 35.95n 0 36n {vdd} 37.95n {vdd}
+ 38n 0 38.95n 0 39n {vdd} 39.95n {vdd} 40n 0 42.95n 0
+ 43n {vdd} 43.95n {vdd} 44n 0 46.95n 0 47n {vdd} 48.95n {vdd}
+ 49n 0 50.95n 0 51n {vdd} 52.95n {vdd} 53n 0 53.95n 0
+ 54n {vdd} 54.95n {vdd} 55n 0 55.95n 0 56n {vdd} 56.95n {vdd}
+ 57n 0 57.95n 0 58n {vdd} 58.95n {vdd} 59n 0 65.95n 0
+ 66n {vdd} 71.95n {vdd} 72n 0 72.95n 0 73n {vdd} 77.95n {vdd}
+ 78n 0 79.95n 0 80n {vdd} 83.95n {vdd} 84n 0 84.95n 0
+ 85n {vdd} 85.95n {vdd} 86n 0 86.95n 0 87n {vdd} 89.95n {vdd}
+ 90n 0 93.95n 0 94n {vdd} 95.95n {vdd} 96n 0 96.95n 0
+ 97n {vdd} 99.95n {vdd} 100n 0 100.95n 0 101n {vdd} 101.95n {vdd}
+ 102n 0 103.95n 0 104n {vdd} 105.95n {vdd} 106n 0 108.95n 0
+ 109n {vdd} 109.95n {vdd} 110n 0 110.95n 0 111n {vdd} 111.95n {vdd}
+ 112n 0 112.95n 0 113n {vdd} 114.95n {vdd} 115n 0 119.95n 0
+ 120n {vdd} 120.95n {vdd} 121n 0 121.95n 0 122n {vdd} 125.95n {vdd}
+ 126n 0
+ )
Rqe qegen qe 50
Rqeb qebgen qeb 50
Rqo qogen qo 50
Rqob qobgen qob 50

* retimer, the real previous stage
Vretimer vretimer 0 {vdd}
Xretimer qe qeb qo qob ck ckb re ro vretimer 0 rx_retimer
Xcwre re 0 cparasitic c=5f
Xcwro ro 0 cparasitic c=5f

* device
Vdut vdd_dut 0 {vdd}
Xdut re ro ck q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd_dut 0 rx_demux

* capture register
Vload vdd_load 0 {vdd}
Xcapture0 captured0 ck250 q0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xcapture1 captured1 ck250 q1 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xcapture2 captured2 ck250 q2 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xcapture3 captured3 ck250 q3 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xcapture4 captured4 ck250 q4 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xcapture5 captured5 ck250 q5 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xcapture6 captured6 ck250 q6 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xcapture7 captured7 ck250 q7 vdd_load vdd_load 0 sg13g2_dfrbpq_1

.control
set num_threads=1
tran 10p 129.5n
let half = v(vdd_dut)[0] / 2
set half_vdd = $&half

* energy over 126 cycles, 252 bits
let charge = 1
meas tran charge integ i(vdut) from=2.025n to=128.025n
let energy = -charge * 2 * half / 252 * 1e15
if charge lt 0
  echo "energy_fj_per_bit = $&energy"
else
  echo "error: no supply charge drawn by rx_demux"
end

* clocked nodes against the rails, a sign of a stage left floating
let top = 0
let bottom = 0
foreach node xdut.even0 xdut.even3 xdut.odd0 xdut.odd3 xdut.xeven0.master xdut.xodd0.master xdut.xdiv0.master xdut.early xdut.late xdut.xq0.store xdut.xq7.store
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

* q0 against the rising edges of ck250 before and after its change
let q_switch = -1
let word_before = -1
let word_after = -1
meas tran q_switch when v(q0)=$half_vdd cross=4
meas tran word_before when v(ck250)=$half_vdd rise=last to=$&q_switch
meas tran word_after when v(ck250)=$half_vdd rise=1 from=$&q_switch
if word_before gt 0 and word_after gt q_switch
  let setup = (word_after - q_switch) * 1e9
  let hold = (q_switch - word_before) * 1e9
  echo "q_setup_ns = $&setup"
  echo "q_hold_ns = $&hold"
else
  echo "error: no change of q0 between two edges of ck250"
end

* every change of re and ro against the shift registers' own clock
* they take re and ro on the rising edge of xdut.ckdb, half a period after ck rises
let input_setup = 1
let input_hold = 1
let changes = 0
foreach input re ro
  let t_from = 5n
  let n = 0
  while n lt 200
    let change = -1
    meas tran change when v($input)=$half_vdd cross=1 from=$&t_from
    if change lt 0
      break
    end
    let before = -1
    let after = -1
    meas tran before when v(xdut.ckdb)=$half_vdd rise=last to=$&change
    meas tran after when v(xdut.ckdb)=$half_vdd rise=1 from=$&change
    if before gt 0
      if change - before lt input_hold
        let input_hold = change - before
      end
    end
    if after gt 0
      if after - change lt input_setup
        let input_setup = after - change
      end
    end
    let changes = changes + 1
    let t_from = change + 20p
    let n = n + 1
  end
end
if changes gt 100
  let input_setup_ps = input_setup * 1e12
  let input_hold_ps = input_hold * 1e12
  echo "input_setup_ps = $&input_setup_ps"
  echo "input_hold_ps = $&input_hold_ps"
else
  echo "error: only $&changes changes of re and ro"
end

* words on a 10 ps grid
* ck edge m rises at 1.025 ns + m ns. Pair m leaves the slicers 450 ps after
* edge m, so its even bit is read 700 ps after edge m and its odd bit 1.2 ns
* after. ck250 switches within about 400 ps after a rising edge of ck, so a
* rising edge of ck250 is found between two points 800 ps after an edge, and
* the captured word is read 3 ns later.
linearize v(qegen) v(qogen) v(ck250) v(captured0) v(captured1) v(captured2) v(captured3) v(captured4) v(captured5) v(captured6) v(captured7)
let half = $half_vdd

* a vector that is missing or short would leave the error count at zero
let short = 0
foreach node qegen qogen ck250 captured0 captured1 captured2 captured3 captured4 captured5 captured6 captured7
  let points = 0
  let points = length(v($node))
  if points lt 12700
    let short = short + 1
  end
end
let even_sent = vector(130)
let odd_sent = vector(130)
let m = 0
while m lt 127
  let index = floor((1.725n + m * 1n) / 10p + 0.5)
  let even_sent[m] = v(qegen)[index] gt half
  let index = floor((2.225n + m * 1n) / 10p + 0.5)
  let odd_sent[m] = v(qogen)[index] gt half
  let m = m + 1
end

* the newest pair in a word is searched over eight latencies
* The latency whose count lies farthest from half the bits is kept, so an inverted output counts
* every bit rather than the fewer errors of a wrong latency.
let best_errors = 1000
let best_score = -1
let best_latency = 0
let latency = 2
while latency lt 10
  let errors = 0
  let words = 0
  let m = 12
  while m lt 123
    let before = floor((1.825n + m * 1n) / 10p + 0.5)
    let after = floor((2.825n + m * 1n) / 10p + 0.5)
    let rising = (v(ck250)[before] lt half) * (v(ck250)[after] gt half)
    if rising gt 0
      let read = floor((1.825n + m * 1n + 3n) / 10p + 0.5)
      let newest = m - latency
      let errors = errors + abs((v(captured0)[read] gt half) - even_sent[newest - 3])
      let errors = errors + abs((v(captured1)[read] gt half) - odd_sent[newest - 3])
      let errors = errors + abs((v(captured2)[read] gt half) - even_sent[newest - 2])
      let errors = errors + abs((v(captured3)[read] gt half) - odd_sent[newest - 2])
      let errors = errors + abs((v(captured4)[read] gt half) - even_sent[newest - 1])
      let errors = errors + abs((v(captured5)[read] gt half) - odd_sent[newest - 1])
      let errors = errors + abs((v(captured6)[read] gt half) - even_sent[newest])
      let errors = errors + abs((v(captured7)[read] gt half) - odd_sent[newest])
      let words = words + 1
    end
    let m = m + 1
  end
  let score = abs(errors - 4 * words)
  if score gt best_score
    let best_score = score
    let best_errors = errors
    let best_latency = latency
  end
  let latency = latency + 1
end
let bits = 8 * words
if short gt 0
  echo "error: $&short vectors missing or short"
  let best_errors = 999
end
if words lt 20
  echo "error: only $&words words of ck250"
  let best_errors = 999
end
echo "errors = $&best_errors"
echo "bits = $&bits"
echo "latency_cycles = $&best_latency"
.endc
.end
