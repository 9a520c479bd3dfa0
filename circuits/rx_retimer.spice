.subckt rx_retimer qe qeb qo qob ck ckb re ro vdd vss

* even bit, taken on the next two rising edges of ck
* E1 and E2 share ck and ckb with no local buffer, so E2 always sees E1's old value
Xe1 qe qeb ck ckb e1 vdd vss rx_retimer_capture
Xe2 e1 ck ckb re vdd vss rx_retimer_flop

* odd bit, taken on the next falling edge of ck, then moved onto the rising edge
Xo1 qo qob ckb ck o1 vdd vss rx_retimer_capture
Xo2 o1 ck ckb ro vdd vss rx_retimer_flop

* wire estimate
Xcwe1 e1 vss cparasitic c=1f
Xcwo1 o1 vss cparasitic c=1f
.ends

.subckt rx_retimer_capture d db ck ckb q vdd vss
* q is the inverse of d after the rising edge of ck

* master from both sides of the slicer's SR latch, transparent while ck is low
* 0.3u/0.45u is the same gate on q and on qb, about 1.5 fF each
XMPd1 dp d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPd2 masterb ck dp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNd2 masterb ckb dn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNd1 dn d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPb1 bp db vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMPb2 master ck bp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNb2 master ckb bn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNb1 bn db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* master keeper
* long and narrow so either clocked side overrides it several times over
XMPk1 master masterb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMNk1 master masterb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMPk2 masterb master vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMNk2 masterb master vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* slave, transparent while ck is high
Xslave master ckb ck q q_keep vdd vss rx_retimer_stage
.ends

.subckt rx_retimer_flop d ck ckb q vdd vss
* q is the inverse of d after the rising edge of ck

* master, transparent while ck is low
Xmaster d ck ckb master master_keep vdd vss rx_retimer_stage

* slave, transparent while ck is high
* It takes the clocked node itself, not the keeper's inverter, because a
* clocked inverter into a clocked inverter cannot race through while both
* clocks are briefly high or low.
* q comes from the keeper's inverter, 0.3u/0.6u for rx_demux's input and its route
Xslave master ckb ck slave q vdd vss rx_retimer_stage wn=0.3u wp=0.6u
.ends

.subckt rx_retimer_stage d ckp ckn y yb vdd vss wn=0.15u wp=0.3u
* clocked inverter, on while ckp is low and ckn high
* each load is one clocked gate and a keeper, so 0.3u/0.45u serves at 1 GHz
XMP1 inputp d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMP2 y ckp inputp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMN2 y ckn inputn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN1 inputn d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* keeper, on while the stage is off
* y would float for half a period, and at 125 C it drifts. The keeper is
* switched off while the stage writes, because a standing keeper against the
* pmos stack stretched a write at the slow corner past 300 ps.
XMPf yb y vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMNf yb y vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMPk1 keepp yb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPk2 y ckn keepp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMNk2 y ckp keepn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNk1 keepn yb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
