rx_demux with PRBS7 split into even and odd retimer outputs
.param shift=0

* clock
Vck ck_source 0 PULSE(0 {vdd} 1n 50p 50p 450p 1n)
Rck ck_source ck 50

* retimer outputs
* each bit switches 150 ps after a rising edge of ck, moved by shift
Vre re_source 0 PWL(
+ 0 0 4.15n 0 4.2n {vdd} 5.15n {vdd}
+ 5.2n 0 7.15n 0 7.2n {vdd} 8.15n {vdd}
+ 8.2n 0 10.15n 0 10.2n {vdd} 12.15n {vdd}
+ 12.2n 0 13.15n 0 13.2n {vdd} 15.15n {vdd}
+ 15.2n 0 16.15n 0 16.2n {vdd} 17.15n {vdd}
+ 17.2n 0 18.15n 0 18.2n {vdd} 20.15n {vdd}
+ 20.2n 0 21.15n 0 21.2n {vdd} 25.15n {vdd}
+ 25.2n 0 26.15n 0 26.2n {vdd} 28.15n {vdd}
+ 28.2n 0 31.15n 0 31.2n {vdd} 33.15n {vdd}
+ 33.2n 0 34.15n 0 34.2n {vdd} 35.15n {vdd}
+ 35.2n 0 37.15n 0 37.2n {vdd} 38.15n {vdd}
+ 38.2n 0 39.15n 0 39.2n {vdd} 42.15n {vdd}
+ 42.2n 0 43.15n 0 43.2n {vdd} 46.15n {vdd}
+ 46.2n 0 48.15n 0 48.2n {vdd} 50.15n {vdd}
+ 50.2n 0 52.15n 0 52.2n {vdd} 53.15n {vdd}
+ 53.2n 0 54.15n 0 54.2n {vdd} 55.15n {vdd}
+ 55.2n 0 56.15n 0 56.2n {vdd} 57.15n {vdd}
+ 57.2n 0 58.15n 0 58.2n {vdd} 65.15n {vdd}
+ 65.2n 0 71.15n 0 71.2n {vdd} 72.15n {vdd}
+ 72.2n 0 77.15n 0 77.2n {vdd} 79.15n {vdd}
+ 79.2n 0 83.15n 0 83.2n {vdd} 84.15n {vdd}
+ 84.2n 0 85.15n 0 85.2n {vdd} 86.15n {vdd}
+ 86.2n 0 89.15n 0 89.2n {vdd} 93.15n {vdd}
+ 93.2n 0 95.15n 0 95.2n {vdd} 96.15n {vdd}
+ 96.2n 0 99.15n 0 99.2n {vdd} 100.15n {vdd}
+ 100.2n 0 101.15n 0 101.2n {vdd} 103.15n {vdd}
+ 103.2n 0 105.15n 0 105.2n {vdd} 108.15n {vdd}
+ 108.2n 0 109.15n 0 109.2n {vdd} 110.15n {vdd}
+ 110.2n 0 111.15n 0 111.2n {vdd} 112.15n {vdd}
+ 112.2n 0 114.15n 0 114.2n {vdd} 119.15n {vdd}
+ 119.2n 0 120.15n 0 120.2n {vdd} 121.15n {vdd}
+ 121.2n 0 125.15n 0 125.2n {vdd}
+ ) td={shift}

Vro ro_source 0 PWL(
+ 0 0 7.15n 0 7.2n {vdd} 8.15n {vdd}
+ 8.2n 0 13.15n 0 13.2n {vdd} 15.15n {vdd}
+ 15.2n 0 19.15n 0 19.2n {vdd} 20.15n {vdd}
+ 20.2n 0 21.15n 0 21.2n {vdd} 22.15n {vdd}
+ 22.2n 0 25.15n 0 25.2n {vdd} 29.15n {vdd}
+ 29.2n 0 31.15n 0 31.2n {vdd} 32.15n {vdd}
+ 32.2n 0 35.15n 0 35.2n {vdd} 36.15n {vdd}
+ 36.2n 0 37.15n 0 37.2n {vdd} 39.15n {vdd}
+ 39.2n 0 41.15n 0 41.2n {vdd} 44.15n {vdd}
+ 44.2n 0 45.15n 0 45.2n {vdd} 46.15n {vdd}
+ 46.2n 0 47.15n 0 47.2n {vdd} 48.15n {vdd}
+ 48.2n 0 50.15n 0 50.2n {vdd} 55.15n {vdd}
+ 55.2n 0 56.15n 0 56.2n {vdd} 57.15n {vdd}
+ 57.2n 0 61.15n 0 61.2n {vdd} 64.15n {vdd}
+ 64.2n 0 67.15n 0 67.2n {vdd} 68.15n {vdd}
+ 68.2n 0 70.15n 0 70.2n {vdd} 71.15n {vdd}
+ 71.2n 0 73.15n 0 73.2n {vdd} 75.15n {vdd}
+ 75.2n 0 76.15n 0 76.2n {vdd} 78.15n {vdd}
+ 78.2n 0 79.15n 0 79.2n {vdd} 80.15n {vdd}
+ 80.2n 0 81.15n 0 81.2n {vdd} 83.15n {vdd}
+ 83.2n 0 84.15n 0 84.2n {vdd} 88.15n {vdd}
+ 88.2n 0 89.15n 0 89.2n {vdd} 91.15n {vdd}
+ 91.2n 0 94.15n 0 94.2n {vdd} 96.15n {vdd}
+ 96.2n 0 97.15n 0 97.2n {vdd} 98.15n {vdd}
+ 98.2n 0 100.15n 0 100.2n {vdd} 101.15n {vdd}
+ 101.2n 0 102.15n 0 102.2n {vdd} 105.15n {vdd}
+ 105.2n 0 106.15n 0 106.2n {vdd} 109.15n {vdd}
+ 109.2n 0 111.15n 0 111.2n {vdd} 113.15n {vdd}
+ 113.2n 0 115.15n 0 115.2n {vdd} 116.15n {vdd}
+ 116.2n 0 117.15n 0 117.2n {vdd} 118.15n {vdd}
+ 118.2n 0 119.15n 0 119.2n {vdd} 120.15n {vdd}
+ 120.2n 0 121.15n 0 121.2n {vdd}
+ ) td={shift}
Rre re_source re 50
Rro ro_source ro 50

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
foreach shift -100p 0 100p
  alterparam shift = $shift
  reset
  tran 5p 129.5n 0 50p
  let moved = $shift

  * energy over 126 cycles, 252 bits
  let charge = 1
  meas tran charge integ i(vdut) from=2.025n to=128.025n
  let half = v(vdd_dut)[0] / 2
  let energy = -charge * 2 * half / 252 * 1e15
  set half_vdd = $&half

  * q0 against the rising edges of ck250 before and after its change
  let q_switch = -1
  let word_before = -1
  let word_after = -1
  meas tran q_switch when v(q0)=$half_vdd cross=4
  meas tran word_before when v(ck250)=$half_vdd rise=last to=$&q_switch
  meas tran word_after when v(ck250)=$half_vdd rise=1 from=$&q_switch
  if moved eq 0
    if charge lt 0
      echo "energy_fj_per_bit = $&energy"
    end
    if word_before gt 0
      if word_after gt q_switch
        let setup = (word_after - q_switch) * 1e9
        let hold = (q_switch - word_before) * 1e9
        echo "q_setup_ns = $&setup"
        echo "q_hold_ns = $&hold"
      end
    end
  end

  * words on a 5 ps grid
  * ck edge m crosses at 1.025 ns + m ns and bit m of each stream is read
  * 650 ps later. ck250 never switches near 300 ps after an edge of ck, so a
  * rising edge of ck250 is found between two such points, and the captured
  * word is read 3 ns after it.
  linearize v(re_source) v(ro_source) v(ck250) v(captured0) v(captured1) v(captured2) v(captured3) v(captured4) v(captured5) v(captured6) v(captured7)
  let half = $half_vdd
  let moved = $shift
  let even_sent = vector(130)
  let odd_sent = vector(130)
  let m = 0
  while m lt 127
    let index = floor((1.675n + m * 1n + moved) / 5p + 0.5)
    let even_sent[m] = v(re_source)[index] gt half
    let odd_sent[m] = v(ro_source)[index] gt half
    let m = m + 1
  end

  * the newest pair in a word is searched over four latencies
  let best_errors = 1000
  let best_latency = 0
  let latency = 2
  while latency lt 6
    let errors = 0
    let words = 0
    let m = 8
    while m lt 125
      let before = floor((1.325n + m * 1n) / 5p + 0.5)
      let after = floor((2.325n + m * 1n) / 5p + 0.5)
      let rising = (v(ck250)[before] lt half) * (v(ck250)[after] gt half)
      if rising gt 0
        let read = floor((1.325n + m * 1n + 3n) / 5p + 0.5)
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
    if errors lt best_errors
      let best_errors = errors
      let best_latency = latency
    end
    let latency = latency + 1
  end
  let bits = 8 * words

  if moved lt 0
    echo "errors_early_100ps = $&best_errors"
  end
  if moved gt 0
    echo "errors_late_100ps = $&best_errors"
  end
  if moved eq 0
    echo "errors = $&best_errors"
    echo "bits = $&bits"
    echo "latency_cycles = $&best_latency"
  end
  destroy all
end
.endc
.end
