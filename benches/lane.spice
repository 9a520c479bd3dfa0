* lull-ground lane, one data wire and its forwarded clock, above the block level

* wire loads are estimates at 0.1 fF/um until the blocks are drawn

.subckt lane_tx ck2g d0 d1 d2 d3 d4 d5 d6 d7 en pad_data pad_clock ck250 vswing_data vswing_clock vdd_data vdd_clock vdd_logic

* phases and serialiser
xclkgen ck2g ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 vdd_data 0 tx_clkgen
xserializer d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 s0 s1 s2 s3 vdd_data 0 tx_serializer

* bench clock into tx_clkgen, about 100 um
xcw_ck2g ck2g 0 cparasitic c=10f

* words from the logic's output register, about 200 um each
xcw_d0 d0 0 cparasitic c=20f
xcw_d1 d1 0 cparasitic c=20f
xcw_d2 d2 0 cparasitic c=20f
xcw_d3 d3 0 cparasitic c=20f
xcw_d4 d4 0 cparasitic c=20f
xcw_d5 d5 0 cparasitic c=20f
xcw_d6 d6 0 cparasitic c=20f
xcw_d7 d7 0 cparasitic c=20f

* word clock to the serializer and to the logic, about 300 um
xcw_ck250 ck250 0 cparasitic c=30f
xlogic_clock ck250 vdd_logic 0 lane_register_clock

* phase routes across the two drivers, about 250 um each
xcw_ph0 ph0 0 cparasitic c=25f
xcw_ph1 ph1 0 cparasitic c=25f
xcw_ph2 ph2 0 cparasitic c=25f
xcw_ph3 ph3 0 cparasitic c=25f
xcw_ph4 ph4 0 cparasitic c=25f
xcw_ph5 ph5 0 cparasitic c=25f
xcw_ph6 ph6 0 cparasitic c=25f
xcw_ph7 ph7 0 cparasitic c=25f

* serializer to data driver, about 100 um each
xcw_s0 s0 0 cparasitic c=10f
xcw_s1 s1 0 cparasitic c=10f
xcw_s2 s2 0 cparasitic c=10f
xcw_s3 s3 0 cparasitic c=10f

* data driver
xdata s0 s1 s2 s3 ph0 ph2 ph4 ph6 en pad_data vswing_data vdd_data 0 gr_driver
xpad_data pad_data vdd_data 0 pad_esd
xcw_en en 0 cparasitic c=20f
xcw_pad_data pad_data 0 cparasitic c=5f

* clock driver, fixed 1010 half a bit after the data
xclock vdd_clock 0 vdd_clock 0 ph1 ph3 ph5 ph7 vdd_clock pad_clock vswing_clock vdd_clock 0 gr_driver
xpad_clock pad_clock vdd_clock 0 pad_esd
xcw_pad_clock pad_clock 0 cparasitic c=5f
.ends

.subckt lane_rx pad_data pad_clock route
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5
+ row0 row1 row2 row3 row4 row5 row6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd_data vdd_clock_rx vdd_delay vdd_logic

* pads and termination
xpad_data pad_data vdd_data 0 pad_esd
xpad_clock pad_clock vdd_clock_rx 0 pad_esd
xterm_data pad_data route 0 rx_term
xterm_clock pad_clock route 0 rx_term

* pad to termination and slicers, about 100 um each
xcw_pad_data pad_data 0 cparasitic c=10f
xcw_pad_clock pad_clock 0 cparasitic c=10f

* forwarded clock path
xclock_rx pad_clock ckr ckrb vdd_clock_rx 0 clock_rx
xdelay ckr ck ckb row0 row1 row2 row3 row4 row5 row6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ vdd_delay 0 delay_line
xcw_ckr ckr 0 cparasitic c=5f
xcw_ckrb ckrb 0 cparasitic c=5f

* clock spines to both slicers, the retimer and the demultiplexer, about 150 um each
xcw_ck ck 0 cparasitic c=15f
xcw_ckb ckb 0 cparasitic c=15f

* slicers against the receiver's ground
xeven pad_data 0 ck te0 te1 te2 te3 te4 te5 qe qeb vdd_data 0 slicer
xodd pad_data 0 ckb to0 to1 to2 to3 to4 to5 qo qob vdd_data 0 slicer

* slicers to retimer, about 50 um each
xcw_qe qe 0 cparasitic c=5f
xcw_qeb qeb 0 cparasitic c=5f
xcw_qo qo 0 cparasitic c=5f
xcw_qob qob 0 cparasitic c=5f

* retime and demultiplex
xretimer qe qeb qo qob ck ckb re ro vdd_data 0 rx_retimer
xdemux re ro ck q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd_data 0 rx_demux
xcw_re re 0 cparasitic c=5f
xcw_ro ro 0 cparasitic c=5f

* controls from the logic, about 200 um each
xcw_route route 0 cparasitic c=20f
xcw_te0 te0 0 cparasitic c=20f
xcw_te1 te1 0 cparasitic c=20f
xcw_te2 te2 0 cparasitic c=20f
xcw_te3 te3 0 cparasitic c=20f
xcw_te4 te4 0 cparasitic c=20f
xcw_te5 te5 0 cparasitic c=20f
xcw_to0 to0 0 cparasitic c=20f
xcw_to1 to1 0 cparasitic c=20f
xcw_to2 to2 0 cparasitic c=20f
xcw_to3 to3 0 cparasitic c=20f
xcw_to4 to4 0 cparasitic c=20f
xcw_to5 to5 0 cparasitic c=20f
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

* demultiplexer to the logic's capture register, about 200 um each
xcw_q0 q0 0 cparasitic c=20f
xcw_q1 q1 0 cparasitic c=20f
xcw_q2 q2 0 cparasitic c=20f
xcw_q3 q3 0 cparasitic c=20f
xcw_q4 q4 0 cparasitic c=20f
xcw_q5 q5 0 cparasitic c=20f
xcw_q6 q6 0 cparasitic c=20f
xcw_q7 q7 0 cparasitic c=20f
xcw_ck250 ck250 0 cparasitic c=20f

* capture register of the logic
xcapture0 q0 vdd_logic 0 lane_register_data
xcapture1 q1 vdd_logic 0 lane_register_data
xcapture2 q2 vdd_logic 0 lane_register_data
xcapture3 q3 vdd_logic 0 lane_register_data
xcapture4 q4 vdd_logic 0 lane_register_data
xcapture5 q5 vdd_logic 0 lane_register_data
xcapture6 q6 vdd_logic 0 lane_register_data
xcapture7 q7 vdd_logic 0 lane_register_data
xcapture_clock ck250 vdd_logic 0 lane_register_clock
.ends

* eight sg13g2_dfrbpq_1 reduced to the devices on their pins, with the kit cell's sizes and junctions
* D drives the cell's input inverter, whose nmos source sits on the reset device (on, so taken to vss here)
.subckt lane_register_data d vdd vss
xn db d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp db d vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
.ends

* CLK drives the cell's clock inverter, the same in all eight, so one device stands for eight with m=8
.subckt lane_register_clock ck vdd vss
xn ckn ck vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=8
xp ckn ck vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=8
.ends

* the neighbouring lane's receiver at the aggressor's far end, and its driver's pad at the near end
.subckt lane_neighbour near far en vdd
xpad_near near vdd 0 pad_esd
xpad_far far vdd 0 pad_esd
xterm far en 0 rx_term
xcw_near near 0 cparasitic c=5f
xcw_far far 0 cparasitic c=10f
xcw_en en 0 cparasitic c=20f
.ends
