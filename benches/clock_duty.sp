clock-path duty cycle at code 0, one mismatch sample

* pad clock of the long route at the slow corner, as in the clock-path bench
.param amp={0.05*118/68} edge=180p

* rails come up over the first nanosecond
vclock_rx vdd_clock_rx 0 pwl(0 0 1n {vdd})
vdelay vdd_delay 0 pwl(0 0 1n {vdd})
vload vload 0 pwl(0 0 1n {vdd})

* pad
vclk clk 0 pulse({-amp} {amp} 0.5n {edge} {edge} {500p - edge} 1n)
rclk clk pad 50
xpad pad vdd_clock_rx 0 pad_esd
xterm pad route 0 rx_term
xcw_pad pad 0 cparasitic c=10f
vroute route_drive 0 pwl(0 0 1n {vdd})
rroute route_drive route 1k
xcw_route route 0 cparasitic c=20f

* receiver and delay line as in the lane
xclock_rx pad ckr ckrb vdd_clock_rx 0 clock_rx
xcw_ckr ckr 0 cparasitic c=5f
xcw_ckrb ckrb 0 cparasitic c=5f
xdelay ckr y yb row0 row1 row2 row3 row4 row5 row6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ vdd_delay 0 delay_line

* code 0 from the logic's drivers, each line with its 20 fF of route
vcode code 0 dc 0
rrow0 code row0 1k
rrow1 code row1 1k
rrow2 code row2 1k
rrow3 code row3 1k
rrow4 code row4 1k
rrow5 code row5 1k
rrow6 code row6 1k
rfine0 code fine0 1k
rfine1 code fine1 1k
rfine2 code fine2 1k
rfine3 code fine3 1k
rfine4 code fine4 1k
rfine5 code fine5 1k
rfine6 code fine6 1k
rfine7 code fine7 1k
rfine8 code fine8 1k
rfine9 code fine9 1k
rfine10 code fine10 1k
rfine11 code fine11 1k
rfine12 code fine12 1k
rfine13 code fine13 1k
rfine14 code fine14 1k
xcw_row0 row0 0 cparasitic c=20f
xcw_row1 row1 0 cparasitic c=20f
xcw_row2 row2 0 cparasitic c=20f
xcw_row3 row3 0 cparasitic c=20f
xcw_row4 row4 0 cparasitic c=20f
xcw_row5 row5 0 cparasitic c=20f
xcw_row6 row6 0 cparasitic c=20f
xcw_fine0 fine0 0 cparasitic c=20f
xcw_fine1 fine1 0 cparasitic c=20f
xcw_fine2 fine2 0 cparasitic c=20f
xcw_fine3 fine3 0 cparasitic c=20f
xcw_fine4 fine4 0 cparasitic c=20f
xcw_fine5 fine5 0 cparasitic c=20f
xcw_fine6 fine6 0 cparasitic c=20f
xcw_fine7 fine7 0 cparasitic c=20f
xcw_fine8 fine8 0 cparasitic c=20f
xcw_fine9 fine9 0 cparasitic c=20f
xcw_fine10 fine10 0 cparasitic c=20f
xcw_fine11 fine11 0 cparasitic c=20f
xcw_fine12 fine12 0 cparasitic c=20f
xcw_fine13 fine13 0 cparasitic c=20f
xcw_fine14 fine14 0 cparasitic c=20f

* lane loads: each output drives a slicer's clock buffer and rx_retimer's
* clock gates, y also rx_demux's input inverter, and each has 15 fF of spine
xcw_y y 0 cparasitic c=15f
xcw_yb yb 0 cparasitic c=15f

* slicer clock buffers, with the rest of each slicer's clock net as one inverter
XMNSY sy y 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPSY sy y vload vload sg13_lv_pmos w=3u l=0.13u ng=2
XMNSY2 sy2 sy 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMPSY2 sy2 sy vload vload sg13_lv_pmos w=3u l=0.13u ng=1
XMNSYB syb yb 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPSYB syb yb vload vload sg13_lv_pmos w=3u l=0.13u ng=2
XMNSYB2 syb2 syb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMPSYB2 syb2 syb vload vload sg13_lv_pmos w=3u l=0.13u ng=1

* the retimer itself, its inputs held at one of each level so half its clocked stacks conduct
vq vq 0 pwl(0 0 1n {vdd})
rqe vq qe 1k
rqeb qeb 0 1k
rqo qo 0 1k
rqob vq qob 1k
xretimer qe qeb qo qob y yb re ro vload 0 rx_retimer

* rx_demux's input inverter and its first driver
XMNDX dx y 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPDX dx y vload vload sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNDD dd dx 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMPDD dd dx vload vload sg13_lv_pmos w=2u l=0.13u ng=1

.control
set num_threads=1
tran 10p 21n

* two whole periods of y and yb after the bias has settled
let half = v(vdd_delay)[length(v(vdd_delay)) - 1]/2
let misses = 0
let duty_max = 0
compose starts values 16.2e-9 18.2e-9
let k = 0
while k lt 2
  let start = starts[k]
  let ty = -1
  let tyf = -1
  let ty2 = -1
  let tyb = -1
  let tybr = -1
  let tyb2 = -1
  meas tran ty when v(y)=$&half rise=1 td=$&start
  meas tran tyf when v(y)=$&half fall=1 td=$&ty
  meas tran ty2 when v(y)=$&half rise=1 td=$&tyf
  meas tran tyb when v(yb)=$&half fall=1 td=$&start
  meas tran tybr when v(yb)=$&half rise=1 td=$&tyb
  meas tran tyb2 when v(yb)=$&half fall=1 td=$&tybr
  if (ty lt 0) | (tyf lt 0) | (ty2 lt 0) | (tyb lt 0) | (tybr lt 0) | (tyb2 lt 0)
    let misses = misses + 1
  end

  * high time against half the period
  let error_y = ((tyf - ty) - (ty2 - ty)/2)*1e12
  let error_yb = ((tyb2 - tybr) - (tyb2 - tyb)/2)*1e12
  if abs(error_y) gt duty_max
    let duty_max = abs(error_y)
  end
  if abs(error_yb) gt duty_max
    let duty_max = abs(error_yb)
  end
  echo from $&start duty error y $&error_y yb $&error_yb ps
  let k = k + 1
end

* a missed edge leaves a duty error that no limit can pass
if misses gt 0
  let duty_max = 1000
end
echo "missed_edges = $&misses"
echo "duty_error_ps = $&duty_max"
.endc

.end
