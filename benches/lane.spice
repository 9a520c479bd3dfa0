* lull-ground lane, one data wire and its forwarded clock, above the block level

.subckt lane_tx ck2g d0 d1 d2 d3 d4 d5 d6 d7 en pad_data pad_clock ck250 vswing_data vswing_clock vdd_data vdd_clock

* phases and serialiser
xclkgen ck2g ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 vdd_data 0 tx_clkgen
xserializer d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 s0 s1 s2 s3 vdd_data 0 tx_serializer

* phase routes across the two drivers, about 300 um each
cw_ph0 ph0 0 25f
cw_ph1 ph1 0 25f
cw_ph2 ph2 0 25f
cw_ph3 ph3 0 25f
cw_ph4 ph4 0 25f
cw_ph5 ph5 0 25f
cw_ph6 ph6 0 25f
cw_ph7 ph7 0 25f

* data driver
xdata s0 s1 s2 s3 ph0 ph2 ph4 ph6 en pad_data vswing_data vdd_data 0 gr_driver
xpad_data pad_data vdd_data 0 pad_esd

* clock driver, fixed 1010 half a bit after the data
xclock vdd_clock 0 vdd_clock 0 ph1 ph3 ph5 ph7 vdd_clock pad_clock vswing_clock vdd_clock 0 gr_driver
xpad_clock pad_clock vdd_clock 0 pad_esd
.ends

.subckt lane_rx pad_data pad_clock route
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6
+ q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd_data vdd_clock_rx vdd_delay vdd_logic

* pads and termination
xpad_data pad_data vdd_data 0 pad_esd
xpad_clock pad_clock vdd_clock_rx 0 pad_esd
xterm_data pad_data route 0 rx_term
xterm_clock pad_clock route 0 rx_term

* forwarded clock path
xclock_rx pad_clock ckr ckrb vdd_clock_rx 0 clock_rx
xdelay ckr ck ckb dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd_delay 0 delay_line

* clock spines to both slicers and the retimer, about 150 um each
cw_ck ck 0 15f
cw_ckb ckb 0 15f

* slicers against the receiver's ground
xeven pad_data 0 ck te0 te1 te2 te3 te4 te5 qe qeb vdd_data 0 slicer
xodd pad_data 0 ckb to0 to1 to2 to3 to4 to5 qo qob vdd_data 0 slicer

* retime and demultiplex
xretimer qe qo ck ckb re ro vdd_data 0 rx_retimer
xdemux re ro ck q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd_data 0 rx_demux

* capture register of the logic, as the demultiplexer's load
xcap0 r0 ck250 q0 vdd_logic vdd_logic 0 sg13g2_dfrbpq_1
xcap1 r1 ck250 q1 vdd_logic vdd_logic 0 sg13g2_dfrbpq_1
xcap2 r2 ck250 q2 vdd_logic vdd_logic 0 sg13g2_dfrbpq_1
xcap3 r3 ck250 q3 vdd_logic vdd_logic 0 sg13g2_dfrbpq_1
xcap4 r4 ck250 q4 vdd_logic vdd_logic 0 sg13g2_dfrbpq_1
xcap5 r5 ck250 q5 vdd_logic vdd_logic 0 sg13g2_dfrbpq_1
xcap6 r6 ck250 q6 vdd_logic vdd_logic 0 sg13g2_dfrbpq_1
xcap7 r7 ck250 q7 vdd_logic vdd_logic 0 sg13g2_dfrbpq_1
.ends
