.subckt rx_retimer qe qo ck ckb re ro vdd vss
* re and ro change together about 100 ps after a rising edge of ck and are
* valid at the next rising edge. re[n] is the even bit sampled half a cycle
* before ro[n], so the serial order is re[n], ro[n], re[n+1].

* local clocks
* 1u/2u so each pair drives two flops with edges under 40 ps
XMNckn ckn ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPckn ckn ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNckp ckp ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPckp ckp ckn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* one flop only on the ckb pair
XMNckbn ckbn ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPckbn ckbn ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNckbp ckbp ckbn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPckbp ckbp ckbn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* even bit moved to the falling edge of ck
* capturing qe on ckb leaves a whole cycle for its path to re
Xearly qe ckbp ckbn even vdd vss rx_retimer_flop

* both bits on the rising edge of ck
Xeven even ckp ckn re vdd vss rx_retimer_flop
Xodd qo ckp ckn ro vdd vss rx_retimer_flop
.ends

.subckt rx_retimer_flop d ckp ckn q vdd vss
* master, transparent while ckp is low
* 0.5u pass pair so the setup time stays near 40 ps at the slow corner
XMNm1 d ckn master vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPm1 d ckp master vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNm2 masterb master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPm2 masterb master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* minimum keeper so the pass pair overrides it without a fight
XMPk1 keep1 masterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPk2 master ckn keep1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNk2 master ckp keep2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNk1 keep2 masterb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* slave, transparent while ckp is high
XMNs1 masterb ckp slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPs1 masterb ckn slave vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* inv_1 strength for a kit flop input and its wire
XMNq q slave vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMPq q slave vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMPk3 keep3 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPk4 slave ckp keep3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNk4 slave ckn keep4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNk3 keep4 q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
