* stand-ins for benches/delay_line.sp: a delay linear in the code lines, and loads that draw nothing

.subckt delay_line a y yb row0 row1 row2 row3 row4 row5 row6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 vdd vss
+ r0=600 step=11 ybstep=11 row_weight=16 bump=0 bump_code=64 stuck=0 line_load=0

* units the lines count, rows weighted
bcount count vss v = (row_weight*(v(row0) + v(row1) + v(row2) + v(row3) + v(row4) + v(row5) + v(row6))
+ + v(fine0) + v(fine1) + v(fine2) + v(fine3) + v(fine4) + v(fine5) + v(fine6) + v(fine7)
+ + v(fine8) + v(fine9) + v(fine10) + v(fine11) + v(fine12) + v(fine13) + v(fine14))/v(vdd)

* an optional load on every line, to hold them back
cload_row0 row0 vss {1f + line_load}
cload_row1 row1 vss {1f + line_load}
cload_row2 row2 vss {1f + line_load}
cload_row3 row3 vss {1f + line_load}
cload_row4 row4 vss {1f + line_load}
cload_row5 row5 vss {1f + line_load}
cload_row6 row6 vss {1f + line_load}
cload_fine0 fine0 vss {1f + line_load}
cload_fine1 fine1 vss {1f + line_load}
cload_fine2 fine2 vss {1f + line_load}
cload_fine3 fine3 vss {1f + line_load}
cload_fine4 fine4 vss {1f + line_load}
cload_fine5 fine5 vss {1f + line_load}
cload_fine6 fine6 vss {1f + line_load}
cload_fine7 fine7 vss {1f + line_load}
cload_fine8 fine8 vss {1f + line_load}
cload_fine9 fine9 vss {1f + line_load}
cload_fine10 fine10 vss {1f + line_load}
cload_fine11 fine11 vss {1f + line_load}
cload_fine12 fine12 vss {1f + line_load}
cload_fine13 fine13 vss {1f + line_load}
cload_fine14 fine14 vss {1f + line_load}

* two chains of RC stages, each stage ln2*R*C
bin in vss v = v(vdd)*0.5*(1 + tanh((v(a) - v(vdd)/2)/0.15))
xy0 in y0 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy1 y0 y1 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy2 y1 y2 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy3 y2 y3 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy4 y3 y4 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy5 y4 y5 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy6 y5 y6 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy7 y6 y7 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy8 y7 y8 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy9 y8 y9 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy10 y9 y10 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy11 y10 y11 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy12 y11 y12 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy13 y12 y13 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy14 y13 y14 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xy15 y14 y15 count vdd vss delay_line_stage r0={r0} step={step} bump={bump} bump_code={bump_code}
xb0 in b0 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb1 b0 b1 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb2 b1 b2 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb3 b2 b3 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb4 b3 b4 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb5 b4 b5 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb6 b5 b6 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb7 b6 b7 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb8 b7 b8 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb9 b8 b9 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb10 b9 b10 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb11 b10 b11 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb12 b11 b12 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb13 b12 b13 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb14 b13 b14 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
xb15 b14 b15 count vdd vss delay_line_stage r0={r0} step={ybstep} bump={bump} bump_code={bump_code}
by y vss v = v(y15)*(1 - stuck)
byb yb vss v = v(vdd) - v(b15)
.ends

.subckt delay_line_stage in out count vdd vss r0=600 step=11 bump=0 bump_code=64
bi vss n i = (v(in) - v(n))/(r0 + step*v(count) + bump*min(max(v(count) - bump_code + 0.5, 0), 1)*min(max(bump_code + 0.5 - v(count), 0), 1))
cn n vss 50f
bo out vss v = v(vdd)*0.5*(1 + tanh((v(n) - v(vdd)/2)/0.15))
.ends

.subckt rx_retimer qe qeb qo qob ck ckb re ro vdd vss
cck ck vss 1f
cckb ckb vss 1f
rre re vss 1meg
rro ro vss 1meg
.ends

.subckt cparasitic a b c=1f
c1 a b {c}
.ends

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
cg g s 1f
rd d s 1g
.ends

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
cg g s 1f
rd d s 1g
.ends
