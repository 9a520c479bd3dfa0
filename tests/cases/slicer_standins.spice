* behavioural stand-ins for the slicer bench's own tests, no kit models

* clock inverters
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
M1 d g s b standin_nmos w={w} l={l}
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
M1 d g s b standin_pmos w={w} l={l}
.ends
.model standin_nmos nmos level=1 vto=0.4 kp=300u
.model standin_pmos pmos level=1 vto=-0.4 kp=150u

.subckt cparasitic plus minus c=1f
C1 plus minus {c}
.ends

.subckt pad_esd pad vdd vss
C1 pad vss 200f
.ends

* capture flop inputs and clock load
.subckt rx_retimer qe qeb qo qob ck ckb re ro vdd vss
C1 qe vss 1.5f
C2 qeb vss 1.5f
C3 qo vss 1.5f
C4 qob vss 1.5f
C5 ck vss 10f
C6 ckb vss 10f
R1 re vss 1meg
R2 ro vss 1meg
.ends

* Threshold offset + step*code, with code = +-(t4..t0) and t5 = 1 for plus. While ck is above half
* the supply, age counts 1 V a ns, and the latch decides when age reaches tau*ln(1 + 0.6 V/|in - ref - threshold|),
* as a latch of time constant tau would. The age is a ramp, which the simulator integrates exactly at any step.
* Until it decides, the output that will win sits at common + lead/2 and the other at common - lead/2,
* then both go to the rails in ramp seconds (at once for ramp = 0). The state s is set and reset by
* the difference of the outputs and holds q until it passes half the supply again.
.subckt slicer in ref ck t0 t1 t2 t3 t4 t5 q qb vdd vss offset=0 step=2m tau=40p charge=100f decides=1 swapped=0
+ common=0 lead=0 ramp=0 aperture=0
Bhigh high vss v = decides*0.5*(1 + tanh((v(ck) - v(vdd)/2)/100m))
Bcode code vss v = tanh((v(t5) - v(vdd)/2)/10m)*(0.5*(1 + tanh((v(t0) - v(vdd)/2)/10m))
+ + 1*(1 + tanh((v(t1) - v(vdd)/2)/10m)) + 2*(1 + tanh((v(t2) - v(vdd)/2)/10m))
+ + 4*(1 + tanh((v(t3) - v(vdd)/2)/10m)) + 8*(1 + tanh((v(t4) - v(vdd)/2)/10m)))
Bdelta delta vss v = v(in) - v(ref) - offset - step*v(code)
* The input is held once age passes aperture, aperture after ck's crossing, and the latch starts
* from the held input then.
Bgate gate vss v = 0.5*(1 + tanh((v(age) - aperture*1e9)/1m))
Cheld held vss 1p
Bheld vss held i = (v(delta) - v(held))*(1 - v(gate))
Bneed need vss v = tau*1e9*ln(1 + 0.6/(abs(v(held)) + 1n)) + aperture*1e9
Cage age vss 1p
Bage vss age i = 1p*(v(high)*1e9 - (1 - v(high))*v(age)/5p)
Bready ready vss v = 0.5*(1 + tanh((v(age) - v(need))/10m))
Bsplit split vss v = ramp > 0 ? min(1, max(0, (v(age) - v(need))/(max(ramp, 1f)*1e9))) : v(ready)
Bwin win vss v = tanh(v(held)/1u)
Boutr outr vss v = v(high)*(common + lead/2*v(win))*(1 - v(split)) + v(vdd)*v(split)*0.5*(1 + v(win))
Bouti outi vss v = v(high)*(common - lead/2*v(win))*(1 - v(split)) + v(vdd)*v(split)*0.5*(1 - v(win))
Cs s vss 1p
Bs vss s i = 1p*((1 + tanh((v(outr) - v(outi) - v(vdd)/2)/10m))*(v(vdd) - v(s)) - (1 + tanh((v(outi) - v(outr) - v(vdd)/2)/10m))*v(s))/4p
+ + 1p*(v(vdd)*0.5*(1 + tanh((v(s) - v(vdd)/2)/20m)) - v(s))/1n
Bq q vss v = (1 - swapped)*v(s) + swapped*(v(vdd) - v(s))
Bqb qb vss v = swapped*v(s) + (1 - swapped)*(v(vdd) - v(s))
Bsupply vdd vss i = charge/500p*v(high)
.ends
