.subckt clock_rx pad ck ckb iref vdd vss

* pmos bias, its current sunk from iref by clock_supply
* 2.5u against the 8u stage pmos, so each stage carries 3.2 times the reference current, which
* leaves the gain above 20 at ff and 125 C on a rail of 0.8 V
XMPR iref iref vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
* 152 fF holds the bias against the kick of three gates at 1 GHz
XCR iref vdd cap_cmim w=10u l=10u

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
XRP1 iref gp1 vss rppd w=0.5u l=32u
* 6u against 8u, so both devices give about the same gm and the even-order terms cancel, and both
* run near weak inversion, which leaves the pmos its saturation on a rail of 0.9 V
XMN1 s1 gn1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
* 3.2 reference units
XMP1 s1 gp1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1

XCN2 s1 gn2 cap_cmim w=6u l=6u
XCP2 s1 gp2 cap_cmim w=8u l=8u
XRN2 s2 gn2 vss rppd w=0.5u l=32u
XRP2 iref gp2 vss rppd w=0.5u l=32u
XMN2 s2 gn2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMP2 s2 gp2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1

XCN3 s2 gn3 cap_cmim w=6u l=6u
XCP3 s2 gp3 cap_cmim w=8u l=8u
XRN3 s3 gn3 vss rppd w=0.5u l=32u
XRP3 iref gp3 vss rppd w=0.5u l=32u
XMN3 s3 gn3 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMP3 s3 gp3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1

* squaring stage
* 97 fF, large against the squarer gate
XCQ s3 sqin cap_cmim w=8u l=8u
* about 12.6 kOhm, shorter than the stage resistors because sqin swings widest and settles last
XRQ sq sqin vss rppd w=0.5u l=24u
* 1u/2u holds its own trip point
XMNQ sq sqin vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPQ sq sqin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 4.4u lifts the trip point of sq2 a little above that of sq, which lengthens the high time of sq2
* by about 30 ps at ss and -40 C on the regulated rail
XMNS sq2 sq vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPS sq2 sq vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1

* squelch
* The detector and its replica see the same bias, because s3 and gn3 are equal at dc. Once the mean
* detector current on a clock at s3 passes the pull-up, hold falls and open rises.
* 0.3u draws about a fiftieth of the stage current
XMND hold s3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNR replica quiet vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPM replica replica vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.3 of the replica current and an eighth of iref. The replica current grows six times from the
* cold to the hot crossing and iref three times, while the detector rectifies hardest in the weak
* inversion of the cold corners, so the iref share sets the threshold there and the replica share
* keeps it from rising at the hot ones.
XMPU hold replica vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPI hold iref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* about 34 kOhm and 600 fF, 20 ns, so quiet carries the bias of gn3 without its clock
XRS gn3 quiet vss rppd w=0.5u l=64u
XCS quiet vss cap_cmim w=20u l=20u
* 150 fF, returned to vdd, so hold rises with the rail and the outputs start still
XCH hold vdd cap_cmim w=10u l=10u
* its gain turns the slow swing of hold into a clean open, sized for the three gates it drives
XMNO open hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPO open hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* complementary outputs
* the transmission gate stands in for one inverter, so ck and ckb take the same number of stages
XMN4 mid vdd sq2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP4 mid vss sq2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
* 4.8u makes midb's rise match its fall, which brings ckb within a few ps of ck
XMN5 midb sq2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP5 midb sq2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
* The output inverters share one foot, which open switches, so the squelch holds ck and ckb high.
* A gate stacked in each inverter would load mid and midb unequally and move the crossings of ck and ckb.
* 2u/3.8u as in plain output inverters, so only the foot slows the falling edges a little
XMN8 ck mid foot vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP8 ck mid vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=1
XMN9 ckb midb foot vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP9 ckb midb vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=1
* six times an output nmos, so the foot moves little while one output falls
XMG foot open vss vss sg13_lv_nmos w=12u l=0.13u ng=1
* small, since they only hold ck and ckb high while the squelch is closed
XMH8 ck open vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMH9 ckb open vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
