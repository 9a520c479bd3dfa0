.subckt gr_driver s0 s1 s2 s3 p0 p1 p2 p3 en pad vswing vdd vss

* four flying capacitors in rotation
Xslot0 s0 p0 p1 en line vswing vdd vss gr_driver_slot
Xslot1 s1 p1 p2 en line vswing vdd vss gr_driver_slot
Xslot2 s2 p2 p3 en line vswing vdd vss gr_driver_slot
Xslot3 s3 p3 p0 en line vswing vdd vss gr_driver_slot

* 40 ohm, so with the two 5 ohm switches the source is 50 ohm
XRseries line pad vss rppd w=10u l=1.27u b=0

.ends gr_driver


.subckt gr_driver_slot s pa pb en line vswing vdd vss

* 33 pF, so one bit's charge drops the plates by about 15 mV at typical
XCfly top bot cap_cmim w=74.16u l=74.16u m=4

* charge switches
* about 8 ohm with its source at vswing, so the capacitor recovers within three bits
XMtopcharge top gtopcharge vswing vss sg13_lv_nmos w=110u l=0.13u ng=22
* also the ground switch of a one, so 5 ohm of the 50 ohm source
XMbotcharge bot gbotcharge vss vss sg13_lv_nmos w=125u l=0.13u ng=25

* drive switches, 5 ohm each
* a one sits near +vswing, so less gate drive than the bottom plate sees
XMtopline top gtopline line vss sg13_lv_nmos w=150u l=0.13u ng=30
XMtopground top gzero vss vss sg13_lv_nmos w=125u l=0.13u ng=25
XMbotline bot gzero line vss sg13_lv_nmos w=100u l=0.13u ng=20

* window, gates sized for a fanout of about four
Xwindow pa pb en windowb vdd vss gr_driver_nand3 wn=3u wp=2u
Xsinv s sb vdd vss gr_driver_inv wn=2u wp=5u

* charge gates, matched depth from chargeb to both switches
Xcharge windowb drivenoneb chargeb vdd vss gr_driver_nand2 wn=2u wp=2u
Xtc1 chargeb tc1 vdd vss gr_driver_inv wn=1u wp=2.5u
Xtc2 tc1 tc2 vdd vss gr_driver_inv wn=4u wp=10u
Xtc3 tc2 gtopcharge vdd vss gr_driver_inv wn=12u wp=30u
Xbc1 chargeb sb bc1 vdd vss gr_driver_nand2 wn=2u wp=2u
Xbc2 bc1 bc2 vdd vss gr_driver_inv wn=4u wp=10u
Xbc3 bc2 gbotcharge vdd vss gr_driver_inv wn=16u wp=40u

* drive waits until the charge switches are off
* the bottom charge chain is quicker than the top one, so the top gate stands for both
Xtopoff gtopcharge topoff vdd vss gr_driver_inv wn=5u wp=12u

* drive gates
* seven inverters on the window path delay the turn-off to within 30 to 60 ps of the next slot's turn-on
* the zero gates are skewed toward a fast turn-off because their 225 um load is the slowest to release
Xw1 windowb w1 vdd vss gr_driver_inv wn=1u wp=2.5u
Xw2 w1 w2 vdd vss gr_driver_inv wn=1u wp=2.5u
Xw3 w2 w3 vdd vss gr_driver_inv wn=1u wp=2.5u
Xw4 w3 w4 vdd vss gr_driver_inv wn=1u wp=2.5u
Xw5 w4 w5 vdd vss gr_driver_inv wn=1.5u wp=4u
Xw6 w5 w6 vdd vss gr_driver_inv wn=2u wp=5u
Xw7 w6 window vdd vss gr_driver_inv wn=5u wp=12u
Xone window s topoff oneb vdd vss gr_driver_nand3 wn=12u wp=12u
Xonebuf oneb gtopline vdd vss gr_driver_inv wn=28u wp=50u
Xzero window sb topoff zerob vdd vss gr_driver_nand3 wn=20u wp=24u
Xzerobuf zerob gzero vdd vss gr_driver_inv wn=50u wp=90u

* charge waits until both drive gates are off
Xdrivenone gtopline gzero drivenoneb vdd vss gr_driver_nor2 wn=0.5u wp=2u

.ends gr_driver_slot


.subckt gr_driver_inv a y vdd vss wn=1u wp=2.5u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, floor(wp/5u + 0.5))}
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/5u + 0.5))}
.ends gr_driver_inv

.subckt gr_driver_nand2 a b y vdd vss wn=1u wp=1u
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, floor(wp/5u + 0.5))}
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, floor(wp/5u + 0.5))}
XMNA y a mid vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/5u + 0.5))}
XMNB mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/5u + 0.5))}
.ends gr_driver_nand2

.subckt gr_driver_nand3 a b c y vdd vss wn=1.5u wp=1u
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, floor(wp/5u + 0.5))}
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, floor(wp/5u + 0.5))}
XMPC y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, floor(wp/5u + 0.5))}
XMNA y a mid1 vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/5u + 0.5))}
XMNB mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/5u + 0.5))}
XMNC mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/5u + 0.5))}
.ends gr_driver_nand3

.subckt gr_driver_nor2 a b y vdd vss wn=0.5u wp=2u
XMPA mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, floor(wp/5u + 0.5))}
XMPB y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, floor(wp/5u + 0.5))}
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/5u + 0.5))}
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/5u + 0.5))}
.ends gr_driver_nor2
