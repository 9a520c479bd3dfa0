.subckt clock_supply vclk_rx vclk_line iref vdd_rx vdd_line vss

* reference core
* 12u/1u keeps each mirror and its cascode in saturation at 1.14 V
XMP1 pbias_high pbias vdd_rx vdd_rx sg13_lv_pmos w=12u l=1u ng=2
* shorter than the mirror, so its vsg leaves the mirror about 0.15 V of drain voltage
XMP1C pbias cascode pbias_high vdd_rx sg13_lv_pmos w=12u l=0.5u ng=2
* about 3.6 kOhm, some 65 mV between the mirror and cascode gates
XRC pbias cascode vss rppd w=0.5u l=7u
XMP2 nbias_high pbias vdd_rx vdd_rx sg13_lv_pmos w=12u l=1u ng=2
XMP2C nbias cascode nbias_high vdd_rx sg13_lv_pmos w=12u l=0.5u ng=2
* unit nmos, about 18 uA at tt
XMN1 nbias nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1
* gated from vmid, halfway up the upper resistor, because vrefr put it in triode at ss and 125 C
* and the core then followed vdd_rx by 3 to 4 mV for 10 mV
XMN2C cascode vmid nbias_drain vss sg13_lv_nmos w=40u l=0.5u ng=8
* eight units against mn1
XMN2 nbias_drain nbias source vss sg13_lv_nmos w=40u l=0.5u ng=8
* about 4.4 kOhm sets the core current
XR1 source vss vss rppd w=0.5u l=8.5u

* reference voltage
XMP3 vref_high pbias vdd_rx vdd_rx sg13_lv_pmos w=12u l=1u ng=2
XMP3C vrefr cascode vref_high vdd_rx sg13_lv_pmos w=12u l=0.5u ng=2
* about 3.6 kOhm each, which holds vrefr and vmid above the tap for the cascode and the start-up
XR2A vrefr vmid vss rppd w=0.5u l=7u
XR2C vmid vtap vss rppd w=0.5u l=7u
* about 8.8 kOhm, a ptat drop whose rise cancels the fall of mn3 and of the level shifts
XR2B vtap vrefn vss rppd w=0.5u l=17u
* eight units at one unit's current, so its vgs falls about 0.55 mV/K
XMN3 vrefn vrefn vss vss sg13_lv_nmos w=40u l=0.5u ng=8

* start-up
* sub-microampere pull-up, negligible once the core runs
XMS1 kick vss vdd_rx vdd_rx sg13_lv_pmos w=0.15u l=10u ng=1
* weak, so kick holds until vrefr is well above threshold
XMS2 kick vrefr vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* pulls pbias itself down, which turns every mirror on at once
* through the cascode resistor the push was too weak and the core crept for 40 ns at slow
XMS3 pbias kick nbias vss sg13_lv_nmos w=8u l=0.13u ng=2
* 38 fF lifts kick during a 1 ns ramp, faster than the pull-up can
XCS vdd_rx kick cap_cmim w=5u l=5u

* reference current out
* two units, about 33 uA at tt
XMI iref nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* line preamplifier
* about 10 kOhm, some 36 uA of tail, and no gate load on pbias, which slowed the core's start
XRQL vdd_rx preampl vss rppd w=0.5u l=19u
* weak inversion, for the largest gm at 18 uA
XMGL1 sensel feedl preampl preampl sg13_lv_pmos w=40u l=0.25u ng=8
XMGL2 referencel vtap preampl preampl sg13_lv_pmos w=40u l=0.25u ng=8
* one vgs above vss, which tracks the second pair's vgs and keeps its tail in saturation at ss and -40 C
XMDL1 sensel sensel vss vss sg13_lv_nmos w=2u l=1u ng=1
* about 80 kOhm beside the diode, for a gain of about 3.5 with its pole near 250 MHz
XRDL1 sensel vss vss rppd w=0.5u l=154u
XMDL2 referencel referencel vss vss sg13_lv_nmos w=2u l=1u ng=1
XRDL2 referencel vss vss rppd w=0.5u l=154u

* line rail
* six units, about 110 uA at tt, so the pair still balances at ss and -40 C where the core current falls by 40 %
XMTL taill nbias vss vss sg13_lv_nmos w=30u l=0.5u ng=6
* near weak inversion, for the largest gm from the tail
XMAL1 returnl referencel taill vss sg13_lv_nmos w=40u l=0.25u ng=8
XMAL2 gatel sensel taill vss sg13_lv_nmos w=40u l=0.25u ng=8
* 4u/0.2u, so the return drain sits close to the gate-side drain
XMEL returnl returnl vdd_rx vdd_rx sg13_lv_pmos w=4u l=0.2u ng=2
* on vdd_line, so the pass gate follows its own source when vdd_line moves alone
* a 21st of the pass device, for about half the tail at the line's load
XMDL gatel gatel vdd_line vdd_line sg13_lv_pmos w=14u l=0.2u ng=7
* 300u carries the line's 0.5 mA in saturation with 0.15 V across it
XMPL vclk_line gatel vdd_line vdd_line sg13_lv_pmos w=300u l=0.2u ng=150
* level shift of one vgs, which takes the divider's ratio down to 1.24
XMFLD vclk_line vclk_line shiftl vss sg13_lv_nmos w=40u l=0.5u ng=8
* sets vclk_line near 0.88 V at tt, which leaves at least 150 mV across the pass device at every corner
XRTL shiftl feedl vss rppd w=0.5u l=12u
* about 26 kOhm, some 17 uA through the divider
XRBL feedl vss vss rppd w=0.5u l=50u
* 73 fF bypasses the divider, so its pole stays out of the loop
XCFL vclk_line feedl cap_cmim w=7u l=7u
* 43 pF, 0.029 mm2, the dominant pole, which keeps the crossover near 50 MHz under the pass gate's pole
XCDL vclk_line vss cap_cmim w=170u l=170u

* line start-up boost
* copy of the return branch current
XMFL boostl returnl vdd_rx vdd_rx sg13_lv_pmos w=4u l=0.2u ng=2
* three tenths of a unit, so boostl falls only while the return branch is nearly off
XMKL boostl nbias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1
* minimum inverter, drives one small gate
XMIL1 pulll boostl vdd_rx vdd_rx sg13_lv_pmos w=0.5u l=0.13u ng=1
XMIL2 pulll boostl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* pulls the pass gate low while the rail is far below its target
XMBL gatel pulll vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* rx preamplifier
XRQR vdd_rx preampr vss rppd w=0.5u l=19u
XMGR1 senser feedr preampr preampr sg13_lv_pmos w=40u l=0.25u ng=8
XMGR2 referencer vtap preampr preampr sg13_lv_pmos w=40u l=0.25u ng=8
XMDR1 senser senser vss vss sg13_lv_nmos w=2u l=1u ng=1
XRDR1 senser vss vss rppd w=0.5u l=154u
XMDR2 referencer referencer vss vss sg13_lv_nmos w=2u l=1u ng=1
XRDR2 referencer vss vss rppd w=0.5u l=154u

* rx rail
* five units, about 90 uA at tt
XMTR tailr nbias vss vss sg13_lv_nmos w=25u l=0.5u ng=5
XMAR1 returnr referencer tailr vss sg13_lv_nmos w=40u l=0.25u ng=8
XMAR2 gater senser tailr vss sg13_lv_nmos w=40u l=0.25u ng=8
XMER returnr returnr vdd_rx vdd_rx sg13_lv_pmos w=4u l=0.2u ng=2
* a 22nd of the pass device, for about half the tail at the rx load
XMDR gater gater vdd_rx vdd_rx sg13_lv_pmos w=8u l=0.2u ng=4
* 180u carries the rx load's 0.45 mA in saturation with 0.15 V across it
XMPR vclk_rx gater vdd_rx vdd_rx sg13_lv_pmos w=180u l=0.2u ng=90
XMFRD vclk_rx vclk_rx shiftr vss sg13_lv_nmos w=40u l=0.5u ng=8
XRTR shiftr feedr vss rppd w=0.5u l=12u
XRBR feedr vss vss rppd w=0.5u l=50u
XCFR vclk_rx feedr cap_cmim w=7u l=7u
* 43 pF, 0.029 mm2
XCDR vclk_rx vss cap_cmim w=170u l=170u

* rx start-up boost
XMFR boostr returnr vdd_rx vdd_rx sg13_lv_pmos w=4u l=0.2u ng=2
XMKR boostr nbias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1
XMIR1 pullr boostr vdd_rx vdd_rx sg13_lv_pmos w=0.5u l=0.13u ng=1
XMIR2 pullr boostr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBR gater pullr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
