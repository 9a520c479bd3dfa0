.subckt rx_demux re ro ck q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd vss
* q0..q7 change about 0.25 ns after a rising edge of ck and are held for 4 ns.
* ck250 rises about 1.4 ns after they change, so they are valid with about
* 1.4 ns of setup and 2.6 ns of hold around its rising edge. q0 is the oldest
* bit and q7 the newest.

* local clock
* 1u/2u keeps the edge on ten flops short, because it sets the hold time at re and ro
XMNckn ckn ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPckn ckn ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* even shift register
Xeven0 re ck ckn even0 vdd vss rx_demux_flop
Xeven1 even0 ck ckn even1 vdd vss rx_demux_flop
Xeven2 even1 ck ckn even2 vdd vss rx_demux_flop
Xeven3 even2 ck ckn even3 vdd vss rx_demux_flop

* odd shift register
Xodd0 ro ck ckn odd0 vdd vss rx_demux_flop
Xodd1 odd0 ck ckn odd1 vdd vss rx_demux_flop
Xodd2 odd1 ck ckn odd2 vdd vss rx_demux_flop
Xodd3 odd2 ck ckn odd3 vdd vss rx_demux_flop

* divide by 4 on the falling edge
* a 2-bit Johnson counter has no unused state, so it runs from any power-up state
Xdiv0 lateb ckn ck early vdd vss rx_demux_flop_strong
Xdiv1 early ckn ck late vdd vss rx_demux_flop
XMNlate lateb late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPlate lateb late vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

* word window, ck high while early is high and late is low
* ck sits next to the output so the window closes on its own edge
XMNw1 windowb ck windown1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNw2 windown1 early windown2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNw3 windown2 lateb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPw1 windowb ck vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPw2 windowb early vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPw3 windowb lateb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
* 0.5u/1u for the eight latch enables
XMNwindow window windowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPwindow window windowb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* word register
* the latches open while the shift registers move, so q can glitch for a few
* tens of ps at the start of the window. The capture register samples 1.4 ns later.
Xq0 even3 window windowb q0 vdd vss rx_demux_latch
Xq1 odd3 window windowb q1 vdd vss rx_demux_latch
Xq2 even2 window windowb q2 vdd vss rx_demux_latch
Xq3 odd2 window windowb q3 vdd vss rx_demux_latch
Xq4 even1 window windowb q4 vdd vss rx_demux_latch
Xq5 odd1 window windowb q5 vdd vss rx_demux_latch
Xq6 even0 window windowb q6 vdd vss rx_demux_latch
Xq7 odd0 window windowb q7 vdd vss rx_demux_latch

* word clock
* 1u/2u drives the eight kit flop clock pins of the capture register
XMNck250 ck250 early vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPck250 ck250 early vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

.subckt rx_demux_flop d ck ckb q vdd vss
* master, transparent while ck is low
* each load is one or two small gates, so 0.3u/0.45u serves at 1 GHz
XMPm1 masterp d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPm2 master ck masterp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNm2 master ckb mastern vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNm1 mastern d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* slave, transparent while ck is high
XMPs1 slavep master vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPs2 q ckb slavep vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNs2 q ck slaven vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNs1 slaven master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt rx_demux_flop_strong d ck ckb q vdd vss
* master, transparent while ck is low
XMPm1 masterp d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPm2 master ck masterp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNm2 master ckb mastern vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNm1 mastern d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* slave, transparent while ck is high
* 1u/1.5u so the word clock inverter, the window gate and the next flop see a sharp edge
XMPs1 slavep master vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMPs2 q ckb slavep vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNs2 q ck slaven vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNs1 slaven master vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.subckt rx_demux_latch d enable enableb q vdd vss
* clocked inverter, open while enable is high
XMPd1 inputp d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPd2 store enableb inputp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNd2 store enable inputn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNd1 inputn d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* weak keeper
* long and narrow so the clocked inverter overrides it several times over
XMPk store q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMNk store q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* output
* 0.42u/0.64u drives one kit flop D pin and its route
XMNq q store vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XMPq q store vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
