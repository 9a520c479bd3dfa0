.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 s0 s1 s2 s3 vdd vss

* word capture
* d0..d3 are taken on the falling edge of ck250 and d4..d7 on the next rising edge,
* so d must change between 0.5 ns and 1.5 ns after a rising edge of ck250
XCKN ck250n ck250 vdd vss sg13g2_inv_1
XL0 low0 ck250n d0 vdd vdd vss sg13g2_dfrbpq_1
XL1 low1 ck250n d1 vdd vdd vss sg13g2_dfrbpq_1
XL2 low2 ck250n d2 vdd vdd vss sg13g2_dfrbpq_1
XL3 low3 ck250n d3 vdd vdd vss sg13g2_dfrbpq_1
XH0 high0 ck250 d4 vdd vdd vss sg13g2_dfrbpq_1
XH1 high1 ck250 d5 vdd vdd vss sg13g2_dfrbpq_1
XH2 high2 ck250 d6 vdd vdd vss sg13g2_dfrbpq_1
XH3 high3 ck250 d7 vdd vdd vss sg13g2_dfrbpq_1

* half-word selects
* ck250 itself selects for s0 and s1, and a copy retimed on ph0 for s2 and s3,
* because a single select would leave only 500 ps between the ph6 and ph0 launches
XSEL late ph0 ck250 vdd vdd vss sg13g2_dfrbpq_1
XM0 next0 low0 high0 ck250 vdd vss sg13g2_mux2_1
XM1 next1 low1 high1 ck250 vdd vss sg13g2_mux2_1
XM2 next2 low2 high2 late vdd vss sg13g2_mux2_1
XM3 next3 low3 high3 late vdd vss sg13g2_mux2_1

* launch on the phase one bit before each drive window
* drive 2 for the driver's s input, about 40 fF
XF0 s0 ph0 next0 vdd vdd vss sg13g2_dfrbpq_2
XF1 s1 ph2 next1 vdd vdd vss sg13g2_dfrbpq_2
XF2 s2 ph4 next2 vdd vdd vss sg13g2_dfrbpq_2
XF3 s3 ph6 next3 vdd vdd vss sg13g2_dfrbpq_2
.ends tx_serializer
