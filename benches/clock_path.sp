clock path from the receiver pad to the slicer clocks

* pad clock of the long route at the slow corner, about +-50 mV and 0.56 mV/ps at the crossing,
* from 50 ohm into the 68 ohm termination, so the source swing is 118/68 of the pad swing
.param amp={0.05*118/68} edge=180p

* code 0 while the coupling settles, then 24, 64 and 127
.func row(c, h) {vdd*min(max(floor(c/16) - h, 0), 1)}
.func fine(c, l) {vdd*min(max(c - 16*floor(c/16) - l, 0), 1)}
.param c1=0 c2=24 c3=64 c4=127 t2=24n t3=30n t4=37n

* rails come up over the first nanosecond, so the bias settles as in the lane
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

* code lines from the logic, through its output resistance and 20 fF of route
vrow0 row0_drive 0 pwl(0 {row(c1, 0)} {t2} {row(c1, 0)} {t2 + 50p} {row(c2, 0)} {t3} {row(c2, 0)} {t3 + 50p} {row(c3, 0)} {t4} {row(c3, 0)} {t4 + 50p} {row(c4, 0)})
vrow1 row1_drive 0 pwl(0 {row(c1, 1)} {t2} {row(c1, 1)} {t2 + 50p} {row(c2, 1)} {t3} {row(c2, 1)} {t3 + 50p} {row(c3, 1)} {t4} {row(c3, 1)} {t4 + 50p} {row(c4, 1)})
vrow2 row2_drive 0 pwl(0 {row(c1, 2)} {t2} {row(c1, 2)} {t2 + 50p} {row(c2, 2)} {t3} {row(c2, 2)} {t3 + 50p} {row(c3, 2)} {t4} {row(c3, 2)} {t4 + 50p} {row(c4, 2)})
vrow3 row3_drive 0 pwl(0 {row(c1, 3)} {t2} {row(c1, 3)} {t2 + 50p} {row(c2, 3)} {t3} {row(c2, 3)} {t3 + 50p} {row(c3, 3)} {t4} {row(c3, 3)} {t4 + 50p} {row(c4, 3)})
vrow4 row4_drive 0 pwl(0 {row(c1, 4)} {t2} {row(c1, 4)} {t2 + 50p} {row(c2, 4)} {t3} {row(c2, 4)} {t3 + 50p} {row(c3, 4)} {t4} {row(c3, 4)} {t4 + 50p} {row(c4, 4)})
vrow5 row5_drive 0 pwl(0 {row(c1, 5)} {t2} {row(c1, 5)} {t2 + 50p} {row(c2, 5)} {t3} {row(c2, 5)} {t3 + 50p} {row(c3, 5)} {t4} {row(c3, 5)} {t4 + 50p} {row(c4, 5)})
vrow6 row6_drive 0 pwl(0 {row(c1, 6)} {t2} {row(c1, 6)} {t2 + 50p} {row(c2, 6)} {t3} {row(c2, 6)} {t3 + 50p} {row(c3, 6)} {t4} {row(c3, 6)} {t4 + 50p} {row(c4, 6)})
vfine0 fine0_drive 0 pwl(0 {fine(c1, 0)} {t2} {fine(c1, 0)} {t2 + 50p} {fine(c2, 0)} {t3} {fine(c2, 0)} {t3 + 50p} {fine(c3, 0)} {t4} {fine(c3, 0)} {t4 + 50p} {fine(c4, 0)})
vfine1 fine1_drive 0 pwl(0 {fine(c1, 1)} {t2} {fine(c1, 1)} {t2 + 50p} {fine(c2, 1)} {t3} {fine(c2, 1)} {t3 + 50p} {fine(c3, 1)} {t4} {fine(c3, 1)} {t4 + 50p} {fine(c4, 1)})
vfine2 fine2_drive 0 pwl(0 {fine(c1, 2)} {t2} {fine(c1, 2)} {t2 + 50p} {fine(c2, 2)} {t3} {fine(c2, 2)} {t3 + 50p} {fine(c3, 2)} {t4} {fine(c3, 2)} {t4 + 50p} {fine(c4, 2)})
vfine3 fine3_drive 0 pwl(0 {fine(c1, 3)} {t2} {fine(c1, 3)} {t2 + 50p} {fine(c2, 3)} {t3} {fine(c2, 3)} {t3 + 50p} {fine(c3, 3)} {t4} {fine(c3, 3)} {t4 + 50p} {fine(c4, 3)})
vfine4 fine4_drive 0 pwl(0 {fine(c1, 4)} {t2} {fine(c1, 4)} {t2 + 50p} {fine(c2, 4)} {t3} {fine(c2, 4)} {t3 + 50p} {fine(c3, 4)} {t4} {fine(c3, 4)} {t4 + 50p} {fine(c4, 4)})
vfine5 fine5_drive 0 pwl(0 {fine(c1, 5)} {t2} {fine(c1, 5)} {t2 + 50p} {fine(c2, 5)} {t3} {fine(c2, 5)} {t3 + 50p} {fine(c3, 5)} {t4} {fine(c3, 5)} {t4 + 50p} {fine(c4, 5)})
vfine6 fine6_drive 0 pwl(0 {fine(c1, 6)} {t2} {fine(c1, 6)} {t2 + 50p} {fine(c2, 6)} {t3} {fine(c2, 6)} {t3 + 50p} {fine(c3, 6)} {t4} {fine(c3, 6)} {t4 + 50p} {fine(c4, 6)})
vfine7 fine7_drive 0 pwl(0 {fine(c1, 7)} {t2} {fine(c1, 7)} {t2 + 50p} {fine(c2, 7)} {t3} {fine(c2, 7)} {t3 + 50p} {fine(c3, 7)} {t4} {fine(c3, 7)} {t4 + 50p} {fine(c4, 7)})
vfine8 fine8_drive 0 pwl(0 {fine(c1, 8)} {t2} {fine(c1, 8)} {t2 + 50p} {fine(c2, 8)} {t3} {fine(c2, 8)} {t3 + 50p} {fine(c3, 8)} {t4} {fine(c3, 8)} {t4 + 50p} {fine(c4, 8)})
vfine9 fine9_drive 0 pwl(0 {fine(c1, 9)} {t2} {fine(c1, 9)} {t2 + 50p} {fine(c2, 9)} {t3} {fine(c2, 9)} {t3 + 50p} {fine(c3, 9)} {t4} {fine(c3, 9)} {t4 + 50p} {fine(c4, 9)})
vfine10 fine10_drive 0 pwl(0 {fine(c1, 10)} {t2} {fine(c1, 10)} {t2 + 50p} {fine(c2, 10)} {t3} {fine(c2, 10)} {t3 + 50p} {fine(c3, 10)} {t4} {fine(c3, 10)} {t4 + 50p} {fine(c4, 10)})
vfine11 fine11_drive 0 pwl(0 {fine(c1, 11)} {t2} {fine(c1, 11)} {t2 + 50p} {fine(c2, 11)} {t3} {fine(c2, 11)} {t3 + 50p} {fine(c3, 11)} {t4} {fine(c3, 11)} {t4 + 50p} {fine(c4, 11)})
vfine12 fine12_drive 0 pwl(0 {fine(c1, 12)} {t2} {fine(c1, 12)} {t2 + 50p} {fine(c2, 12)} {t3} {fine(c2, 12)} {t3 + 50p} {fine(c3, 12)} {t4} {fine(c3, 12)} {t4 + 50p} {fine(c4, 12)})
vfine13 fine13_drive 0 pwl(0 {fine(c1, 13)} {t2} {fine(c1, 13)} {t2 + 50p} {fine(c2, 13)} {t3} {fine(c2, 13)} {t3 + 50p} {fine(c3, 13)} {t4} {fine(c3, 13)} {t4 + 50p} {fine(c4, 13)})
vfine14 fine14_drive 0 pwl(0 {fine(c1, 14)} {t2} {fine(c1, 14)} {t2 + 50p} {fine(c2, 14)} {t3} {fine(c2, 14)} {t3 + 50p} {fine(c3, 14)} {t4} {fine(c3, 14)} {t4 + 50p} {fine(c4, 14)})
rrow0 row0_drive row0 1k
rrow1 row1_drive row1 1k
rrow2 row2_drive row2 1k
rrow3 row3_drive row3 1k
rrow4 row4_drive row4 1k
rrow5 row5_drive row5 1k
rrow6 row6_drive row6 1k
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k
rfine3 fine3_drive fine3 1k
rfine4 fine4_drive fine4 1k
rfine5 fine5_drive fine5 1k
rfine6 fine6_drive fine6 1k
rfine7 fine7_drive fine7 1k
rfine8 fine8_drive fine8 1k
rfine9 fine9_drive fine9 1k
rfine10 fine10_drive fine10 1k
rfine11 fine11_drive fine11 1k
rfine12 fine12_drive fine12 1k
rfine13 fine13_drive fine13 1k
rfine14 fine14_drive fine14 1k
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
tran 10p 46n

let half = v(vdd_delay)[length(v(vdd_delay)) - 1]/2
let misses = 0
let duty_max = 0
let delay0 = 0
let delay24 = 0
compose codes values 0 24 64 127
compose starts values 18.2e-9 24.6e-9 30.6e-9 37.6e-9

* pad swing after settling
meas tran pad_high max v(pad) from=18n to=24n
meas tran pad_low min v(pad) from=18n to=24n
let pad_swing = (pad_high - pad_low)*0.5e3

let segment = 0
while segment lt 4
  let code = codes[segment]
  let start = starts[segment]

  * one rising pad crossing, followed through every fourth stage of the line,
  * because the whole line is longer than a clock period
  let tpad = -1
  meas tran tpad when v(pad)=0 rise=1 td=$&start
  let t = -1
  meas tran t when v(ckr)=$&half rise=1 td=$&tpad
  let tckr = t
  let ok = (tpad gt 0) & (tckr gt 0)
  let tnode = tckr
  let node = 1
  while node lt 34
    let t = -1
    meas tran t when v(xdelay.n$&node)=$&half fall=1 td=$&tnode
    if t lt 0
      let ok = 0
    end
    let tnode = t
    let node = node + 4
  end

  * y rises and yb falls four stages after n33, then one whole period of each
  let ty = -1
  let tyf = -1
  let ty2 = -1
  let tyb = -1
  let tybr = -1
  let tyb2 = -1
  meas tran ty when v(y)=$&half rise=1 td=$&tnode
  meas tran tyf when v(y)=$&half fall=1 td=$&ty
  meas tran ty2 when v(y)=$&half rise=1 td=$&tyf
  meas tran tyb when v(yb)=$&half fall=1 td=$&tnode
  meas tran tybr when v(yb)=$&half rise=1 td=$&tyb
  meas tran tyb2 when v(yb)=$&half fall=1 td=$&tybr
  if (ty lt 0) | (tyf lt 0) | (ty2 lt 0) | (tyb lt 0) | (tybr lt 0) | (tyb2 lt 0)
    let ok = 0
  end
  if ok eq 0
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
  let delay = (ty - tpad)*1e12
  if code eq 0
    let delay0 = delay
  end
  if code eq 24
    let delay24 = delay
  end
  echo code $&code delay $&delay ps, duty error y $&error_y yb $&error_yb ps
  let segment = segment + 1
end

echo "missed_edges = $&misses"
echo "pad_swing_mv = $&pad_swing"
echo "duty_error_ps = $&duty_max"
echo "delay0_ps = $&delay0"
echo "delay24_ps = $&delay24"
.endc

.end
