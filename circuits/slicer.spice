.subckt slicer in ref ck t0 t1 t2 t3 t4 t5 q qb vdd vss

* clock buffer
* one stage so the tail turns on 30 ps after ck, about 5 fF on ck
XMN1 ckn ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP1 ckn ck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* latch tail follows the input tail by one gate delay
XMN2 ckp ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 ckp ckn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* input stage
* narrow tail for a lower overdrive and a longer integration
XMPT tail ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* long channel and 0.8 um2 each for matching
XMPI int_in in tail vdd sg13_lv_pmos w=4u l=0.2u ng=2
XMPR int_ref ref tail vdd sg13_lv_pmos w=4u l=0.2u ng=2
XMNRI int_in ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNRR int_ref ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* latch stage
* The latch has its own tail and full supply across one inverter pair,
* because a stacked latch on the input pair regenerates too slowly with
* this kit's 0.5 V thresholds at 1.14 V.
XMPXI out_in int_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPXR out_ref int_ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* weak pmos pair so the nmos pair regenerates while the outputs fall from vdd
XMPLI out_in out_ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPLR out_ref out_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNLI out_in out_ref tail2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNLR out_ref out_in tail2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNT2 tail2 ckp vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* wire estimate
Cwii int_in vss 1f
Cwir int_ref vss 1f
Cwoi out_in vss 1.5f
Cwor out_ref vss 1.5f

* offset trim
* t5 = 1 raises the threshold by loading out_ref, t5 = 0 lowers it by loading out_in
* The trim loads the latch outputs, because a capacitor on the integration
* nodes moves the threshold by at most 15 mV once those nodes reach vdd
* before the latch decides.
XMNS5 t5n t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPS5 t5n t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xtrim0 out_in out_ref t0 t5 t5n vss slicer_trim scale=1
Xtrim1 out_in out_ref t1 t5 t5n vss slicer_trim scale=2
Xtrim2 out_in out_ref t2 t5 t5n vss slicer_trim scale=4
Xtrim3 out_in out_ref t3 t5 t5n vss slicer_trim scale=8
Xtrim4 out_in out_ref t4 t5 t5n vss slicer_trim scale=16

* output buffers
* Two inverters keep the latch outputs' load the same whatever the state of q,
* because a set-reset latch on out_in and out_ref gave 80 mV of hysteresis.
XMNBR set out_ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPBR set out_ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNBI reset out_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPBI reset out_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNCR set_n set vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPCR set_n set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNCI reset_n reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPCI reset_n reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* set-reset latch
* set_n falls when in is above ref
XMPQ1 q set_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMPQ2 q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNQ1 q set_n nq vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNQ2 nq qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPB1 qb reset_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMPB2 qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNB1 qb reset_n nqb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNB2 nqb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends slicer

.subckt slicer_trim out_in out_ref bit sign sign_n vss scale=1
* nmos gate capacitor, inverted while its node falls from vdd, channel switched to ground
* equal units in parallel, as narrow devices scaled in width are not binary
XMCI cap_in out_in cap_in vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m={scale}
XMCR cap_ref out_ref cap_ref vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m={scale}
* magnitude switch next to the capacitor
XMNMI cap_in bit mid_in vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={scale}
XMNMR cap_ref bit mid_ref vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={scale}
XMNSI mid_in sign_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={scale}
XMNSR mid_ref sign vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={scale}
.ends slicer_trim
