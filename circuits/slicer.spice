.subckt slicer in ref ck t0 t1 t2 t3 t4 t5 q qb vdd vss

* clock buffer
* taper of three so the tail edge is sharp with a light load on ck
XMN1 ck1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 ck1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 ck2 ck1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 ck2 ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* drives the tail gate and four reset switches, about 12 fF
XMN3 ckn ck2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP3 ckn ck2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* tail and input pair
XMPT tail ckn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* long channel for matching
XMPI int_in in tail vdd sg13_lv_pmos w=4u l=0.2u ng=2
XMPR int_ref ref tail vdd sg13_lv_pmos w=4u l=0.2u ng=2

* regeneration
XMPLI out_in out_ref int_in vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPLR out_ref out_in int_ref vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNLI out_in out_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNLR out_ref out_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reset to ground while ck is low
XMNRI int_in ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNRR int_ref ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNOI out_in ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNOR out_ref ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire estimate
Cwii int_in vss 1f
Cwir int_ref vss 1f
Cwoi out_in vss 1.5f
Cwor out_ref vss 1.5f

* offset trim
* t5 = 1 raises the threshold by loading int_ref, t5 = 0 lowers it by loading int_in
XMNS5 t5n t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPS5 t5n t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xtrim0 int_in int_ref t0 t5 t5n vdd vss slicer_trim scale=1
Xtrim1 int_in int_ref t1 t5 t5n vdd vss slicer_trim scale=2
Xtrim2 int_in int_ref t2 t5 t5n vdd vss slicer_trim scale=4
Xtrim3 int_in int_ref t3 t5 t5n vdd vss slicer_trim scale=8
Xtrim4 int_in int_ref t4 t5 t5n vdd vss slicer_trim scale=16

* output inverters
XMNBI set_n out_ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPBI set_n out_ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNBR reset_n out_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPBR reset_n out_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* set-reset latch
XMPQ1 q set_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPQ2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNQ1 q set_n nq vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNQ2 nq qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPB1 qb reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPB2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNB1 qb reset_n nqb vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNB2 nqb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends slicer

.subckt slicer_trim int_in int_ref bit sign sign_n vdd vss scale=1
* magnitude switch next to the node, so codes +0 and -0 load both sides alike
XMNMI mid_in bit int_in vss sg13_lv_nmos w={scale*0.15u} l=0.13u ng=1
XMNMR mid_ref bit int_ref vss sg13_lv_nmos w={scale*0.15u} l=0.13u ng=1
XMNSI cap_in sign_n mid_in vss sg13_lv_nmos w={scale*0.15u} l=0.13u ng=1
XMNSR cap_ref sign mid_ref vss sg13_lv_nmos w={scale*0.15u} l=0.13u ng=1
* pmos gate capacitor, inverted while the node is low
XMCI vdd cap_in vdd vdd sg13_lv_pmos w={scale*0.15u} l=0.13u ng=1
XMCR vdd cap_ref vdd vdd sg13_lv_pmos w={scale*0.15u} l=0.13u ng=1
.ends slicer_trim
