.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck250 s0 s1 s2 s3 vdd vss

* word capture
* d0..d3 are taken on the falling edge of ck250 and d4..d7 on the next rising edge.
* each half must stay still from about 90 ps before its own edge to 35 ps after it at slow,
* and from 60 ps before to 20 ps after at fast. the 16:8 stage launches each half 2 ns
* before the edge that takes it
* 0.6u/1.2u for the clock gates of eight flops and two selects, about 25 fF
XMNckn ck250n ck250 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPckn ck250n ck250 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XL0 d0 ck250n ck250 low0 lowb0 vdd vss tx_serializer_flop
XL1 d1 ck250n ck250 low1 lowb1 vdd vss tx_serializer_flop
XL2 d2 ck250n ck250 low2 lowb2 vdd vss tx_serializer_flop
XL3 d3 ck250n ck250 low3 lowb3 vdd vss tx_serializer_flop
XH0 d4 ck250 ck250n high0 highb0 vdd vss tx_serializer_flop
XH1 d5 ck250 ck250n high1 highb1 vdd vss tx_serializer_flop
XH2 d6 ck250 ck250n high2 highb2 vdd vss tx_serializer_flop
XH3 d7 ck250 ck250n high3 highb3 vdd vss tx_serializer_flop

* half-word selects
* ck250 itself selects for s0 and s1, and a copy retimed on ph0 for s2 and s3,
* because a single select would leave only 500 ps between the ph6 and ph0 launches
XMNph0 ph0n ph0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPph0 ph0n ph0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XSEL ck250 ph0 ph0n late lateb vdd vss tx_serializer_flop
XM0 low0 high0 ck250 ck250n next0 vdd vss tx_serializer_mux
XM1 low1 high1 ck250 ck250n next1 vdd vss tx_serializer_mux
XM2 low2 high2 late lateb next2 vdd vss tx_serializer_mux
XM3 low3 high3 late lateb next3 vdd vss tx_serializer_mux

* launch on the phase one bit before each drive window
XF0 next0 ph0 s0 vdd vss tx_serializer_launch
XF1 next1 ph2 s1 vdd vss tx_serializer_launch
XF2 next2 ph4 s2 vdd vss tx_serializer_launch
XF3 next3 ph6 s3 vdd vss tx_serializer_launch
.ends tx_serializer

.subckt tx_serializer_flop d ck ckb q qb vdd vss
* static master-slave, takes d on the rising edge of ck
* master, transparent while ck is low
XMNm1 master ckb d vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPm1 master ck d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNm2 masterb master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPm2 masterb master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNm3 master ck mkeepn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNm4 mkeepn masterb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPm3 master ckb mkeepp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPm4 mkeepp masterb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* slave, transparent while ck is high, qb is its storage node
XMNs1 qb ck masterb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPs1 qb ckb masterb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNs2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPs2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNs3 qb ckb skeepn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNs4 skeepn q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPs3 qb ck skeepp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPs4 skeepp q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends tx_serializer_flop

.subckt tx_serializer_mux a0 a1 s sb y vdd vss
* y is a1 while s is high
XMN0 y sb a0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP0 y s a0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN1 y s a1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 y sb a1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends tx_serializer_mux

.subckt tx_serializer_launch d ck q vdd vss
* one small inverter keeps the phase load at a single gate pair
XMNck ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPck ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* master, transparent while ck is low
XMNm1 master ckb d vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPm1 master ck d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNm2 masterb master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPm2 masterb master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNm3 master ck mkeepn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNm4 mkeepn masterb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPm3 master ckb mkeepp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPm4 mkeepp masterb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* slave, transparent while ck is high
* the nmos of the slave gate sees ck directly, so q follows the phase edge by one gate
XMNs1 slave ck masterb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPs1 slave ckb masterb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNs3 slave ckb skeepn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNs4 skeepn q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPs3 slave ck skeepp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPs4 skeepp q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* 1.2u/2.4u for the driver's s input, about 40 fF
XMNs2 q slave vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMPs2 q slave vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
.ends tx_serializer_launch
