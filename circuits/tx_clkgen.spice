.subckt tx_clkgen ck2g ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 vdd vss

* clock split
* the pass gate stands in for an inverter so both latch clocks see two stages from ck2g
* 0.7u/1.4u puts the cklow and ckhigh edges within 2 ps of each other at typical
XTN ck2g vdd cka vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XTP ck2g vss cka vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XIB ck2g ckb vdd vss tx_clkgen_inv wn=1u wp=2u
* each clock drives two tails, two heads and the other clock's latches, about 15 fF
XIA cka cklow vdd vss tx_clkgen_inv wn=2u wp=4u
XIH ckb ckhigh vdd vss tx_clkgen_inv wn=2u wp=4u

* johnson ring
* two master-slave pairs, so all four states of the ring are legal and it needs no reset
XL1 qb4 q4 ckhigh cklow q1 qb1 vdd vss tx_clkgen_latch
XL2 q1 qb1 cklow ckhigh q2 qb2 vdd vss tx_clkgen_latch
XL3 q2 qb2 ckhigh cklow q3 qb3 vdd vss tx_clkgen_latch
XL4 q3 qb3 cklow ckhigh q4 qb4 vdd vss tx_clkgen_latch

* phase buffers
XB0 q1 ph0 vdd vss tx_clkgen_buffer
XB1 q2 ph1 vdd vss tx_clkgen_buffer
XB2 q3 ph2 vdd vss tx_clkgen_buffer
XB3 q4 ph3 vdd vss tx_clkgen_buffer
XB4 qb1 ph4 vdd vss tx_clkgen_buffer
XB5 qb2 ph5 vdd vss tx_clkgen_buffer
XB6 qb3 ph6 vdd vss tx_clkgen_buffer
XB7 qb4 ph7 vdd vss tx_clkgen_buffer

* word clock
* clocked by ph2 because the serializer needs ck250 to switch after its s1 launch and well before the next s0 launch
XDIV word wordb ph2 wordb vdd vdd vss sg13g2_dfrbp_1
* buf_4 for eight clock, data and select pins in the serializer and the word logic beyond
XWB ck250 word vdd vss sg13g2_buf_4
.ends tx_clkgen

.subckt tx_clkgen_inv a y vdd vss wn=1u wp=2u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends tx_clkgen_inv

.subckt tx_clkgen_latch d db ck ckn q qb vdd vss
* clocked pull-down and pull-up, transparent while ck is high
* pmos twice the nmos so both outputs switch together and the phases keep 50% duty
XMT tail ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMD qb d tail vss sg13_lv_nmos w=2u l=0.13u ng=1
XMDB q db tail vss sg13_lv_nmos w=2u l=0.13u ng=1
XPT head ckn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XPD q db head vdd sg13_lv_pmos w=4u l=0.13u ng=1
XPDB qb d head vdd sg13_lv_pmos w=4u l=0.13u ng=1

* keeper, a fifth of the stacks so it never slows a transition much
XPK q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNK q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XPKB qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNKB qb q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
.ends tx_clkgen_latch

.subckt tx_clkgen_buffer a y vdd vss
* weak pmos delays the falling phase edge to make up for the latch's slower rise
XI1 a mid vdd vss tx_clkgen_inv wn=1.2u wp=1.6u
* drives one driver phase input, its route and a serializer flop, up to 70 fF
XI2 mid y vdd vss tx_clkgen_inv wn=4u wp=8u
.ends tx_clkgen_buffer
