.subckt clock_rx pad ck ckb vdd vss

* ac coupling
* 340 fF, large against the input gate, so the pad swing arrives almost whole
XC1 pad in cap_cmim w=15u l=15u

* self-biased first stage
* the feedback holds the input at the stage's own trip point, so its offset does not move the crossings
* about 21 kOhm, which settles the bias within a few ns of power-up
XR1 in first vss rppd w=0.5u l=40u
* 1u/2u at the trip point, the whole receiver draws about 0.1 mA
XMN1 first in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 first in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* gain stages, same ratio so their trip points track the first
XMN2 second first vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 second first vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN3 third second vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP3 third second vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* complementary outputs
* the transmission gate matches one inverter, and the ratios set ck and ckb duty within a few ps
XMN4 mid vdd third vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP4 mid vss third vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN5 midb third vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP5 midb third vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
* weak cross-coupled pair aligns the two phases
XMN6 midb mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP6 midb mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN7 mid midb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP7 mid midb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN8 ck mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP8 ck mid vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1
XMN9 ckb midb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP9 ckb midb vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1
.ends
