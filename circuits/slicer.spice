.subckt slicer in ref ck t0 t1 t2 t3 t4 t5 q qb vdd vss

* clock inverter
* one stage, about 6 fF of gate on ck
XMNC ckn ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPC ckn ck vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2

* tail and input pair
* wide tail so the pair integrates fast enough for 5 mV in 450 ps at slow
XMPT tail ckn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
* 1.6 um2 a side for matching, l=0.2u keeps the drains small
XMPI xi in tail vdd sg13_lv_pmos w=8u l=0.2u ng=4
XMPR xr ref tail vdd sg13_lv_pmos w=8u l=0.2u ng=4

* latch
* small pairs regenerate faster at slow than wide ones,
* because their own gates and drains are most of the load on outi and outr
XMPLI outi outr xi vdd sg13_lv_pmos w=6u l=0.13u ng=4
XMPLR outr outi xr vdd sg13_lv_pmos w=6u l=0.13u ng=4
* nmos pair at 0.4 of the pmos pair, which resolved fastest at slow
XMNLI outi outr vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4
XMNLR outr outi vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4

* reset while ck is low
XMNXI xi ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNXR xr ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNOI outi ckn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNOR outr ckn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* trim sign
XMNS t5n t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPS t5n t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* trim units on the integration nodes
* Each unit is an nmos gate on xi or xr whose channel is the output of a nand of its
* magnitude and sign bits. The nmos switches sit on the ground side, because a switch
* on the node stops conducting as xi and xr rise towards the latch's threshold. An off
* unit's channel is held at vdd, so it never inverts and keeps no charge from an earlier code.
* t5 = 1 loads xr and raises the threshold, t5 = 0 loads xi.
* l=0.35u leaves about 60 mV of range at slow on the drawn cell. Units of one or two
* fingers keep the arrays short along xi and xr, and each switch is as wide as its unit.
XMCI0 ci_0 xi ci_0 vss sg13_lv_nmos w=0.15u l=0.35u ng=1
XMBI0 ci_0 t0 mi_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMSI0 mi_0 t5n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCR0 cr_0 xr cr_0 vss sg13_lv_nmos w=0.15u l=0.35u ng=1
XMBR0 cr_0 t0 mr_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMSR0 mr_0 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCI1 ci_1 xi ci_1 vss sg13_lv_nmos w=0.3u l=0.35u ng=1
XMBI1 ci_1 t1 mi_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSI1 mi_1 t5n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCR1 cr_1 xr cr_1 vss sg13_lv_nmos w=0.3u l=0.35u ng=1
XMBR1 cr_1 t1 mr_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSR1 mr_1 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCI2 ci_2 xi ci_2 vss sg13_lv_nmos w=0.6u l=0.35u ng=1
XMBI2 ci_2 t2 mi_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMSI2 mi_2 t5n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCR2 cr_2 xr cr_2 vss sg13_lv_nmos w=0.6u l=0.35u ng=1
XMBR2 cr_2 t2 mr_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMSR2 mr_2 t5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCI3 ci_3 xi ci_3 vss sg13_lv_nmos w=1.2u l=0.35u ng=1
XMBI3 ci_3 t3 mi_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMSI3 mi_3 t5n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMCR3 cr_3 xr cr_3 vss sg13_lv_nmos w=1.2u l=0.35u ng=1
XMBR3 cr_3 t3 mr_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMSR3 mr_3 t5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMCI4 ci_4 xi ci_4 vss sg13_lv_nmos w=2.4u l=0.35u ng=2
XMBI4 ci_4 t4 mi_4 vss sg13_lv_nmos w=2.4u l=0.13u ng=2
XMSI4 mi_4 t5n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
XMCR4 cr_4 xr cr_4 vss sg13_lv_nmos w=2.4u l=0.35u ng=2
XMBR4 cr_4 t4 mr_4 vss sg13_lv_nmos w=2.4u l=0.13u ng=2
XMSR4 mr_4 t5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2

* trim unit pull-ups
* minimum size, as they only hold an off unit's channel at vdd between codes
XMPBI0 ci_0 t0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPSI0 ci_0 t5n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPBR0 cr_0 t0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPSR0 cr_0 t5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPBI1 ci_1 t1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPSI1 ci_1 t5n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPBR1 cr_1 t1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPSR1 cr_1 t5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPBI2 ci_2 t2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPSI2 ci_2 t5n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPBR2 cr_2 t2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPSR2 cr_2 t5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPBI3 ci_3 t3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPSI3 ci_3 t5n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPBR3 cr_3 t3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPSR3 cr_3 t5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPBI4 ci_4 t4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPSI4 ci_4 t5n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPBR4 cr_4 t4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPSR4 cr_4 t5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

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
* wide pull-ups on set_n and reset_n, so a late decision reaches q before the outputs reset
XMPQA q set_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPQB q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNQA q set_n nq vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNQB nq qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPBA qb reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPBB qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNBA qb reset_n nqb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNBB nqb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends slicer
