.subckt rx_demux re ro ck q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd vss
* q0..q7 change about 0.3 ns after the falling edge of ck250 and are held for
* 4 ns, so they are valid with about 1.7 ns of setup and 2.3 ns of hold around
* its rising edge. q0 is the oldest bit and q7 the newest.

* even shift register
Xeven0 even0 ck re vdd vdd vss sg13g2_dfrbpq_1
Xeven1 even1 ck even0 vdd vdd vss sg13g2_dfrbpq_1
Xeven2 even2 ck even1 vdd vdd vss sg13g2_dfrbpq_1
Xeven3 even3 ck even2 vdd vdd vss sg13g2_dfrbpq_1

* odd shift register
Xodd0 odd0 ck ro vdd vdd vss sg13g2_dfrbpq_1
Xodd1 odd1 ck odd0 vdd vdd vss sg13g2_dfrbpq_1
Xodd2 odd2 ck odd1 vdd vdd vss sg13g2_dfrbpq_1
Xodd3 odd3 ck odd2 vdd vdd vss sg13g2_dfrbpq_1

* divide by 2 and 4 on the falling edge
* the word register is clocked half a cycle away from the shift registers so
* it has about 500 ps of setup and hold at every corner
Xckn ckn ck vdd vss sg13g2_inv_1
Xdiv2 half halfb ckn halfb vdd vdd vss sg13g2_dfrbp_1
Xdiv4 quarter quarterb ckn quarternext vdd vdd vss sg13g2_dfrbp_1
Xcarry quarternext quarter half vdd vss sg13g2_xor2_1
* buf_2 for the eight word flops
Xword word quarter vdd vss sg13g2_buf_2

* word register
Xq0 q0 word even3 vdd vdd vss sg13g2_dfrbpq_1
Xq1 q1 word odd3 vdd vdd vss sg13g2_dfrbpq_1
Xq2 q2 word even2 vdd vdd vss sg13g2_dfrbpq_1
Xq3 q3 word odd2 vdd vdd vss sg13g2_dfrbpq_1
Xq4 q4 word even1 vdd vdd vss sg13g2_dfrbpq_1
Xq5 q5 word odd1 vdd vdd vss sg13g2_dfrbpq_1
Xq6 q6 word even0 vdd vdd vss sg13g2_dfrbpq_1
Xq7 q7 word odd0 vdd vdd vss sg13g2_dfrbpq_1

* word clock
Xck250 ck250 word vdd vss sg13g2_inv_2
.ends
