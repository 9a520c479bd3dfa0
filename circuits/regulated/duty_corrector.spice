.subckt duty_corrector a y yb d0 d1 d2 d3 d4 vdd vss

* code lines again from vdd
* Each line driver is as wide as the units it holds, because the units pull their gates with every
* edge of trim, and a driver that recovers slower on the sixteen-unit line made the step from -1 to 0
* half an LSB too large at slow.
XMNL0 gate0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds one unit
XMPL0 gate0 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds one unit
XMNL1 gate1 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ holds two units
XMPL1 gate1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds two units
XMNL2 gate2 d2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ holds four units
XMPL2 gate2 d2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ holds four units
XMNL3 gate3 d3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 $ holds eight units
XMPL3 gate3 d3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ holds eight units
XMNL4 sign d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives one gate pair only
XMPL4 sign d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives one gate pair only
XMNG4 gate4 sign vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 $ holds sixteen units
XMPG4 gate4 sign vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 $ holds sixteen units

* input
XMNI front a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ the load delay_line's output stage is sized for
XMPI front a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ the load delay_line's output stage is sized for

* replica chain, rising edge of y
XMNR replica_load front vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as the code chain, with the unit sets the step
XMPR replica_load front vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ as the code chain
XMRN replica_load vss replica_load vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=16 $ the sixteen units on at code 0, narrowed to centre y's duty at tt
XMRF replica_load vdd replica_load vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=15 $ the fifteen units off at code 0
XMNRB replica replica_load vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as select, and drives merged through the pass gate
XMPRB replica replica_load vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ as select, and drives merged through the pass gate

* code chain, falling edge of y
XMNCB select front vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as the replica's second stage
XMPCB select front vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ as the replica's second stage
XMNC trim select vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ with the unit sets the step, about 3.5 ps at tt
XMPC trim select vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ restores trim within the short half of the cycle
XMU0 trim gate0 trim vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 $ unit, its channel is on while trim falls from vdd
XMU1 trim gate1 trim vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=2 $ two units
XMU2 trim gate2 trim vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=4 $ four units
XMU3 trim gate3 trim vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=8 $ eight units
XMU4 trim gate4 trim vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=16 $ sixteen units, on from code 0 up

* y follows the replica while front is high and the code chain while it is low
XMNA merged front replica vss sg13_lv_nmos w=1u l=0.13u ng=1 $ passes the replica's rise
XMPA merged select replica vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ passes the replica's rise
XMNB merged select trim vss sg13_lv_nmos w=1u l=0.13u ng=1 $ passes the fall of trim
XMPB merged front trim vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ passes the fall of trim

* complementary split
XMNS inverted merged vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matched to the pass gate, sets yb against y
XMPS inverted merged vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matched to the pass gate, sets yb against y
XMNG passed vdd merged vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ about one inverter's delay
XMPG passed vss merged vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 $ about one inverter's delay

* outputs
XMNY y inverted vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ a slicer, rx_retimer, rx_demux and 15 fF of wire
XMPY y inverted vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ a slicer, rx_retimer, rx_demux and 15 fF of wire
XMNYB yb passed vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as y
XMPYB yb passed vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ as y

.ends
