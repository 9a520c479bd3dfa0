.subckt clock_rx pad ck ckb vdd vss

* pmos bias
* a quarter of a stage pmos, so each stage carries four times the reference current
XMPR bias bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* about 8.4 kOhm, 39 uA at ss, 1.14 V, -40 C and 49 uA at tt
XRR bias vss vss rppd w=0.5u l=16u
* 152 fF holds the bias against the kick of three gates at 1 GHz
XCR bias vdd cap_cmim w=10u l=10u

* gain stages
* Each stage is an inverter whose two gates are coupled separately and biased apart, the nmos gate
* through its own feedback resistor and the pmos gate from the mirror. At ss, 1.14 V, -40 C the two
* thresholds add up to more than the supply, and a plain self-biased inverter sits in weak inversion
* with a gain of about 1 at 1 GHz.
* 55 fF, large against the nmos gate and its miller part, so little of the pad swing is lost
XCN1 pad gn1 cap_cmim w=6u l=6u
* 97 fF, the same ratio to the larger pmos gate
XCP1 pad gp1 cap_cmim w=8u l=8u
* about 16.8 kOhm, settles the bias within a few ns and loads the output little against the stage gm
XRN1 s1 gn1 vss rppd w=0.5u l=32u
XRP1 bias gp1 vss rppd w=0.5u l=32u
* 3u against 4u, so both devices give about the same gm and the even-order terms cancel
XMN1 s1 gn1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* four reference units, about 155 uA at the cold crossing
XMP1 s1 gp1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

XCN2 s1 gn2 cap_cmim w=6u l=6u
XCP2 s1 gp2 cap_cmim w=8u l=8u
XRN2 s2 gn2 vss rppd w=0.5u l=32u
XRP2 bias gp2 vss rppd w=0.5u l=32u
XMN2 s2 gn2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMP2 s2 gp2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

XCN3 s2 gn3 cap_cmim w=6u l=6u
XCP3 s2 gp3 cap_cmim w=8u l=8u
XRN3 s3 gn3 vss rppd w=0.5u l=32u
XRP3 bias gp3 vss rppd w=0.5u l=32u
XMN3 s3 gn3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMP3 s3 gp3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* squaring stage
* 97 fF, large against the squarer gate
XCQ s3 sqin cap_cmim w=8u l=8u
* about 12.6 kOhm, shorter than the stage resistors because sqin swings widest and settles last
XRQ sq sqin vss rppd w=0.5u l=24u
* 1u/2u holds its own trip point, which sq2 shares
XMNQ sq sqin vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPQ sq sqin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNS sq2 sq vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPS sq2 sq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* complementary outputs
* the transmission gate stands in for one inverter, so ck and ckb take the same number of stages
XMN4 mid vdd sq2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP4 mid vss sq2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
* 4.8u makes midb's rise match its fall, which brings ckb within a few ps of ck at every corner
XMN5 midb sq2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP5 midb sq2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
* 2u/3.8u keeps the edges of ck fast enough that its duty stays within 5 ps from ss hot to ff cold
XMN8 ck mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP8 ck mid vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=1
XMN9 ckb midb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP9 ckb midb vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=1
.ends
