.subckt rx_demux re ro ck q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd vss

* local clock
* A small input inverter keeps this block's load on ck near 1 um of gate, so
* the slicers and rx_retimer see the same clock load in the lane as in their
* benches. ckd follows ck by two stages and ckdb by three.
XMNin ckx ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPin ckx ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* 1u/2u for the clock pins of ten flops and their keepers
XMNckd ckd ckx vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPckd ckd ckx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNckdb ckdb ckd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPckdb ckdb ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* shift registers on the falling edge of ck
* re and ro change just after a rising edge of ck, so taking them half a
* period later leaves about 400 ps of setup and of hold at every corner.
Xeven0 re ckdb ckd even0 vdd vss rx_demux_flop
Xeven1 even0 ckdb ckd even1 vdd vss rx_demux_flop
Xeven2 even1 ckdb ckd even2 vdd vss rx_demux_flop
Xeven3 even2 ckdb ckd even3 vdd vss rx_demux_flop
Xodd0 ro ckdb ckd odd0 vdd vss rx_demux_flop
Xodd1 odd0 ckdb ckd odd1 vdd vss rx_demux_flop
Xodd2 odd1 ckdb ckd odd2 vdd vss rx_demux_flop
Xodd3 odd2 ckdb ckd odd3 vdd vss rx_demux_flop

* divide by 4 on the rising edge
* a 2-bit Johnson counter has no unused state, so it runs from any power-up state
Xdiv0 lateb ckd ckdb early vdd vss rx_demux_flop_strong
Xdiv1 early ckd ckdb late vdd vss rx_demux_flop
XMNlate lateb late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPlate lateb late vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

* word window, ckdb high while early is high and late is low
* ckdb sits next to the output so the window closes on its own edge
XMNw1 windowb ckdb windown1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNw2 windown1 early windown2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNw3 windown2 lateb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPw1 windowb ckdb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPw2 windowb early vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPw3 windowb lateb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
* 0.5u/1u for the eight latch enables
XMNwindow window windowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPwindow window windowb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* word register
* the latches open while the shift registers move, so q can glitch for a few
* tens of ps at the start of the window. The capture register samples about 1.2 ns later.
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
Xmaster d ck ckb master vdd vss rx_demux_stage

* slave, transparent while ck is high
* It takes the clocked node itself, so a clocked inverter drives a clocked
* inverter, which cannot race through while both clocks are briefly high or low.
Xslave master ckb ck q vdd vss rx_demux_stage
.ends

.subckt rx_demux_flop_strong d ck ckb q vdd vss
* master, transparent while ck is low
Xmaster d ck ckb master vdd vss rx_demux_stage

* slave, transparent while ck is high
* 1u/1.5u so the word clock inverter, the window gate and the next flop see a sharp edge
* 0.6u keeper, as the wide stage's clock feedthrough lifted q 110 mV above the rail at slow with 0.15u
Xslave master ckb ck q vdd vss rx_demux_stage wn=1u wp=1.5u wk=0.6u
.ends

.subckt rx_demux_stage d ckp ckn y vdd vss wn=0.3u wp=0.45u wk=0.15u
* clocked inverter, on while ckp is low and ckn high
* each load is one or two small gates, so 0.3u/0.45u serves at 1 GHz
XMP1 inputp d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMP2 y ckp inputp vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMN2 y ckn inputn vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMN1 inputn d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1

* keeper, on while the stage is off
* y would float for half a period, and at 125 C it drifts. The keeper is
* switched off while the stage writes, because a standing keeper against the
* pmos stack stretched a write at the slow corner past 300 ps.
XMPf yb y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNf yb y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPk1 keepp yb vdd vdd sg13_lv_pmos w={wk} l=0.13u ng=1
XMPk2 y ckn keepp vdd sg13_lv_pmos w={wk} l=0.13u ng=1
XMNk2 y ckp keepn vss sg13_lv_nmos w={wk} l=0.13u ng=1
XMNk1 keepn yb vss vss sg13_lv_nmos w={wk} l=0.13u ng=1
.ends

.subckt rx_demux_latch d enable enableb q vdd vss
* clocked inverter, open while enable is high
XMPd1 inputp d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPd2 store enableb inputp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNd2 store enable inputn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNd1 inputn d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* keeper, on while the latch is closed
XMPk1 keepp q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPk2 store enable keepp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMNk2 store enableb keepn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNk1 keepn q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* output
* 0.42u/0.64u drives one kit flop D pin and its route
XMNq q store vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XMPq q store vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
