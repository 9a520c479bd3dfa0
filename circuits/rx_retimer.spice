.subckt rx_retimer qe qo ck ckb re ro vdd vss
* re and ro change together 90 to 175 ps after a rising edge of ck and are
* valid at the next rising edge. re[n] is the even bit sampled half a cycle
* before ro[n], so the serial order is re[n], ro[n], re[n+1].

* local clock for the output flops
* the 90 to 175 ps window spans the slow to fast delay ratio of the chain
* below, so the rppd and the 0.8u/1.6u inverters put the delay in its middle
XRck ck ckslow vss rppd w=0.5u l=1u
XMNckn ckn ckslow vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPckn ckn ckslow vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMNckp ckp ckn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPckp ckp ckn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1

* slicer outputs
* minimum inverters keep the load on the slicer latch small
XMNine qen qe vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPine qen qe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNino qon qo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPino qon qo vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* even bit moved to the falling edge of ck
* capturing qe on ckb leaves a whole cycle for its path to re
Xearly qen ckb ck early vdd vss rx_retimer_flop

* both bits on the rising edge of ck
Xeven early ckp ckn evenb vdd vss rx_retimer_flop_output
Xodd qon ckp ckn oddb vdd vss rx_retimer_flop_output

* outputs
* 0.9u pmos against 0.3u nmos evens out the rising and falling delays, since
* the slave's pmos side opens one clock stage before its nmos side
XMNre re evenb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPre re evenb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
XMNro ro oddb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPro ro oddb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
.ends

.subckt rx_retimer_flop d ck ckb q vdd vss
* master, transparent while ck is low
* each load is one gate, so 0.3u/0.45u serves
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

.subckt rx_retimer_flop_output d ck ckb q vdd vss
* master, transparent while ck is low
XMPm1 masterp d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPm2 master ck masterp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNm2 master ckb mastern vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNm1 mastern d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* slave, transparent while ck is high
* 0.6u/0.9u keeps the slave a small part of the clock-to-output delay
XMPs1 slavep master vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
XMPs2 q ckb slavep vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
XMNs2 q ck slaven vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNs1 slaven master vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends
