rx_retimer with PRBS7 split into even and odd slicer outputs
.param shift=0

* clocks
Vck ck_source 0 PULSE(0 {vdd} 1n 50p 50p 450p 1n)
Rck ck_source ck 50
Vckb ckb_source 0 PULSE({vdd} 0 1n 50p 50p 450p 1n)
Rckb ckb_source ckb 50

* slicer outputs
* each bit settles 200 ps after its own clock edge, moved by shift
Vqe qe_source 0 PWL(
+ 0 0 4.2n 0 4.25n {vdd} 5.2n {vdd}
+ 5.25n 0 7.2n 0 7.25n {vdd} 8.2n {vdd}
+ 8.25n 0 10.2n 0 10.25n {vdd} 12.2n {vdd}
+ 12.25n 0 13.2n 0 13.25n {vdd} 15.2n {vdd}
+ 15.25n 0 16.2n 0 16.25n {vdd} 17.2n {vdd}
+ 17.25n 0 18.2n 0 18.25n {vdd} 20.2n {vdd}
+ 20.25n 0 21.2n 0 21.25n {vdd} 25.2n {vdd}
+ 25.25n 0 26.2n 0 26.25n {vdd} 28.2n {vdd}
+ 28.25n 0 31.2n 0 31.25n {vdd} 33.2n {vdd}
+ 33.25n 0 34.2n 0 34.25n {vdd} 35.2n {vdd}
+ 35.25n 0 37.2n 0 37.25n {vdd} 38.2n {vdd}
+ 38.25n 0 39.2n 0 39.25n {vdd} 42.2n {vdd}
+ 42.25n 0 43.2n 0 43.25n {vdd} 46.2n {vdd}
+ 46.25n 0 48.2n 0 48.25n {vdd} 50.2n {vdd}
+ 50.25n 0 52.2n 0 52.25n {vdd} 53.2n {vdd}
+ 53.25n 0 54.2n 0 54.25n {vdd} 55.2n {vdd}
+ 55.25n 0 56.2n 0 56.25n {vdd} 57.2n {vdd}
+ 57.25n 0 58.2n 0 58.25n {vdd} 65.2n {vdd}
+ 65.25n 0 71.2n 0 71.25n {vdd} 72.2n {vdd}
+ 72.25n 0 77.2n 0 77.25n {vdd} 79.2n {vdd}
+ 79.25n 0 83.2n 0 83.25n {vdd} 84.2n {vdd}
+ 84.25n 0 85.2n 0 85.25n {vdd} 86.2n {vdd}
+ 86.25n 0 89.2n 0 89.25n {vdd} 93.2n {vdd}
+ 93.25n 0 95.2n 0 95.25n {vdd} 96.2n {vdd}
+ 96.25n 0 99.2n 0 99.25n {vdd} 100.2n {vdd}
+ 100.25n 0 101.2n 0 101.25n {vdd} 103.2n {vdd}
+ 103.25n 0 105.2n 0 105.25n {vdd} 108.2n {vdd}
+ 108.25n 0 109.2n 0 109.25n {vdd} 110.2n {vdd}
+ 110.25n 0 111.2n 0 111.25n {vdd} 112.2n {vdd}
+ 112.25n 0 114.2n 0 114.25n {vdd} 119.2n {vdd}
+ 119.25n 0 120.2n 0 120.25n {vdd} 121.2n {vdd}
+ 121.25n 0 125.2n 0 125.25n {vdd}
+ ) td={shift}

Vqo qo_source 0 PWL(
+ 0 0 7.7n 0 7.75n {vdd} 8.7n {vdd}
+ 8.75n 0 13.7n 0 13.75n {vdd} 15.7n {vdd}
+ 15.75n 0 19.7n 0 19.75n {vdd} 20.7n {vdd}
+ 20.75n 0 21.7n 0 21.75n {vdd} 22.7n {vdd}
+ 22.75n 0 25.7n 0 25.75n {vdd} 29.7n {vdd}
+ 29.75n 0 31.7n 0 31.75n {vdd} 32.7n {vdd}
+ 32.75n 0 35.7n 0 35.75n {vdd} 36.7n {vdd}
+ 36.75n 0 37.7n 0 37.75n {vdd} 39.7n {vdd}
+ 39.75n 0 41.7n 0 41.75n {vdd} 44.7n {vdd}
+ 44.75n 0 45.7n 0 45.75n {vdd} 46.7n {vdd}
+ 46.75n 0 47.7n 0 47.75n {vdd} 48.7n {vdd}
+ 48.75n 0 50.7n 0 50.75n {vdd} 55.7n {vdd}
+ 55.75n 0 56.7n 0 56.75n {vdd} 57.7n {vdd}
+ 57.75n 0 61.7n 0 61.75n {vdd} 64.7n {vdd}
+ 64.75n 0 67.7n 0 67.75n {vdd} 68.7n {vdd}
+ 68.75n 0 70.7n 0 70.75n {vdd} 71.7n {vdd}
+ 71.75n 0 73.7n 0 73.75n {vdd} 75.7n {vdd}
+ 75.75n 0 76.7n 0 76.75n {vdd} 78.7n {vdd}
+ 78.75n 0 79.7n 0 79.75n {vdd} 80.7n {vdd}
+ 80.75n 0 81.7n 0 81.75n {vdd} 83.7n {vdd}
+ 83.75n 0 84.7n 0 84.75n {vdd} 88.7n {vdd}
+ 88.75n 0 89.7n 0 89.75n {vdd} 91.7n {vdd}
+ 91.75n 0 94.7n 0 94.75n {vdd} 96.7n {vdd}
+ 96.75n 0 97.7n 0 97.75n {vdd} 98.7n {vdd}
+ 98.75n 0 100.7n 0 100.75n {vdd} 101.7n {vdd}
+ 101.75n 0 102.7n 0 102.75n {vdd} 105.7n {vdd}
+ 105.75n 0 106.7n 0 106.75n {vdd} 109.7n {vdd}
+ 109.75n 0 111.7n 0 111.75n {vdd} 113.7n {vdd}
+ 113.75n 0 115.7n 0 115.75n {vdd} 116.7n {vdd}
+ 116.75n 0 117.7n 0 117.75n {vdd} 118.7n {vdd}
+ 118.75n 0 119.7n 0 119.75n {vdd} 120.7n {vdd}
+ 120.75n 0 121.7n 0 121.75n {vdd}
+ ) td={shift}
Rqe qe_source qe 50
Rqo qo_source qo 50

* device
Vdut vdd_dut 0 {vdd}
Xdut qe qo ck ckb re ro vdd_dut 0 rx_retimer

* next stage inputs
* rx_demux presents one clocked inverter gate of 0.75 um at re and ro, and
* the delay cell's input is the nearest kit gate (0.84 um)
Vload vdd_load 0 {vdd}
Xload_even delayed_even re vdd_load 0 sg13g2_dlygate4sd1_1
Xload_odd delayed_odd ro vdd_load 0 sg13g2_dlygate4sd1_1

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

  * rising and falling delays of re and ro after ck rises
  let delay_min = 1000
  let delay_max = -1
  let found = 0
  foreach output re ro
    foreach edge rise fall
      let switch = -1
      let ck_rise = -1
      meas tran switch when v($output)=$half_vdd $edge=2 from=10n
      meas tran ck_rise when v(ck)=$half_vdd rise=last to=$&switch
      if ck_rise gt 0
        let delay = (switch - ck_rise) * 1e12
        if delay lt delay_min
          let delay_min = delay
        end
        if delay gt delay_max
          let delay_max = delay
        end
        let found = found + 1
      end
    end
  end
  if moved eq 0
    if charge lt 0
      echo "energy_fj_per_bit = $&energy"
    end
    if found eq 4
      echo "delay_min_ps = $&delay_min"
      echo "delay_max_ps = $&delay_max"
    end
  end

  * every bit of both streams on a 5 ps grid
  * qe[j] reaches re and qo[j] reaches ro after the rising edge j + 1 of ck,
  * so both are read 100 ps before edge j + 2
  linearize v(qe_source) v(qo_source) v(re) v(ro)
  let half = $half_vdd
  let moved = $shift
  let errors = 0
  let ones = 0
  let j = 0
  while j lt 127
    let now = floor((1.025n + (j + 2) * 1n - 100p) / 5p + 0.5)
    let even_index = floor((1.725n + j * 1n + moved) / 5p + 0.5)
    let odd_index = floor((2.225n + j * 1n + moved) / 5p + 0.5)
    let even_sent = v(qe_source)[even_index] gt half
    let odd_sent = v(qo_source)[odd_index] gt half
    let even_got = v(re)[now] gt half
    let odd_got = v(ro)[now] gt half
    let errors = errors + abs(even_got - even_sent) + abs(odd_got - odd_sent)
    let ones = ones + even_sent + odd_sent
    let j = j + 1
  end

  if moved lt 0
    echo "errors_early_100ps = $&errors"
  end
  if moved gt 0
    echo "errors_late_100ps = $&errors"
  end
  if moved eq 0
    echo "errors = $&errors"
    echo "bits = 254"
    echo "ones = $&ones"
  end
  destroy all
end
.endc
.end
