* behavioural stand-ins for the clock benches' own tests, no kit models

* The receiver's gain to sqin is exactly gain, and each output is a tanh of sqin, so ck passes 90%
* and 10% of the supply from a pad amplitude of atanh(0.8)/(slope*gain). Offset moves the
* crossing of ck and ckb by offset/gain at the pad.
.subckt clock_rx pad ck ckb vdd vss gain=25 slope=3.662 slopeb=3.662 offset=0
E1 sqin vss pad vss {gain}
B1 ck vss v=v(vdd, vss)/2*(1 + tanh({slope}*(v(sqin, vss) - {offset})))
B2 ckb vss v=v(vdd, vss)/2*(1 - tanh({slopeb}*(v(sqin, vss) - {offset})))
.ends

* a receiver whose ck runs at 2 GHz whatever the pad does
.subckt clock_rx_free pad ck ckb vdd vss
E1 sqin vss pad vss 25
B1 ck vss v=v(vdd, vss)/2*(1 + tanh(50*sin(2*pi*2e9*time)))
B2 ckb vss v=v(vdd, vss)/2*(1 - tanh(50*sin(2*pi*2e9*time)))
.ends

* the line passes its input through with no delay, y in phase and yb inverted
.subckt delay_line a y yb row0 row1 row2 row3 row4 row5 row6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 vdd vss
B1 y vss v=v(a, vss)
B2 yb vss v=v(vdd, vss) - v(a, vss)
.ends

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
C1 g s 1f
R1 d s 1meg
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
C1 g s 1f
R1 d s 1meg
.ends

.subckt cparasitic plus minus c=1f
C1 plus minus {c}
.ends

.subckt pad_esd pad vdd vss
C1 pad vss 200f
.ends

.subckt rx_term pad en vss
R1 pad vss 68
.ends

.subckt rx_retimer qe qeb qo qob ck ckb re ro vdd vss
R1 re vss 1meg
R2 ro vss 1meg
.ends
