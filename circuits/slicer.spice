.subckt slicer in ref ck t0 t1 t2 t3 t4 t5 q qb vdd vss

* clock inverter
* one stage, about 6 fF of gate on ck
XMNC ckn ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPC ckn ck vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2

* tail and input pair
* wide tail so the pair integrates fast enough for 5 mV in 450 ps at slow
XMPT tail ckn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
* 1.6 um2 a side for matching, l=0.2u keeps the drains small
XMPI xi in tail vdd sg13_lv_pmos w=8u l=0.2u ng=8
XMPR xr ref tail vdd sg13_lv_pmos w=8u l=0.2u ng=8

* latch
* wide pmos pair carries the tail current into the outputs as soon as xi and xr pass its threshold
XMPLI outi outr xi vdd sg13_lv_pmos w=10u l=0.13u ng=4
XMPLR outr outi xr vdd sg13_lv_pmos w=10u l=0.13u ng=4
* nmos pair sized with the pmos pair for the decision time at slow
XMNLI outi outr vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XMNLR outr outi vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* reset while ck is low
XMNXI xi ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNXR xr ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNOI outi ckn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNOR outr ckn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* trim sign
XMNS t5n t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPS t5n t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* trim units on the integration nodes
* Each unit is an nmos gate on xi or xr with its channel switched to ground by a
* magnitude and a sign switch. The switches sit on the ground side, because a switch
* on the node stops conducting as xi and xr rise towards the latch's threshold.
* l=0.3u per finger leaves about 61 mV of range at slow with the wire estimates.
* t5 = 1 loads xr and raises the threshold, t5 = 0 loads xi.
XMCI0 ci_0 xi ci_0 vss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMBI0 ci_0 t0 mi_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMSI0 mi_0 t5n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCR0 cr_0 xr cr_0 vss sg13_lv_nmos w=0.15u l=0.3u ng=1
XMBR0 cr_0 t0 mr_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMSR0 mr_0 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCI1 ci_1 xi ci_1 vss sg13_lv_nmos w=0.3u l=0.3u ng=2
XMBI1 ci_1 t1 mi_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XMSI1 mi_1 t5n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XMCR1 cr_1 xr cr_1 vss sg13_lv_nmos w=0.3u l=0.3u ng=2
XMBR1 cr_1 t1 mr_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XMSR1 mr_1 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XMCI2 ci_2 xi ci_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMBI2 ci_2 t2 mi_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XMSI2 mi_2 t5n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XMCR2 cr_2 xr cr_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMBR2 cr_2 t2 mr_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XMSR2 mr_2 t5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XMCI3 ci_3 xi ci_3 vss sg13_lv_nmos w=1.2u l=0.3u ng=8
XMBI3 ci_3 t3 mi_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8
XMSI3 mi_3 t5n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
XMCR3 cr_3 xr cr_3 vss sg13_lv_nmos w=1.2u l=0.3u ng=8
XMBR3 cr_3 t3 mr_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8
XMSR3 mr_3 t5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
XMCI4 ci_4 xi ci_4 vss sg13_lv_nmos w=2.4u l=0.3u ng=16
XMBI4 ci_4 t4 mi_4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16
XMSI4 mi_4 t5n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16
XMCR4 cr_4 xr cr_4 vss sg13_lv_nmos w=2.4u l=0.3u ng=16
XMBR4 cr_4 t4 mr_4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16
XMSR4 mr_4 t5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16

* output buffers
* equal inverter and nand loads on outi and outr, whatever the state of q
XMNAI ai outi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPAI ai outi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNAR ar outr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPAR ar outr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* exclusive set and reset
* set_n falls only with outr high and outi low, reset_n only the other way,
* so the set-reset latch is never set and reset at once and holds q through the reset
XMPSA set_n outr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPSB set_n ai vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNSA set_n outr ns vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNSB ns ai vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPRA reset_n outi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPRB reset_n ar vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNRA reset_n outi nr vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNRB nr ar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* set-reset latch, q = 1 when in was above ref
XMPQA q set_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPQB q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNQA q set_n nq vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNQB nq qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPBA qb reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPBB qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNBA qb reset_n nqb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNBB nqb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends slicer
