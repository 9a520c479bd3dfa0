Design notes
============

Each design failure met while building the lane is kept here with its cause and its fix, or with the reason it is still open. Figures are from the schematic.

Channels
--------

Coupled victim lost 0.12 dB too much
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the mutual capacitance added on top of the ground capacitance, the victim of
channel_long read 6.12 dB at 1 GHz against 6.00 dB for the uncoupled copy. The extra
capacitance lowered both the even and odd mode impedances, so the shift was first
order. The mutual capacitance is now taken out of the ground capacitance, which keeps
each line's self capacitance and leaves a second-order shift of 0.06 dB.

Skin fit failed at zero scale
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The loss solver started at a skin scale of zero and the R-L pairs then gave 0/0, so
brentq stopped on a NaN. The skin branches are now left out when the scale is zero.

Pulse peak time off by one sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the short channel the 500 ps pulse has a flat top, so the time of its maximum moved
5 ps between ladder and closed form although the waveforms agree within 0.4% of the
peak. The test now times the 50% crossing of the rising edge and bounds the whole
waveform error instead.

Full PRBS9 crosstalk run too slow for a unit test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
One PRBS9 period (511 bits) through the coupled ladder took 98 s of ngspice. The test
now runs the 84 bits ending at the closed form's worst crossing, which gives the same
peak (3.008% against 3.008% for the whole period) in about 20 s.

AC tolerance too tight at 5 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The 0.5 mm ladder differs from the continuous line by up to 0.039 dB at 5 GHz on the
long channel, which left 0.011 dB against a 0.05 dB tolerance. The tolerance is 0.1 dB,
which still catches any wrong branch value by a wide margin.

Line far from 50 ohm at 1 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Not a failure of the model but a property of the loss targets. The loss needs a skin
resistance of 3.7 ohm/mm (long) and 5.6 ohm/mm (short) at 1 GHz, larger than the
2.0 ohm/mm of external reactance, and a causal sqrt(f) law brings an equal internal
reactance. At 1 GHz the lines therefore have 93 and 109 ohm of characteristic
impedance and 11.5 and 13.4 ps/mm of phase delay. Z0 = 50 ohm and 6.5 ps/mm hold as the
high-frequency limit sqrt(L/C) and sqrt(LC) only.

Channel tests passed with a wrong loss branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The channel tests passed with tan delta left out, the dielectric conductance 2 pi too small,
or a skin law of f^0.7, because the loss solver rescales the skin branches until the 1 GHz loss
is met, and the ladder was compared only with the closed form of the same fitted line. Each
branch is now held to its own law at 200 MHz and 5 GHz, on the closed form and on one section of
the ladder in ngspice. The skin resistance must grow as the square root of frequency within 3 %,
with an equal reactance, and the dielectric conductance must equal 2 pi f C tan delta within 7 %
at three values of tan delta. Each of these faults, planted in a scratch copy, now fails 4 to 10
tests.

Two-point linear sweep ran one point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``ac lin 2 200e6 5e9`` gave only 200 MHz. The section test sweeps 25 points 200 MHz apart and
keeps both ends.

tx_clkgen and tx_serializer
---------------------------

Slow latch output edge
~~~~~~~~~~~~~~~~~~~~~~
The first ring latch pulled only one node down through its clocked NMOS stack and left the
other to rise through the keeper PMOS, so a latch node rose about 70 ps after it fell and every
phase had 46% duty. Each latch now also has a clocked PMOS pull-up stack, driven by the
opposite clock of the split, and the phases came to 49.3% to 50.4% duty.

Clock split skew
~~~~~~~~~~~~~~~~
The pass gate in the complement path of the clock split was 1u/2u and made cklow 12 ps early
against ckhigh, which put the odd phases 3 to 4 ps off their 250 ps spacing. A 0.5u/1u gate
overshot by 9 ps, and 0.7u/1.4u leaves 2 ps of spacing error at typical.

Bench comparison read as a redirection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The serializer bench reported 64 errors out of 64 while the waveforms were correct. In an
ngspice control line ``let x = a > b`` writes to a file named ``b`` rather than comparing, so the
sampled bits held voltages. The control blocks now use ``gt`` and ``lt``.

Serializer and driver loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~
The s outputs were first loaded with 15 fF, but the gr_driver's s input has an inverter and a
12u/12u nand3 behind it, about 40 fF. The benches now load the phases and s0..s3 with the real
gr_driver cells, and the window setup margin at typical fell from 293 ps to 269 ps.

Kit flops in the serializer
~~~~~~~~~~~~~~~~~~~~~~~~~~~
Thirteen kit flops and four mux2 cells made tx_serializer 466 transistors, a fifth of the
lane's simulation time. They were replaced by static transmission-gate flops with clocked
keepers, transmission-gate muxes, and launch flops with their own phase inverter, 236
transistors in all. With the lane's route capacitances benches/tx_serializer.sp has 0 errors in
64 bits at every corner, and the window setup margin is 289 ps at typical (269 ps with the kit
flops) and 203 ps at slow (schematic).

gr_driver, pad_esd and rx_term
------------------------------

Drive windows of 200 to 300 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut drove the pad for 204 ps (zero) and 293 ps (one) out of a 500 ps
window, with 600 ps from the phase edge to the drive gate. The feedback and
window gates were minimum-sized and drove NAND3 inputs and 70 um buffers at
fanouts of 10 to 20, and the drive turn-on waited on seven stages of the charge
chain while the turn-off took four. Every gate was resized to a fanout of about
three to four and the window path was padded to seven inverters, which gives
drive windows of 460 to 475 ps and a gap of 31 to 61 ps between slots at
typical.

Drive gates overlapping between slots
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After padding, a zero followed by a one overlapped the next slot's drive by
14 ps, because the zero path (225 um of switch gate) turned off slower than the
one path. The zero NAND3 and its buffer were skewed toward a fast turn-off
(wider PMOS in the NAND3, wider NMOS in the buffer), which leaves every slot
boundary with a gap of at least 31 ps at typical.

Termination read as 61.7 ohm in the pulse bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pulse bench measured 61.7 ohm for rx_term against 67.8 ohm in its own DC
probe. Its enable shared one 50 ohm resistor with the s inputs of two other
driver instances, whose gate kickback put 15 mV spikes on the enable and a
capacitive current through the switch at the sampling instant. Each instance
now has its own static input resistors.

Droop above 8 mV at the pad at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The droop at mid-UI, measured from the flying capacitor's voltage when its
drive gate crosses vdd/2 to its voltage at mid-window and scaled by the far
pad's division ratio, is 7.1 mV at typical, 5.3 mV at slow and 8.9 mV at fast
over the long channel, against 8 mV wanted at fast. About 3 mV of the
capacitor's 15 mV drop at typical is charge shared with the plate junctions
of the five switches rather than load current. It is not fixed, because the
33 pF capacitor is set by the plan, and a larger capacitor or smaller plate
junctions are the two ways out.

Slicer
------

The slicer is a PMOS-input StrongARM with its trim on the integration nodes.
The notes below the first two describe the double-tail latch that it
replaced.

Trim step too small with the first unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With trim fingers of 0.15/0.13 um the StrongARM moved its threshold by only
+31 and -31 mV from code 0 at tt, about 1 mV a step. A finger length of
0.3 um, which more than doubles each unit's gate, gives 84, 65.5 and 122.5 mV
at tt, slow and fast on the schematic (benches/slicer.sp).

Trim range lost on the drawn slicer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first drawing gave an extracted trim range of 35 mV at tt and 22.5 mV at
slow. Its xi and xr carried about 27 fF of wiring each and outi and outr about
23 fF, against the 1 and 1.5 fF that the units were sized with, so the same
unit moved the threshold by less than half as much. The second drawing puts
each unit in one or two wide fingers beside the input pair's drains, moves the
xi and xr trunks away from outi and outr and lengthens the capacitor fingers
to 0.35 um. xi and xr now carry 17.8 fF, and the extracted range is 71.2,
60.25 and 85.25 mV at tt, slow and fast (signoff/slicer.toml).

Trim units floating between codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With t5 set, each unit on the unloaded side sat between an on magnitude
switch and an off sign switch, and an unselected unit's channel had no path
at all, so it kept the charge of the previous code. The threshold at a code
depended on how the code was reached (at tt, -102 to -107 mV at code -31
from the operating point and above -70 mV right after +31), the trim walk
stopped early in 2 of 30 mismatch samples, and at ss, 1.14 V, -40 C the
operating point failed. Each unit's channel is now the output of a nand of
its magnitude and sign bits, with two minimum pmos pull-ups, so an off unit
sits at vdd and never inverts. The extracted cell gives the same -31
threshold (-88 to -90 mV at tt) from the operating point and after +31, and
the bench no longer needs a shunt resistance to find its operating point.

Drawn slicer late at slow
~~~~~~~~~~~~~~~~~~~~~~~~~
On the second drawing at slow the latch outputs crossed the SR threshold
451 ps after ck for 5 mV, against 450 ps planned, q settled at 677 ps,
against 550 ps, and inputs within 8.9 mV of the threshold did not reach q
before the clock fell (0.4 mV on the schematic). outi and outr carried about
21 fF of wiring each. With that wiring removed the same cell decided in
279 ps with q at 424 ps, and neither wider nor narrower latch, clock or SR
devices helped, because a 5 mV input leaves only about 1.6 mV between outi
and outr when they start to regenerate. The third drawing places the output
resets in the latch row and the output gates beside the latch, with the latch
at 6u/2.4u and the set-reset pull-ups at 2u. Its outi and outr carry 16.7 fF,
and q and qb run two lanes away from them, because at 1.9 fF of coupling the
set-reset latch, settling from its balanced operating point, pushed the first
decision at fast the wrong way. It decides 5 mV in 361 ps at slow and leaves
0.125 mV undecided, and lane_long at slow carried 272 bits on it without an
error. q still settles 616 ps after ck at slow, against 550 ps planned, which
rx_retimer absorbs because it captures q a period later. That figure stays
open after three drawings.

Reversed trim outside the search window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench searched the threshold at code +31 from 96 mV below to 224 mV above
the code-0 threshold, and at -31 the other way round, so that a reversed trim
would still land inside. With the trim sign planted reversed, the fast corner
moved the threshold by -99 mV at +31, outside the window, and the run ended in
an error instead of a negative range. Both windows now reach 224 mV each way,
with one more step in each search. A trim walk that reaches code +31 or -31
without crossing half is now reported as a time-out note with its end code and
the offset left there, instead of an error that voided the run.

Wire estimates refused by LVS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The sizing copies of the cell carried cparasitic wire estimates on xi, xr,
outi and outr, which LVS refuses as ideal elements. The cell now holds only
transistors, so the schematic runs without wire load and the drawn cell gets
its capacitance from extraction.

Narrow fingers in the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Fingers under 0.3 um come out of the kit's PCell as a dog-bone with a Metal1
strip of 0.16 by 0.26 um, and a via landing on that strip alone fails the
Metal1 area rule (M1.d). The layout script widens the landing to 0.33 um
wherever the strip stays under 0.6 um. The kit's transistor cells leave the
gates uncontacted, so each device gets its own poly bar and contact.

One-sided wires on the integration nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first extraction gave 15.2 fF on xi against 13.4 fF on xr, because a
clock lane ran beside xi's lane on one side only. The wires of xi and xr,
and of outi and outr, are now drawn as mirror images with supply shields
between them, which also cut the xi to xr coupling from about 6 fF to 1 fF.

Vias of rows at different pitch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Trim capacitors at l=0.3 um and switches at l=0.13 um share a routing lane,
so their vias could fall closer than the via spacing (V1.a, V1.b). Vias that
close are joined on Metal1. A supply band whose Metal3 via was missed showed
in LVS as a net reached only through the well.

Double-tail latch: stacked StrongARM latch too slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first cut, a PMOS-input StrongARM with its latch stacked on the input
pair, took 510 ps (tt) and over 700 ps (slow) to decide 5 mV. Its outputs
stall near mid-rail, where both latch pairs sit close to the kit's 0.5 V
thresholds. The latch was given its own NMOS tail and full supply (a
double-tail latch driven by the integration nodes through PMOS devices).
The present StrongARM decides 5 mV in 317 ps at slow, with a 16 um tail and
wide latch pairs.

Double-tail latch: set-reset latch hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the NAND latch driven straight from the latch outputs, the threshold
followed the previous decision by tens of millivolts (-80 mV measured). The
NAND gates' input capacitance depends on the state of q. Two inverters now
isolate each latch output from the set-reset latch, and in the StrongARM
the set and reset gates load outi and outr equally.

Double-tail latch: trim on the integration nodes ran out of range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Capacitors on int_in and int_ref moved the threshold by at most 10 to 33 mV
whatever their size, and series NMOS switches stop passing above vdd less one
threshold. Both integration nodes reach vdd before the latch decides. The
trim was moved to the latch outputs, which slowed the decision to 700 ps at
slow. The StrongARM's integration nodes start at ground, so its switches sit
on the ground side of each unit and conduct throughout.

Double-tail latch: trim step bench indexing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
trim_step_max_mv read 38 mV because the first slicer bench took the
excursion from code -16 to -31 as a step. The step indices were fixed, and
the -0 to +0 step was added to the steps that are checked.

clock_rx and delay_line
-----------------------

Delay sweep too slow to simulate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first delay line had a switch and a MOS capacitor per load and a full
127-output decoder of a21o cells, about 1700 transistors, and one code took
about ten minutes at typical. Each PSP transistor costs about 12 us per Newton
iteration here, so the transistor count sets the run time. The loads were
regrouped as seven rows of 16 units plus 15 fine units (a segmented
thermometer), each unit two devices, with a decoder of about 30 cells. A whole
128-code sweep now takes about 28 minutes at typical.

Off-state load delayed the line by several nanoseconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Loads with the gate on the node and the control on source and drain kept about
half of their capacitance when off, so code 0 was 2.5 ns at typical and 3.7 ns
at slow. The off device is in depletion, not cut off. The unit was turned
round (channel on the node, gate on the control line) and made 0.15u wide and
0.7u long, which keeps the off-state junction to about a fifth of the on
capacitance. Code 0 is now 1.59 ns at typical.

Larger step where a row replaces the fine units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step from code 16k+15 to 16k+16 was 13.7 ps against 11.4 ps elsewhere.
A fine line drives one unit and bounced more than a row line with 32 devices,
and the last pair carried one unit fewer than the others. Each fine line got
150 fF of cap_cmim and the last pair an idle unit, which brought the boundary
step to about 1.15 times a normal step (12.2 ps against 10.6 ps at typical).

Output duty cycle of 24 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the usual 2.5 p/n ratio in the output split, y stayed high 24 ps longer
than the input. The kit's PMOS is stronger than that ratio assumes. The final
inverters were set to 2u/3.8u and the inverting branch to 1u/1.5u, which gives
0.2 ps at code 0 at typical.

Duty cycle that grows with the code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The y duty error is 0.2 ps at code 0 but 7 ps at code 127 at typical. The
loads act only in the lower part of the swing, so rising and falling stage
delays differ, and the first loaded stage sees the clean input edge instead of
a chain edge, so the alternating error does not cancel. Not fixed. A unit with
both an NMOS and a PMOS device per node would cancel it at twice the devices.

Clock receiver did not toggle at 50 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the self-biased stage followed by one gain stage, ck stayed still at
50 mV, because the second stage gave only 0.56 V peak to peak at 1 GHz. A
second gain stage of the same ratio was added, and the split moved to its
output.

ngspice parsed a comparison as redirection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``let cc = k - 2 + (k > 65)`` in the control block failed, because ``>`` in a
``let`` line is taken as output redirection. The bench uses ``gt`` and ``eq``.

Slow sweep stopped at the 30-minute limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 128-code sweep at slow was stopped by signoff after 30 minutes with about
125 codes done, so it gave no figures. A bench run is limited to 30 minutes
unless the bench sets ``minutes``, and the sweep takes about 28 minutes at
typical, 23 at fast and more at slow. The design configuration sets
``minutes = 60`` for the sweep, and the project's configuration needs the same.

Decoder moved into the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The delay line's decoder of kit cells was 204 of the lane's transistors. The logic now drives
the 7 row and 15 fine lines as static levels through its own drivers (about 1 kohm). The
150 fF capacitors on the fine lines had been needed against the kit cells' weak outputs. With
1 kohm drivers the step where a row replaces the fine units is 15.2 ps against 14.3 ps
elsewhere at slow (11.9 against 10.8 ps at typical), so the capacitors were removed.

Output duty cycle with the lane's clock loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The output split was balanced for 60 fF of inverter gate on each output. The lane loads each
output with about 30 fF (a slicer clock buffer, rx_retimer's clock gates, on ck also rx_demux's
input inverter, and 15 fF of spine). With these loads the yb duty error was 9.4 ps at code 0
and 21.6 ps at code 127 at slow. The output PMOS were set to 4.2u on y and 2.8u on yb, which
centres the drift over the codes on code 64. benches/delay_line.sp now gives a worst error of
9.2 ps at typical, 7.3 ps at slow and 5.7 ps at fast (schematic).

rx_retimer and rx_demux
-----------------------

Bench run took 13 minutes at the typical corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first rx_retimer bench loaded re and ro with a whole rx_demux, about
1000 transistors of kit flops, and one 130 ns transient took about 12 minutes.
The bench now loads re and ro with one sg13g2_dfrbpq_1 input each, which is
exactly what rx_demux presents at those pins, and each run takes about 30 s.

Control-block comparisons wrote files
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``a > b`` inside a ``let`` in an ngspice control block is read as output
redirection, so the bit check wrote a file named ``half`` and compared nothing.
The benches use ``gt``, ``lt`` and ``eq``.

The interp option broke sampling and energy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With ``.option interp`` and a maximum step of 50 ps, ngspice saved only some
points of the 5 ps grid, so sampling by index read the wrong times, and
``meas avg`` returned 8 mA against 52 uA from ``meas integ`` on the same run.
The benches drop the option, integrate the supply current on the raw plot and
sample only after ``linearize`` of the few vectors that the check needs.

Linearize dropped scalar vectors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``linearize`` with no arguments tried to interpolate the scalar from ``meas``
and stopped, and vectors made before it were not visible in the new plot.
Energy is now printed before ``linearize``, which is given the vectors to keep,
and the supply level and the shift are passed across as control variables.

rx_retimer and rx_demux, compact flops
--------------------------------------

Retimer output 188 ps after ck at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first C2MOS retimer gave re and ro 97 ps after ck at fast and 188 ps at
slow, against the 90 to 175 ps window. The window's ratio (1.94) is the
natural slow-to-fast delay ratio of a four-stage gate chain, and the slave's
pmos side opens one clock stage before its nmos side, so the rising and
falling delays differed by up to 12 ps. The output inverters were skewed
(0.9u pmos, 0.3u nmos), the output slaves widened and the clock inverters set
to 0.8u/1.6u, which gives 93 to 95 ps at fast and 168 to 173 ps at slow.

An rppd delay did not flatten the corner spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 2 to 10 kohm rppd ahead of the local clock inverters, or alone in front of
the flops' clock gates, was tried to add a delay that does not follow the
process corner. Its share of the delay still grew by 1.35 to 1.5 times from
fast to slow, because the slow ramp has to cross a higher threshold at 1.14 V
and 125 C, and the pmos side of the flops lagged further. Only a 0.7 kohm
trim resistor was kept, and the margins to the window are 3.4 ps at fast and
2.3 ps at slow.

Min and max in a control block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``let delay_min = delay_min - (delay_min - delay) * (delay lt delay_min)``
left the value unchanged, so the retimer bench printed its preset. The
bench now updates the extremes inside ``if`` blocks.

Retimer took q before the slicer settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At the slow corner the long route lost 74 of 166 bits. The slicer's q settles 345 to 503 ps
after its clock edge, but the first retimer flop closed on the opposite edge 500 ps after it,
less its own setup. The retimer bench had fed qe and qo 100 to 300 ps after the clock, so it
never showed the fault. rx_retimer now takes each result a whole period after the decision.
E1 and E2 take qe on the next two rising edges of ck, O1 takes qo on the next falling edge, and
O2 moves it onto the rising edge, so the even bit is the older of each pair. benches/rx_retimer.sp
drives the retimer from two slicers behind the delay line. At the slow corner the latest q came
551 ps after its edge and E1 and O1 kept 344 and 349 ps of setup slack, with no wrong bit in 128
at 100 and 20 mV (schematic). With E2 replaced by an inverter in a scratch copy, the same bench
counted 38 swapped pairs.

Standing keepers stalled writes at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first keepers were weak inverters (0.15u wide, 0.5u long) that were always on. At the slow
corner benches/rx_demux.sp lost 32 of 224 bits, all of them odd, because the pmos stack of O2's
slave had to overcome its keeper, ro fell over about 280 ps, and the master node of the odd
register reached only 0.67 V before its clock closed. Every clocked stage in rx_retimer and
rx_demux, and each word latch, now has a keeper that is switched off while the stage writes.
The slow corner then gave no errors in 224 bits.

Clock feedthrough on the word-clock flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 0.15u keeper, the output of rx_demux's divider flop rose to 1.25 V on a 1.14 V supply
at slow and stayed above 1.17 V for up to 450 ps. Its keeper is now 0.6u. The highest clocked
node in rx_demux is now 80 to 97 mV above the supply over the locked corners and the crossed
corner of fast transistors at 125 C and 1.14 V, and in rx_retimer 31 to 37 mV.

rx_demux takes re and ro on the falling edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
re and ro change just after a rising edge of ck, and rx_demux now buffers ck through its own
inverters, so a capture on the rising edge would have raced the retimer's clock-to-output
against that buffer. The shift registers take re and ro half a period later. Over the four
corners run this gives 535 to 544 ps of setup and 412 to 447 ps of hold, and q0..q7 stay valid
from 1.23 ns before to 2.64 ns after each rising edge of ck250. ck now carries about 10.1 um of
gate (slicer 4.5, rx_retimer 4.65, rx_demux 0.9) and ckb 9.2 um, against 20.3 and 5.3 um before.

Measurement code
----------------

Energy tests passed with the result halved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A planted halving of ``energy_per_bit`` went unnoticed by its test. ``pytest.approx`` keeps its default absolute tolerance of 1e-12 when only ``rel`` is given, which is larger than every energy in joules at this scale. The energy tests now pass ``abs=0``.

Dented-bit eye test expected the wrong height
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version of the worst-bit eye test lowered one bit over only the middle fifth of its UI and expected the height to drop. The height is the best over all phases, so undented phases kept 200 mV. The dent now covers the whole flat top of the bit.

Wrong waveform accepted by a wide alignment span
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a span above one UI, ``find_t_first`` on an inverted waveform found a small positive correlation on a neighbouring bit and returned it. The peak is now scored against the record's spread about its mean and must reach 0.5 (an ideal trapezoid scores 1).
Lane
----

Operating point of the whole lane did not converge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The transmitter alone needed source stepping and the receiver alone gmin stepping, and the whole lane failed both after about 6,000 iterations (5 minutes). Every lane run, and each short run that sets a stand-in code, now skips the operating point and ramps its supplies from zero over 1 ns. This is also the power-up that the ring and the dividers, which have no reset, must survive.

Lane run time
~~~~~~~~~~~~~
The kit's PSP103 transistors cost about 13 us each per Newton iteration here, so run time follows the transistor count. The first lane had about 2,500 transistors and 13,500 equations, and its time step was held at 2 ps because ngspice takes the print step as the largest step. rx_demux was rebuilt with C2MOS flops (598 to 158 transistors), the delay line with a segmented load, and the print step was raised to 10 ps. The lane still costs about 18 CPU seconds per simulated nanosecond at typical, about 9 s per bit. tx_serializer (466 transistors of kit flops) and the delay line's decoder are the next to shrink.

Whole sign-off run close to its time limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the extracted slicer and its 30-sample run, one CI run took 121 minutes on
8 cores shared with other simulations. Each lane run spent about 40 minutes on
its own block runs (slicer threshold, clock path, word clock and the two
transmitter pulse runs) one after another before its 43-minute lane deck, and
the drawn slicer's sign-off run went before the lane's. The receiver's block
runs now go beside the transmitter's, and the two pulse runs go in parallel.
Running the slicer's sign-off run beside the lane's as well loaded 8 cores
with about 18 runs, and each slicer mismatch sample then took over 10 minutes
and was stopped at its time limit. That run goes first again, and the slicer
bench may take 25 minutes and the model bench 60, because a loaded machine
more than doubles their time.
With the block runs in parallel and the slicer's run first, a whole CI run
took 101 minutes, 75 of them in the lane configuration's rows.

Planted driver fault inside the margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The planted driver fault gives gr_driver's series rppd twice its length, so
the source rises from about 50 to 83 ohm. With the slicer's second drawing it
took the model's opening at slow below 10 mV and was caught by
model_opening_height. The third drawing leaves only 0.125 mV undecided at
slow, against 8.9 mV, and the model's opening rose from 17.5 to 23.5 mV, so
the faulted driver now leaves 14.1 mV and 0.245 UI and passes every row that
the model bench feeds. The fault stays in the sign-off configuration and is
listed as not caught in signoff/pending. A driver fault that the lane's rows
catch at these margins has not been planted yet.

Delay code wrapped over one clock period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first stand-in measured the clock path at codes 0 and 127 modulo one clock period, and a range of 1.38 ns read as 0.38 ns. The stand-in now measures codes 0 and 24, which lie less than a period apart at every corner, takes the step from them, and chooses the lowest code whose decision falls on a whole UI after a clock crossing.

Word sources changed at the wrong time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The lane first changed d0..d7 half a word after ck250 rose, but tx_serializer takes its words 0.5 ns to 1.5 ns after that edge. The sources now change 1.0 ns after it.

Energy window outside the run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The energy window was first placed on the start of a PRBS7 period after settling, which ran past the end of the record. Any 127 consecutive bits hold one whole period, so the window now starts at the settling time.

Receive word clock started late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the lane, ck leaves clock_rx about 9 ns after power-up at typical and 14 ns at slow, and
rx_demux gives a stray ck250 edge at 1.2 to 1.8 ns. The bench counted words from the first edge
after the data started and searched latencies 0 to 100 only. Bits are now taken on the word
clock's own edges from the first settled bit, each 4 ns after the last within 50 ps, words are
numbered from the first data word, and latencies from -60 to +60 are searched. A synthetic record
with its word clock held low until 15 ns aligns with no errors.

Clock still settling at 18 ns at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With settling cut to 18 ns, lane_long at slow stopped because ck was still 6 ps off its final
phase. At slow it reaches 5 ps at 19 ns and 1 ps at 22 ns. Settling is now 22 ns, and every run
checks that ck stays within 5 ps of its phase from then on.

Transmit word clock check caught a power-up edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
lane_long at fast stopped with a mistimed word clock although its phase matched within 16 ps.
The check included tx_clkgen's stray edge at 0.97 ns while the supply ramped. It now takes edges
after the data start, and the same record gives 0 errors in 275 bits.

Device count missed parameter expressions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first device count read 1,215, because gr_driver's gates give ``ng`` as a brace expression
with spaces. Expressions are now collapsed before the cell name is read, and the count equals
the PSP instances in ngspice's ``listing expand`` of the same deck.

Device count lost the case of its folder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Every lane run of one CI run stopped before simulating, because the device count lowered each
line before reading its ``.include`` and a run folder under ``/tmp/ci.5TKG`` became one that does
not exist. ngspice keeps the case of file names, so the count now lowers only what it compares
and reads the path as written, and a test places the files under a folder with capitals.

Logic
-----

Sweep centre one code late
~~~~~~~~~~~~~~~~~~~~~~~~~~
In the cocotb bench at 12 ns of link latency, two alignment cases trained at delay code 39
against an eye centre of 38. The seed word's last seven bits were taken too soon after the
code register changed, so after a failing code the first scored word still held bits of that
code and the passing run began one code late. The next code now goes out with the last scored
word and the decoder changes its lines on the same edge. Four words are dropped after each
change, which lets a change take about 27 ns from the logic's pins to rx_q_i. With three, a
case with single-code eyes timed out at 20 ns of latency.

Negative slack at the slow Liberty corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first netlist missed its 4 ns period at the slow Liberty corner by 2.26 ns in a
pre-layout estimate. The sweep's centre adder and the thermometer decoder shared one cycle, and
the trim's count of ones and its accumulator shared another. The centre now has a cycle of its
own, each word's count of ones is registered before it is added, the aligner registers its
marker hits, and the error count is registered before its increment. The same estimate (ideal
clocks, no wires, 5 % derate) now gives +0.70 ns. It is not the flow's figure.

Flops read as undriven by the synthesis check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``check`` after ``abc`` reported every flop output as used but undriven, because Yosys did not
know the kit's cells or their port directions. The Liberty file is now read with
``read_liberty -lib`` before the RTL, so ``check -assert`` judges the mapped netlist.

Alignment cases missed five rotations
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The 16 alignment cases first covered only 11 rotations, because each case started its clocks
on whatever level the previous case had left. A case that began with the transmit clock high
lost its first edge, so its words arrived one word later. Both clocks are now held low for
1 ns before they start.

Rotation that followed the noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the long-route link two eyes had nearly equal widths and training chose either one, one UI
apart, which moved the word boundary. The rotation cases now run on a short-route link with no
noise and a single widest eye.

Codes applied one period late in the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench read the logic's outputs at the edge after they changed, and the link applied them
from that edge, which added 4 ns to the latency. The link now applies them from the start of
the period.

Centre check too tight for noisy edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Two long-route cases trained at code 39 against an expected 38, because the edge codes pass or
fail with noise and crosstalk. The accepted range now spans every pair of edges between the
link's worst and best readings, plus half a step.

Aggressor folded with a missing attribute
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The link's crosstalk term asked the pulse for a sample count that the pulse file format does
not carry, so every case with an aggressor pulse failed in the logic bench while the unit tests,
which had no aggressor, passed. The count is now taken from the pulse's time step and UI, and
a unit test folds a known aggressor pulse.

Logic bench figures read as missing by the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first whole sign-off run failed rows logic_bench, logic_reset and logic_timeout with no value,
although the bench had printed 0 failures. The bench printed its figures with the bench name in
front (logic.failures), and the sign-off run adds that name itself. The bench now prints
failures, reset_unknown and timeouts_flagged, as the lane bench prints errors and bits.

Budget model
------------

Aggressor pulse moved to a run of its own
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Three runs of the whole transmitter (a lone one, all zeros and the neighbour's lone one) would
have cost about 15 CPU minutes at a corner. The aggressor's pulse now comes from a run in which
the victim's gr_driver holds slot 0's drive window open on a zero with its capacitor empty, so
the line sees the driver's own source impedance. That run starts from its operating point and
takes about 30 s.

Tight solver tolerance bought nothing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
reltol=1e-4 made the pulse runs about 1.5 times slower (144 s against 94 s for 22 ns at slow).
With the default tolerance the lone-one and all-zeros runs differ by 3.6 uV at slow and 18 uV
at typical before the bit leaves, against a 67 mV pulse, so the default is kept.

Pulse tail past 30 UI
~~~~~~~~~~~~~~~~~~~~~
At slow the victim's cursors are still 0.11 mV at 30 UI. Those past 30 UI sum to 3.1 mV and
those past 60 UI to 1.0 mV, so a short record would overstate the peak-distortion eye. The pulse
is recorded over 101 UI.

Slicer resolution missing from the planned budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At slow the slicer leaves a band of 6.3 mV on each side of its threshold in which it does not
resolve before its clock falls, against 0.2 mV at typical. Counted on both levels it takes
12.6 mV, which the planned opening of about 21 mV did not include. The model's opening at slow
is still 13.4 mV, because the peak-distortion eye of the transistor pulse is 87.5 mV against the
82 mV planned (model bench, schematic blocks).

StrongARM threshold moves with the previous decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The resolution search expected a band that does not resolve, so the level reached after a
negative decision had to lie above the one after a positive decision. With the StrongARM at slow
the two came out the other way round (-6.09 and -5.55 mV), and the model bench stopped. The
StrongARM resolves the whole search range before its clock falls, and its threshold moves by
0.54 mV with the previous decision. An input between the two levels is not decided by itself
either way, so the band's half width is now taken as half their distance in either order.

Crossed corners
---------------

The block testbenches were run once at the crossings that the specification's supply and
temperature ranges allow (benches/crossed.toml, `make crossed`), outside CI. Three blocks fail
there, and none of them is mended yet.

Clock receiver stalls at 50 mV when slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss, 1.14 V and -40 C, clock_rx gave no edge for the 50 mV clock of benches/clock_rx.sp and
benches/clock_path.sp. Alone it toggled at 100 mV but not at 70 mV. Its third stage swung only
from 0.96 to 1.15 V, so the cross-coupled output pair never flipped. The self-biased stages lose
gain when both thresholds rise at ss and -40 C on 1.14 V. At tt with the same supply and
temperature they toggle at 50 mV.

Slicer does not resolve 5 mV at 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/slicer_offset.sp gave no decision for a 5 mV step about the code-0 threshold at slow,
at fast transistors at 125 C and 1.14 V, and at slow transistors with fast passives. The model
bench finds a band of 6.3 mV on each side of the threshold at slow in which the slicer does not
resolve before its clock falls, which is the likely cause. The StrongARM that replaced the
double-tail slicer decides 5 mV within 315 ps at every crossing (benches/slicer.sp, schematic).

StrongARM output late when slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Still open. At ss, 1.14 V and -40 C the latch outputs cross in 304 ps, but q settles 613 ps
after ck, against 550 ps planned. The delay lies in the two gates after the latch (the exclusive
set and reset gates and the set-reset latch), which were not examined further at that corner.
The drawn and extracted slicer is later still there. The third drawing decides no 5 mV input
before its clock falls at that corner and leaves inputs within 12.5 mV of its threshold
undecided (23 mV on the second drawing). Its trim-range run found no operating point, failing
gmin and source stepping at the pad's ESD diode as rx_retimer's bench does. At the other three
crossings it decides 5 mV within 357 ps and keeps a trim range of 65 mV or more.

Retimer bench without an operating point when slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss, 1.14 V and -40 C, benches/rx_retimer.sp failed gmin and source stepping, and the
transient stopped at the pad's ESD diode. The bench could skip the operating point and ramp its
supplies, as the lane does.


Model bench pulses
------------------

Factor of one half without a test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The victim's pulse is half the difference between the lone-one run and the all-zeros run, and
the aggressor's pulse is half the difference between its own run and that run's starting level.
Both halves were taken inline in the block bench, so dropping either one passed every unit test,
and with the aggressor doubled the slow opening still read 11.2 mV. The extraction is now two pure
functions in lullground/model.py (victim_pulse and aggressor_pulse). They are tested on synthetic
records of known levels, with the two runs swapped, and with runs that are missing, cut short,
out of order or not finite. Dropping either half, or the aggressor's starting level, now fails a
test.

Pulse tail cut off at 101 UI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At slow the victim's cursors at the best phase fall by 0.752 every 10 UI from 50 to 100 UI
(46.4 uV at 60 UI and 14.8 uV at 100 UI), a time constant of about 35 UI. The cursors past the
101 UI record therefore added 0.51 mV to each level, and the opening read 1.0 mV high. The cursor
sums now add the geometric remainder of a fit to the record's last 30 UI. The ratio of the
window's two halves is pooled over the phases, since one pole sets the decay at every phase, and
each phase adds its own later half times q/(1 - q). The model stops on a tail that grows, turns
over or decays with a time constant above 100 UI. A tail under 1 uV a cursor adds nothing, which
is the case for the aggressor's tail at slow.

With the remainder a shorter record gives the same budget. The table shows the slow pulse of
the model bench (schematic blocks with the extracted slicer, 101 UI, before the changes below)
cut in Python to each length. The model bench now records 71 UI, and the budget needs at least
70 UI. The lane benches keep 101 UI, because their superposition and the training sum the
record as it is.

====== ============ ========== ============================
record opening      width      remainder at the best phase
====== ============ ========== ============================
101 UI 22.475 mV    0.3266 UI  0.513 mV
81 UI  22.476 mV    0.3266 UI  0.907 mV
71 UI  22.479 mV    0.3266 UI  1.206 mV
61 UI  22.491 mV    0.3268 UI  1.596 mV
51 UI  22.778 mV    0.3296 UI  1.983 mV
41 UI  25.478 mV    0.3547 UI  1.343 mV
====== ============ ========== ============================

The model bench with the 71 UI record and the remainder was also run at tt and fast. The tail's
fitted time constant is 35.5, 35.0 and 35.8 UI at tt, slow and fast, and the remainder at the best
phase is 1.48, 1.21 and 1.65 mV. At tt and fast the lone-one and all-zeros runs differ by 18 and
19 uV before the bit leaves. The tail at tt is still 42 uV at 70 UI, and its ratio over 10 UI stays
between 0.747 and 0.755 from 30 to 70 UI, so the fit follows the pole and not the solver's error.

Clock driver in the data pulse runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The lone-one and all-zeros runs carried the clock gr_driver with its channel, pads and
termination, although the data pulse does not pass through them. They are left out, and the
clock driver's four window gates stay on the odd phases as the load that its phase inputs put on
tx_clkgen, which takes each run from 1,123 to 878 MOS devices. At slow the victim's pulse moved by
at most 1.3 uV, and the two runs fell from 307 and 314 CPU s to 229 and 230 CPU s over the same
101 UI. With the 71 UI record they take 175 to 187 CPU s, and the whole model bench 450 and
476 CPU s in two runs, against 732 CPU s before the changes, all on this machine.

Planted driver fault that the model rows catch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The series rppd at twice its length stays inside the model's margins at slow, as noted under
the lane above, and with the model bench's pulse changes it leaves 13.5 mV and 0.236 UI. It
stays planted and listed as not caught. A second planted fault draws gr_driver_slot's flying
capacitor with half its width and half its length. A quarter of the area gives about a quarter
of the 33 pF, so each bit's charge drops the plates about four times as far and the level at the
pad droops within the bit. At slow it takes the opening to 8.7 mV, under the 10 mV of
model_opening_height, which is the row it names. Its width of 0.218 UI still passes
model_opening_width.

The figures are model bench runs at slow (schematic blocks with the extracted slicer, 71 UI
record with the tail's remainder), each fault applied to a scratch copy.

========================== ============ ========== ========= ==========
model bench at slow        opening      width      PD eye    pulse peak
========================== ============ ========== ========= ==========
clean                      22.48 mV     0.327 UI   86.4 mV   67.3 mV
series rppd at twice l     13.48 mV     0.236 UI   78.4 mV   56.6 mV
flying capacitor quarter   8.74 mV      0.218 UI   70.7 mV   56.9 mV
========================== ============ ========== ========= ==========

Slicer decision time
--------------------

Decision timed on the common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/slicer.sp took the decision where one latch output rose through half
the supply. Both outputs of the StrongARM rise together before they
regenerate, to near half the supply at slow, and the output that wins passes
half the supply while the other is still close behind it, so the figure timed
the common mode rather than the decision. The exclusive set and reset gates
switch only when one output is high and the other low. The bench now takes
the time where outr - outi, in the direction that the input calls for, rises
through half the supply. Its window runs to 750 ps after the clock edge,
because the cell's own clock inverter keeps the latch in evaluation for about
100 ps after ck falls at slow, and a late decision is printed instead of being
lost. The old and new figures of the drawn and extracted third drawing are
given below (5 mV either side of each slicer's threshold, worse slicer).

=================================================  =========  =========  =========
figure (extracted third drawing)                   tt         slow       fast
=================================================  =========  =========  =========
one output through half the supply (old bench)     255.3 ps   360.7 ps   178 ps
outr - outi through half the supply                419.1 ps   597.9 ps   286.5 ps
q settled                                          440.8 ps   615.9 ps   303.3 ps
=================================================  =========  =========  =========

The new figures come from `signoff sim signoff/lane.toml slicer --corner
tt,slow,fast --samples 0`. q is unchanged, since the set-reset latch always
followed the difference. At slow the decision misses the 450 ps planned by
148 ps, and the latch still regenerates while the reset is turning on. The
lane does not lose bits from it (272 bits without error at slow on this
drawing), but that margin rests on the late reset. The bench's tests now
include a stand-in whose outputs share a common mode above half the supply
and one whose winning output alone passes half the supply, and both fail
the single-output timing.

Mismatch samples ran the corner figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each mismatch sample ran the whole slicer bench, 40 transients and about
105 CPU seconds at tt, although the rows read only the offsets before and
after trim over samples. signoff gives a deck no sign of a sample, so the
bench reads the kit's threshold draw on its own clock-driver NMOS
(delvto of its PSP instance), which is exactly zero at a corner and drawn
in every sample. A sample then skips the timing run and the searches at
codes +31 and -31, and plans its trim walk at 1.5 mV a code with three codes
to spare, walking again to the end code if that falls short. The same
sample (tt, seed 1, extracted cell) ran in 105 s before and 52 s after, in
17 transients, with the same offsets (7.75 mV before trim, 1.5 mV after)
and trim codes (-3 and -1). Corner runs are unchanged, so the trim range and
the planted reversed trim are judged as before.

Slicer out of headroom when slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Still open. At ss, 1.14 V and -40 C the drawn and extracted third drawing
gives no difference of half the supply within 750 ps of the clock edge for
5 mV (8 of 8 decisions), leaves inputs within 12.5 mV of its threshold
undecided, and its trim-range run finds no operating point (benches/slicer.sp
in benches/crossed.toml at slow_cold). The thresholds of the latch's two
pairs add up to about 1.1 V of the 1.14 V supply there, so the outputs stall
with little overdrive on either pair. At the other three crossings the drawn
slicer decides 5 mV in 349.2 ps (fast_hot), 593.6 ps (slow_fast_passives) and
287.7 ps (fast_slow_passives) on outr - outi, with a trim range of 65 mV or
more.

The schematic with the drawn cell's wiring added was not a fair stand-in
for the drawing. With the whole extracted capacitor network placed as
cparasitic loads on the schematic (403 capacitors, 216 fF in all) it still
left 10.6 mV undecided at slow and decided no 5 mV input within 750 ps,
while the extracted cell decides in 598 ps with 0.125 mV undecided. Each
node's total placed to ground was worse again (16.9 mV undecided). With the
wiring equal, the difference lies in the devices, where the drawing has single
fingers with their own junction areas and the schematic has the kit's estimate
for a multi-finger device. The attempts below therefore edit the devices of
the extracted netlist itself, keep its wiring, and scale each changed device's
junction areas and perimeters with its width. That netlist, unchanged,
reproduces the extracted run exactly (598 ps, 0.125 mV, 65.2 mV of trim range
at slow).

A single-slicer sweep of one decision per level at slow and slow_cold
(schematic with wiring, used only to rank changes) showed that longer latch
PMOS devices (0.2 um and 0.3 um) regenerate more slowly, because their added
capacitance outweighs the lower threshold, that the latch PMOS wells on xi
and xr change little, and that a faster clock inverter, a latch NMOS pair
at 0.2 um and a wider input pair and tail help.

Each attempt ran benches/slicer.sp at slow_cold, tt, slow and fast, from a
copy of the crossed-corner configuration that takes the edited netlist as the
slicer's schematic (kept only in the build folder). In the table, none means
that no decision came within 750 ps of the clock edge, and no op that the
trim-range run found no operating point.

==============================================  ==========  ==========  ==========  ==========
figure                                          drawn       attempt 1   attempt 2   attempt 3
==============================================  ==========  ==========  ==========  ==========
slow_cold: outr - outi at half supply, 5 mV     none        none        584.9 ps    563.4 ps
slow_cold: q settled                            none        none        660.6 ps    638.3 ps
slow_cold: undecided, half band                 12.5 mV     7.4 mV      4.25 mV     3.25 mV
slow_cold: trim range                           no op       57.5 mV     53.8 mV     51.0 mV
slow_cold: energy per decision                  200.7 fJ    216.5 fJ    282.7 fJ    325.7 fJ
slow: outr - outi at half supply, 5 mV          597.9 ps    545.4 ps    500.0 ps    463.3 ps
slow: q settled                                 615.9 ps    591.2 ps    550.5 ps    518.0 ps
slow: undecided, half band                      0.125 mV    1 mV        1 mV        1.625 mV
slow: trim range                                65.2 mV     67.4 mV     62.1 mV     56.7 mV
slow: energy per decision                       263.5 fJ    275.8 fJ    322.8 fJ    366.8 fJ
tt: outr - outi at half supply, 5 mV            419.1 ps    379.6 ps    352.8 ps    333.4 ps
tt: trim range, energy                          77.2 mV,    79.0 mV,    73.1 mV,    68.3 mV,
                                                320.9 fJ    332.8 fJ    376.3 fJ    422.2 fJ
fast: outr - outi at half supply, 5 mV          286.5 ps    260.9 ps    241.9 ps    228.6 ps
fast: trim range, energy                        92.3 mV,    95.2 mV,    85.3 mV,    80.7 mV,
                                                368.9 fJ    381.1 fJ    427.6 fJ    481.2 fJ
offset at code 0 without mismatch, tt           0.25 mV     0 mV        -3.9 mV     -8.6 mV
==============================================  ==========  ==========  ==========  ==========

Attempt 1 doubles the clock inverter (4u and 5u) and lengthens the latch NMOS
pair to 0.2 um, which lowers its threshold. At slow_cold the band shrinks
only to 7.4 mV and no 5 mV decision comes within 750 ps, and at slow the band
grows from 0.125 to 1 mV.

Attempt 2 adds an input pair and tail 1.5 times as wide (12u and 24u) to
attempt 1, so xi and xr reach the latch PMOS threshold sooner. At slow_cold
it decides 5 mV in 585 ps, which is after the clock falls, and 4.25 mV stays
undecided. At slow it decides in 500 ps with q at 551 ps. The offset at
code 0 without mismatch grows with the input pair (-3.9 mV at tt), most
likely because its larger gate to drain capacitance kicks back into the
input's 50 ohm source but not into the ground reference. That cause was
not checked.

Attempt 3 triples the clock inverter and doubles the input pair and tail (16u
and 32u), with the latch NMOS pair of attempt 1. At slow_cold it decides 5 mV in 563 ps, still after the clock falls,
with 3.25 mV undecided and 51 mV of trim range. At slow it decides in 463 ps
and q settles in 518 ps, the only result within the 550 ps planned for q, but
the decision still misses 450 ps, the band grows to 1.6 mV, the trim range
falls to 56.7 mV, the energy rises by 40% and the offset at code 0 reaches
-8.6 mV at tt.

None of the three decides 5 mV before the clock falls at slow_cold or within
450 ps at slow, so none was drawn, and circuits/slicer.spice keeps the third
drawing. In the schematic at slow, xi and xr take about 200 ps from the
clock edge to reach the latch PMOS threshold from ground, and the outputs
then regenerate with little overdrive on either pair. Closing the gap will
take more than the sizing tried here.

Clock receiver at the crossed corners
-------------------------------------

Self-biased inverters in weak inversion when slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The stall of the first receiver at ss, 1.14 V and -40 C has three causes. Vtn and \|Vtp\| add up
to about 1.21 V there, more than the supply, so an inverter held at its own trip point runs in
weak inversion (3.6 uA and 147 uS in 1u/2u). The first stage, with its feedback resistor ending
on the coupled input, gave a gain of about 1 from the pad at 1 GHz. The weak
cross-coupled pair behind the transmission gate then held its node as a hysteresis latch. A
scratch AC run of four AC-coupled self-biased inverters confirmed it: from the pad to the fourth
stage at 1 GHz the gain was 0.25 with 1u/2u stages and 4.3 with 4u/8u stages, against 8.8 and 50
at tt.

The receiver now has three split-gate stages. In each, the NMOS and PMOS gates are coupled from
the previous node through their own cap_cmim. The NMOS gate is biased by a resistor from the
stage output, and the PMOS gate by a resistor from a diode-connected PMOS that carries a quarter
of the stage current through rppd. The two gate voltages no longer have to add up to the supply,
so both devices stay in strong inversion at every corner. A self-biased inverter, AC-coupled
from stage 3, is the squaring stage, and there is no cross-coupled pair. Every stage ahead of the
squaring point is AC-coupled, so no offset passes from one to the next. The gain from the pad to
the squaring stage's input at 1 GHz is 42 at slow_cold (benches/clock_rx.sp, schematic).

Bias resistors loading the stages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the first split-gate sizing (1.5u NMOS, 4u PMOS, 22 uA of reference), shortening every
bias resistor from about 31 kOhm to 12.6 kOhm and the NMOS coupling capacitors from 97 to 55 fF,
to settle the bias faster, cut the gain at slow_cold from 30 to 7. The resistor loads the stage output against a small gm. The NMOS was
widened to 3u, the reference PMOS narrowed to 1u so each stage carries four times its current
(about 155 uA per stage at slow_cold), and the resistors were set to 16.8 kOhm. The phase of ck then
moves by at most 2.8 ps between 15 and 31 ns in the receiver bench (slow_cold), and by less
than 2 ps at the other corners.

Duty of ck at slow transistors and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 1u/1.9u output inverters the duty error of ck ranged from -14.8 ps at slow_fast_passives to
+1.6 ps at fast, and the clock path reached 24.1 ps at slow_fast_passives against its 25 ps
limit. The single inverter behind the transmission gate is the stage whose rise and fall do not
cancel, and its edges were slow at ss and 125 C. The inverter after the squaring stage, the
transmission gate and the three inverters behind them were doubled in width. The duty error of ck then
stays within 7 ps at every corner and crossing, and the clock path's worst is 16.7 ps
(slow_cold, code 0). The delay line's own duty error ranges from about +12 ps at code 0 when
slow and cold to about -14 ps at code 127 when fast and hot, and sets most of that figure.

Smallest-clock search that toggled at its bottom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first amplitude search in benches/clock_rx.sp started at 0.4 mV. At fast and at
fast_slow_passives the receiver gave full swing there, and the bench counted the search as a
missed edge. The search now starts at 0.05 mV, and finds 0.37 mV at fast and 0.24 mV at
fast_slow_passives.

Clock-path duty spread over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Over 30 fixed-seed mismatch samples at tt the duty error of y at code 0 ranged from 0.74 to
35.9 ps (sigma 10.3 ps), and 4 samples exceeded the 25 ps limit (benches/clock_duty.sp,
schematic). In the first 12 samples ck at the output of clock_rx stayed within -0.7 to 7.2 ps,
while y differed from ck by -4.9 to +33.2 ps. The spread therefore comes from the delay line,
whose chain of small inverters adds the rise and fall mismatch of every stage to the high time.
It is not fixed. The receiver's own part is held by its AC-coupled stages, as intended.

Retimer bench started from ramped rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/rx_retimer.sp now ramps its supplies from zero over 1 ns and starts its transients with
uic, as the lane does. At slow_cold it then runs to the end with no error in its 128 bits (64 at
100 mV and 64 at 20 mV) and no swapped pair, and so it does at the other three crossings. The
master nodes of E1 and O1 dip to 119 mV below vss at slow_cold and 105 mV at
slow_fast_passives, against about 20 mV at the fast crossings. This was not examined further.

Cold lane stopped in the transmitter's pulse runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
lane_long and lane_short at slow_cold (benches/crossed.toml, make lane-cold) stopped before their
lane decks. In the transmitter's own short run, tx_clkgen's ck250 rose at 1.273 ns modulo its
4 ns period, and in the pulse runs at 0.787 ns, 486 ps earlier, which is about one period of the
2 GHz bench clock. The word sources are timed from the first run, so the bench stopped. The two
decks load the phases differently (60 fF each in the short run, the serializer and driver in the
pulse runs), which suggests that at this corner the ring of latches starts on another edge of
the bench clock. The receive clock path of the same runs settles within 5 ps of its final phase
by 14.9 ns on the long route and by 10.7 ns on the short route.

The ring of tx_clkgen has no reset, so nothing makes two decks with different loads start it on
the same edge. Once the short run's phase loads were drawn as cparasitic, the same load as in
the pulse runs, a later lane_long at slow_cold found ck250 at 0.775 ns in the short run and at
0.785 ns in the pulse runs, and reached its lane deck. The pulse runs still check their own
word clock, and where it differs from the prediction by more than 150 ps both decks are run
once more at the phase that the all-zeros run showed, whose sources do not depend on it.

In that run (`make lane-cold` at commit 7d8dfde, 10 ps step, schematic blocks with the extracted
slicer) the long route carried 267 compared bits of 328 simulated with no error, with a pad eye
of 103.5 mV and 0.85 UI and the model within 3.0 % and 6.7 % of it, and the short route 267 bits
with no error and a pad eye of 351 mV and 0.90 UI. Both slicers trained to code -7 (long) and -8
(short) from a threshold of 11.8 mV at code 0. The lane decks had 1,882 and 1,881 MOS devices
and cost 4.8 and 4.2 CPU s a simulated bit.

Simulation cost
---------------

Time step of the lane and pulse decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The lane and pulse decks cap the step at 10 ps, which with the source corners sets about 126
time points a ns and most of the lane's CPU time. A new cap was chosen against a 5 ps reference
with lullground/step_study.py (`make step-study`), which builds a short lane deck and a
shortened lone-one pulse deck with the functions of lullground/lane.py and lullground/blocks.py
and runs them at each setting. The lane deck ran the long route at the slow corner with the
codes of a sign-off lane run (trim 0 and -1, delay code 45) for 11 words (46.8 ns), so 48
decisions fall after the clock has settled at 22 ns. The pulse deck ends 12 UI after the lone
one leaves. All figures below come from that one run of the schematic, with the extracted
slicer.

.. list-table::
   :header-rows: 1

   * - setting
     - decisions changed (of 48)
     - receive clock later, mean and largest
     - pad data later, mean
     - clock against data
     - largest pad difference
     - lane CPU
     - pulse CPU
   * - 5 ps (reference)
     -
     -
     -
     -
     -
     - 560 s
     - 158 s
   * - 10 ps
     - 0
     - 2.6, 2.7 ps
     - 0.7 ps
     - 1.9 ps
     - 1.5 mV
     - 387 s
     - 112 s
   * - 15 ps with KLU
     - 0
     - 6.3, 6.9 ps
     - 1.7 ps
     - 4.5 ps
     - 3.5 mV
     - 257 s
     - 81 s
   * - 20 ps
     - 0
     - 9.7, 10.8 ps
     - 2.8 ps
     - 6.9 ps
     - 5.1 mV
     - 277 s
     -
   * - 20 ps with KLU
     - 0
     - 9.7, 10.8 ps
     - 2.8 ps
     - 6.9 ps
     - 5.1 mV
     - 252 s
     - 73 s

The receive clock is v(xrx.ck), both edges, and the pad data is the zero crossings of
v(pad_rx_data), both matched edge for edge with the reference. KLU gave the same waveforms as
the default solver at 20 ps.

The lone one's peak is 133.6 mV above the pad's level in the reference. At 10 ps it is 0.13 mV
lower, at 15 ps with KLU 0.32 mV lower and at 20 ps with KLU 0.49 mV lower. The cursors from
one UI before the peak to four after differ from the reference by at most 0.16, 0.33 and
0.57 mV.

A setting is accepted when no decision changes, the receive clock moves by at most 5 ps against
the pad data (half of the 10 ps centring budget) and no cursor moves by more than 0.5 mV.
15 ps with KLU is the coarsest setting that meets this, at 34% less CPU than 10 ps in the lane
deck and 28% less in the pulse deck. KLU is used only in transient decks, because it breaks
.noise. Note that the clock alone moves by 6.3 ps, so the clock path's own run must use the same
setting as the lane. Only the slow corner and the long route were compared, and
lullground/lane.py still holds the 10 ps line.

Delay sweep of one run per code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/delay_line.sp ran one transient for each code, each from its own operating point, and
took 28 to 30 minutes a corner. It now steps the code within one transient. The row and fine
lines are driven as the logic drives them, with 50 ps edges through 1 kohm and 20 fF, and each
code has a slot of its own. The lines change at the start of the slot, the clock rises 0.8 ns
later and falls 0.5 ns after that, and the slot ends 0.3 ns after the later output edge is
expected. A short first run at codes 0 and 127 gives those delays, and the slot length grows
linearly between them.

A code is timed only when its lines count the code to within 0.005 of a unit at the clock edge,
all six edges are found in its slot and the last leaves 0.15 ns before the next code starts.
Otherwise the deck prints an error and none of the step, range or duty figures
(missed_edges, decode_errors and crowded_slots say which check failed). The skew and the
duty-cycle error now cover every code, not only codes 0, 64 and 127, and the energy per bit of
codes 0 and 127 is taken over the code's own slot. tests/test_delay_bench.py runs the deck on
a behavioural line whose delay is linear in the units that its lines count.

.. list-table::
   :header-rows: 1

   * - corner
     - largest step
     - smallest step
     - range
     - one run per code
     - CPU
   * - tt
     - 12.2 ps
     - 10.3 ps
     - 1383.8 ps
     - 11.9, 10.7, 1384 ps
     - 6.9 min
   * - slow
     - 15.4 ps
     - 13.6 ps
     - 1816.8 ps
     - 15.2, 14.0, 1817 ps
     - 9.5 min
   * - fast
     - 10.2 ps
     - 7.9 ps
     - 1088.4 ps
     - 9.7, 8.1, 1089 ps
     - 6.6 min

The figures come from `signoff sim signoff/lane.toml delay --corner tt,slow,fast -j 2` on the
schematic, and the first runs of the same deck gave the same figures. The CPU times are from those
first runs (tt alone, slow and fast side by side). In the three-corner run on the shared machine
the corners took 9.1, 11.0 and 6.5 minutes of wall time and 26.5 CPU minutes together.

The sweep was also run downwards from code 127 at slow (`--at down=1`), so that every code
follows a longer one. The down sweep gave 15.5, 13.65 and 1817.2 ps and the same insertion
delay to 0.1 ps. A code's delay differs between the two ways by 0.7 ps at most and by 0.01 ps on
average, with either sign and no larger at the row boundaries, so a code's figure does not
depend on the code before it. The steps differ from those of the runs of one code each by up to
0.5 ps, which is of the same size, so the 10 ps cap on the step was kept for this deck.

Delay line duty over mismatch
-----------------------------

Three attempts were made on circuits/delay_line.spice to bring the clock path within 25 ps in
every one of the 30 mismatch samples at tt (benches/clock_duty.sp, schematic). The third meets that
row but not the delay bench, so the cell keeps its earlier sizing and the item stays open.

Wider chain stages
~~~~~~~~~~~~~~~~~~
The first attempt made the input stage and every chain inverter three times wider (1.5u/3u) and
scaled the load units with them (0.45u by 0.7u). Over the 30 samples the duty error then ranged
from 2.2 to 27.9 ps (sigma 7.0 ps against 10.3), and 4 samples still exceeded 25 ps. The high
time of y was 13.4 ps long on average with a spread of 7.2 ps, so the offset rather than the
spread failed. The spread shrank less than the square root of the width because the kit's 2 nm
length mismatch is the same in every width, and at 0.13u it is a large part of a stage's drive
error.

Centring the duty on the buffer after the chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The trip point of the buffer behind the chain (XMP7 and XMN7) moves the two edges of every period
in opposite directions, so its P/N ratio sets the duty of both outputs. At code 0 at tt the duty
of y moves by 3 to 4 ps for every 0.1u of the buffer PMOS, and a 4u PMOS moved it by -47 ps. The
second attempt keeps the wider chain and widens that PMOS from 2u to 2.3u. The clock path at code
0 at tt then moves from +11.4 to -0.3 ps, and over the 30 samples the duty error ranges from 1.1
to 16.1 ps (sigma 4.4 ps) with every sample within 25 ps. The high time of y is 1.6 ps long on
average with a spread of 7.1 ps.

Without mismatch the same shift is larger where the edges are slower, and every corner leans
negative at code 127 (benches/clock_path.sp, schematic, second attempt).

==================  ========  ========  ========  ========
corner              code 0    code 24   code 64   code 127
==================  ========  ========  ========  ========
tt                  -0.3      -0.7      -1.7      -4.6
slow                -10.4     -12.1     -10.5     -19.3
fast                -3.4      -4.9      -3.6      -8.5
slow_cold           1.6       0.6       1.0       -8.1
fast_hot            -15.8     -17.1     -18.7     -22.6
slow_fast_passives  -14.8     -16.5     -16.9     -24.4
fast_slow_passives  0.6       -0.8      0.1       -4.9
==================  ========  ========  ========  ========

The table gives the duty error of y in ps, and yb mirrors it within 2.5 ps. The worst of y and yb
is 5.5, 19.3 and 8.9 ps at tt, slow and fast, and 24.4 ps at slow_fast_passives, which leaves
0.6 ps against the limit. The drift of 4 to 10 ps from code 0 to code 127 grows with the number
of load units turned on, and its cause was not traced.

Shorter range and an offset on the code lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the second attempt the delay bench found no missed edge, but it refused its figures because
the code lines counted more than 0.005 of a code away from the code (68 codes at tt, 60 at
slow). Read from its per-code lines, the step was 8.9 to 12.8 ps at tt and 12.2 to 15.5 ps at
slow, and the range was 1228 and 1653 ps, against 1384 and 1817 ps before. The clock-path bench
gave 953 ps from code 0 to code 127 at fast, below the 1020 ps required there. The step fell by
about a tenth, so the scaled units add less delay relative to their stages than the old ones
did. The cause was not traced.

The third attempt lengthens the load units to 0.8u, which adds on-state capacitance and leaves
the off-state junction at code 0 as it was. Its 30 samples match the second attempt within
0.02 ps (1.1 to 16.1 ps). The delay bench was run on it at fast only, with the bench edited for
that run to give the code lines 1.2 ns to settle in place of 0.8 ns. The per-code lines give a
step of 7.9 to 12.4 ps and a range of 1108 ps, but the bench again refused its figures, with 47
codes off by more than 0.005. The count is 0.005 to 0.0065 of a code high at every code, code 0
included, where every line is driven to ground, so longer settling does not remove it. The
earlier units, rerun at fast with the bench as it stands, count -0.0001 to +0.0038 of a code high
and pass (range 1088 ps, step 7.9 to 10.2 ps), so the offset is there with them too and the wider
units push it past 0.005. It is not gate current, because an operating
point of 32 wider units on one line at the fast corner gave only 30 nV across the 1 kohm. Its
source was not found, and the bench's 0.005 was not eased. The delay rows at tt and slow and
the clock path were not run on the third attempt.

Aggressor pulse run under KLU
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the 15 ps step and KLU also given to the aggressor's pulse run, its operating point met a
singular matrix at the slicers' set_n, and dynamic gmin stepping then found it. The lane bench
treats a singular matrix in the log as a failed run, so the model bench stopped at slow. Unlike
the lane, clock-path and lone-one decks, which start from zero with uic, this run starts from
its operating point. It keeps the default solver and the 10 ps step.

Sign-off run time
~~~~~~~~~~~~~~~~~
A whole CI run on a fresh clone of commit cac7fc5 with an empty HOME took 44 minutes on 8 cores,
against 97 to 101 minutes before. The Python environment took 29 s, the unit tests beside the
slicer's sign-off 4.0 minutes, the lane configuration's rows 36.5 minutes and its three planted
faults 3.3 minutes. The lane benches cost 1,806 to 2,478 CPU s each (3.4 to 4.7 CPU s a
simulated bit) and the model bench 452 CPU s at slow. A slicer mismatch sample took 52 CPU s
in a run of its own at tt, against 105 s before.
The gain came from the 15 ps step with KLU, the data pulse without the clock driver and with a
71 UI record on the model bench, the slicer samples that measure only the offsets, the delay
sweep in one transient and the model bench as the only bench of the driver faults. The
clock_duty_mismatch row added 30 short samples of about 20 CPU s each. The lane configuration
still runs eight benches with two ngspice runs each on 8 cores, so the machine was loaded to
about 16 runs while the lane decks ran.

Full-thermometer delay line
---------------------------

The delay line takes one code line for each of its 127 load units (th0 to th126, line k high while
the code is above k), and the logic drives them as a full thermometer, so every code step turns
exactly one unit on or off. Unit k sits on node pair k mod 16, the pair that the segmented code of
rows and fine lines loaded at code k+1, and the idle unit stays on the last pair. Every code
therefore loads the same node pairs with the same number of units as before, and the device count
is unchanged (1,882 MOS devices in the lane deck). Each line keeps the logic's 1 kohm driver and
its 20 fF of route.

The delay sweep at tt, slow and fast (`signoff sim signoff/lane.toml delay --corner slow`, and
likewise, schematic) against the segmented line in the sign-off run of cac7fc5:

==========================  ==========  ==========  ==========  ==========  ==========  ==========
figure                      tt, before  tt, after   slow,       slow,       fast,       fast,
                                                    before      after       before      after
==========================  ==========  ==========  ==========  ==========  ==========  ==========
largest step                12.2 ps     11.6 ps     15.4 ps     14.9 ps     10.2 ps     9.21 ps
smallest step               10.3 ps     10.2 ps     13.6 ps     13.6 ps     7.9 ps      7.9 ps
range, code 0 to 127        1383.8 ps   1381.9 ps   1816.8 ps   1816.0 ps   1088.4 ps   1085.5 ps
insertion delay, code 0                 1567.2 ps               2264.5 ps               1113.7 ps
duty error, worst code                  9.4 ps                  11.4 ps                 10.1 ps
==========================  ==========  ==========  ==========  ==========  ==========  ==========

The larger step at the row boundaries is gone, and the code lines counted every code within
0.0005 of a unit at every corner, so the sweep's 0.005 check on the count was far from binding. benches/clock_path.sp
was run at slow on both lines (the segmented one from a copy of commit 7a60cba), with these delays
and duty errors of y and yb in ps:

======  ==============  ==============  ==================  ==================
code    delay, before   delay, after    duty, before        duty, after
======  ==============  ==============  ==================  ==================
0       2542.4          2542.1          5.5, -6.9           5.5, -6.9
24      2886.1          2885.0          4.3, -5.6           3.1, -4.4
64      3457.7          3456.8          1.8, -3.0           -2.2, 1.1
127     4357.4          4354.9          -6.1, 4.8           -9.4, 8.1
======  ==============  ==============  ==================  ==================

Parameter name read as an expression on a long instance line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first sweep with the 127 lines found no edge at y or yb. With the supplies last, the instance
line of delay_line had 130 nodes, and ngspice took the net vdd at its end for the parameter vdd
and connected the cell to a new net named {vdd}, which left the line without a supply. In a small
deck the substitution began at the hundredth node of an instance line. The supplies now come ahead of
the code lines in delay_line's ports. lane_rx keeps its supplies at the end of its 161 nodes,
because none of its nets there is a parameter name, and a new net from the hundredth node of an
instance line on must not be one either.

Duty drift at the high codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At slow the duty error of y at code 127 moved from -6.1 to -9.4 ps with the full thermometer, while
code 0 did not move. With the lines' route cut from 20 fF to 1 fF in a scratch copy, the clock path
gave 9.38 ps against 9.37 ps, so the route load is not the cause. Each unit's gate now has a driver
of its own where sixteen or thirty-two units shared one, and the drift was not traced further. benches/clock_path.sp on the full thermometer gives a
worst duty error of 10.5 ps at tt (code 0, as before) and 7.9 ps at fast (code 127, against 4.7 ps
before), so the clock-path row keeps at least 14.5 ps in hand at the three corners. The crossed
corners and the clock-path mismatch run were not rerun on the full thermometer.

Slicer sampling delay
---------------------

The model placed the even slicer's sampling instant a fixed 40 ps after ck's crossing. The slicer
bench and the lane's receiver runs now measure it. A data step of 100 mV either way at the pad,
through 50 ohm and pad_esd, is placed against the slicer's clock edge, and its place is bisected in
12 steps (0.17 ps) for the flip of the decision, with the slicer at code 0, its clock from an
inverter sized as delay_line's outputs and rx_retimer on q and qb. A kick decision at the old level
comes before each trial. The delay runs from ck's crossing of half the supply at the slicer's pin
to the data's crossing of 0 V at the pad. Each trial measures both crossings, and their offset from
the step's place, taken from the last seen and the last missed trial, turns the bisected place into
the delay.

=========================================================  ======  ===========  ============  ========
run (extracted slicer)                                     corner  rising step  falling step  mean
=========================================================  ======  ===========  ============  ========
benches/slicer.sp, even slicer (odd slicer 107.6 ps)       tt      106.3 ps     108.8 ps      107.6 ps
lane.slicer_sampling                                       tt      106.0 ps     108.5 ps      107.3 ps
benches/slicer.sp, even slicer (odd slicer 153.1 ps)       slow    151.8 ps     155.7 ps      153.8 ps
lane.slicer_sampling                                       slow    151.5 ps     156.1 ps      153.8 ps
lane.slicer_sampling, in the receiver run below            fast                               75.2 ps
=========================================================  ======  ===========  ============  ========

The slicer bench figures come from `signoff sim signoff/lane.toml slicer --corner tt --samples 0`
(and slow), the lane.slicer_sampling figures from `signoff sim` with a scratch configuration whose
command bench calls the function at the corner. With a 2 ps step in place of 5 ps, the slicer bench
gave the same figures within 0.06 ps at tt and the lane's deck within 0.15 ps. The 5 ps step cuts
the lane's search from 89 s to 39 s at tt and the whole slicer bench from 287 s to 205 s. At slow
the 40 ps figure put the model's phase 114 ps, about eight codes, ahead of the sampling instant of
the lane that was trained on it.

Crossings that turned round at a 5 ps step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first search took the delay from the measured crossings of the last seen and the last missed
trial and required the first to be shorter. With the step cut from 2 ps to 5 ps, the interpolated
crossings scattered by a few tenths of a ps, more than the 0.17 ps between those two trials, and
the slicer bench at tt refused its figure. A mean offset over all twelve trials then failed a 2 ps
spread check, because the slicer's kickback moves the data crossing at the pad by about 2 ps with
the step's place (offsets of -6.2 ps with the step 50 ps after the edge, -7.9 ps near the flip).
The flip is now placed by the bisection itself, the offset comes from the two trials nearest the
flip, and only a spread above 20 ps fails, since a crossing on a wrong edge is hundreds of ps off.

Clock path map
--------------


The model's sampling phase at code c is the launch phase plus c times the step. From the delay
sweep's own figures, the line through codes 0 and 24 misses the codes up to 127 by -0.5 to +0.7 ps
at slow but by -0.6 to +3.3 ps at fast, and a step taken over 24 codes also multiplies the timing
error of each code's figure by the code over 24 (about 2.5 at code 60). A line fitted through codes
0, 42, 85 and 127 misses every code by -0.8 to +0.4 ps at slow and -1.0 to +0.6 ps at fast, so the
clock path now fits that line in its one run and prints the largest residual. Each step of 42 or 43 codes stays well under one clock
period (about 615 ps at slow), so the delays unwrap without ambiguity. An edge that is inside the
line when its code changes leaves with part of each load, and the line takes about 4.1 ns from ckr
to ck at code 127 at slow, so each code is timed from 4.5 ns after its change. The run is 50 ns
long, against 32 ns with two codes.

lane.receiver on the long route (schematic, extracted slicer, run as above, with the first form of
the sampling search and a 2 ps step, and at slow again with the final search and a 5 ps step, which
gave the same figures within 0.06 ps):

=====================================  ==========  ==========  ==========
figure                                 tt          slow        fast
=====================================  ==========  ==========  ==========
slicer threshold at code 0             0.44 mV     1.32 mV     -2.10 mV
trim step                              2.85 mV     2.50 mV     3.45 mV
sampling delay                         107.4 ps    153.8 ps    75.2 ps
pad crossing to ck, code 0             747.2 ps    563.9 ps    208.1 ps
launch phase, sampling delay included  304.4 ps    346.0 ps    117.1 ps
step                                   10.88 ps    14.27 ps    8.54 ps
largest residual of the fit            0.22 ps     0.51 ps     0.83 ps
duty error of ck, four codes           16.0 ps     11.2 ps     6.5 ps
=====================================  ==========  ==========  ==========

The step at slow matches benches/clock_path.sp (14.29 ps from codes 0 and 24) and the delay
sweep's line (14.30 ps). The duty error of ck is the lane's own, with the slicers, rx_retimer and
rx_demux on it and the clock from the clock driver through the channel, over codes 0 to 127, and
no row holds it.

Every lane run now measures the sampling instant at its trained code, ck's rising crossing after
the rising edge of ph2 before it, modulo one UI, after settling, plus the sampling delay from its
own receiver runs, and prints the difference from the model's phase at that code as
phase_error_ps. The phase_error row holds it within 10 ps either way at every corner. No lane run
has been made with it yet.

Opening at the trained code
---------------------------

Zero-threshold centre samples the thin side of the eye
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With training that centres on the run passing at the zero threshold, the model bench at slow
trained delay code 30. The clock path puts that code 1,161.7 ps after the launch edge (232.2 ps at
code 0 and 14.32 ps a code), where the model's opening at 1e-12 is 6.36 mV and 0.057 UI from its
early edge, against 10 mV and 0.1 UI. lane_long at slow trained the same code on its own 101 UI
pulse, printed the same opening and carried 273 bits with no error. At tt the model bench trained
code 22 at 977.3 ps, with 7.68 mV and 0.068 UI, and at fast code 32 at 855.1 ps, with 4.47 mV and
0.043 UI. Once the jitter and bounded terms are taken off, the slow eye is open from 1,133.1 to
1,296.0 ps and tallest at 1,267 ps (22.2 mV). The worst-case one of the peak-distortion eye climbs
from 13.4 mV at 1,000 ps to 42.6 mV at 1,267 ps and falls to 28.6 mV by 1,340 ps, so the middle of
the zero-threshold run lies well before the top. The fix is the margin search in training. Its
centre was read in Python from the behavioural link's sweep of the same slow pulse, at both
thresholds moved by h trim steps with a window of 6 codes. That reading gives h = 17 and code 35
(1,233.2 ps), where the model's opening is 18.2 mV and 0.126 UI. These runs left the window out of
the training parameters, since the train command does not take it yet, and the RTL's own search
has not been run here.

Tallest phase lies near the late edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At slow the tallest phase of the jittered eye is 0.058 UI from the late edge of the opening, at tt
0.057 UI and at fast 0.050 UI. Training that centred on the tallest point would meet the height
row and miss the 0.1 UI margin. This is why the trained code is judged on both figures. The Python
reading of the margin search at tt lands on codes 32 and 33, with 0.062 and 0.040 UI, and at fast
on code 45, with 0.064 UI. In that reading the margin at the trained code holds only at slow,
where its row is set.

Lane bench ran three simulations at once
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The lane bench ran the receiver's runs in a thread of their own beside the pulse runs, which ran
two at a time, so on the long route three ngspice runs shared the machine. Every block run and the
receiver's chain now go through one pool of two, the receiver's chain first because it is the
longest. The lane bench also runs the slicer's resolution search now, since the opening at its
trained code takes the slicer's band as the model bench does.

Model bench cost of training
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Training inside the model bench needs the slicer's threshold and trim step and the clock path's
phase and step, so the bench now runs slicer_offset and clock_path as well. At slow it took 527
CPU s, against 313 CPU s for the block runs alone in the same session, and 706 and 843 CPU s at tt
and fast. clock_path took about 160 s and slicer_offset about 60 s, and training in Icarus about
10 s. With the receiver's chain started first, the bench took about 6.5 minutes of wall time at
tt.

Margin search
-------------

Margin and narrow eye read as 0 after training
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first build cleared the sweep's margin and narrow-eye flag on every phase's start pulse,
so the aligner's start, which follows the margin search, wiped both before training ended. The
cases lopsided_slow and short_tall_eye read a margin of 0 with the narrow-eye bit low. The
control block now takes both from the sweep when it ends, as it takes the sweep time-out, and
clears them on a restart.

Centre range collapsed where the worst reading has no run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Four long-route cases (both trim-sign cases, window_at_code_zero and route_change_in_margin)
trained at margin 29, 2 to 4.5 codes from the centre that the link expected. At h = 29 the
link's worst reading (the aggressor at its worst and the noise at four sigma against the eye)
has no passing code, and the expected range had shrunk to the middle of the best reading's run.
A run that the logic accepts lies inside the best reading's run and is at least the window
wide, so the range now covers every such run where the worst reading has none. Near the top
of the long route's eye the range spans up to 20 codes, because the eye's top is flat and
1 mV of noise moves its edges at ±h by several codes.

Trims of -12 and +20 trained one UI apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the lopsided pulse the case with trims of -12 and +20 trained at code 42, and the same
pulse without offsets at code 77. Both are centres of an eye of the pulse one UI apart (35.2
codes of 14.2 ps), which the search finds equally wide, so the noise picks either. The case
now compares the two codes within the UI.

Farther trim code accepted by the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench accepted any trim code within one step of the offset, so a trim that kept the farther
of the two codes at its crossing passed. The link now counts each candidate over the trim's
64 decisions, with the noise and the aggressor's crosstalk at the delay code that the trim ran
at, and drops a code whose count lies farther from half than the other's by more than three
standard deviations of the two counts. On the long synthetic pulse the aggressor spreads the
counts so much that both codes stay acceptable, so a short-route case with 1 mV of noise and
offsets of +30 and -30 mV (trim_nearer_short) requires codes +11 and -11.

Logic bench slowed by its own reads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Eleven sweeps take a training to about 40,000 receive clock cycles, and the first bench spent
about 0.9 ms a cycle. Reading the 127-line delay output built a logic value for every line on
every edge, and the link evaluated each bit on its own. The outputs that the link needs are
now kept from their last change, and the link takes a word's eight samples at once with the
aggressor's level tabulated per delay code over its PRBS9 phases. A training costs about
18 CPU s, against about 37 CPU s before, and the bench runs its cases in up to four Icarus
processes.

Wrap fault no longer seen by the case built for it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the planted fault sweep_joins_wrap (a run open at code 127 joined to the run from code 0)
the case window_at_code_zero still trains at code 72, because at ±h the runs at both ends of
its sweep are narrower than the eye in the middle. The fault is caught by 21 other cases
(the trim-sign cases, narrow_eye, every alignment case and both route changes after a whole
training), in which the joined run wins and training lands at code 125 or 126.

Checker's seven-zeros rule unseen by the logic bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A scratch copy of the logic with the seven-zeros rule removed from lane_prbs_check passed
every case of the logic bench. An all-zero stream still fails each code, because the sweep
seeds its checker only from a word that holds a one, so the disabled-driver case still ends in
the sweep time-out. The rule is seen only by a bench of the checker of its own.

Logic for the flow
------------------

Launch edge not seen by the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
lane_tx now launches d0..d3 on the rising edge and d4..d7 on the falling edge, and the bench's
transmit coroutine reads d0..d3 at the falling edge and d4..d7 at the next rising edge, as
tx_serializer takes them. The earlier lane_tx, which launched all eight bits on the rising edge,
passes the same coroutine, because both designs hold the right bits at those edges. The launch
edges are therefore checked by a case of their own (tx_half_period_launch), which records the
time of every change of tx_d_o over 200 cycles of mission words and fails on the earlier design.

Falling-edge flops mapped behind a clock inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
sg13g2_stdcell has no falling-edge flop, so dfflibmap maps the four flops of d4..d7 onto
sg13g2_dfrbpq_1 with an inverter on their clock. The flow must build the clock tree through that
inverter and time d4..d7 from the falling edge. Their reset is released by the transmit
synchroniser on a rising edge, which leaves them half a period of recovery.

Reset case that passed with a wrong synchroniser
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first reset_synchronisers case counted edges of the domain's clock and read the
synchroniser after each. It passed with the transmit synchroniser on clk_rx_i, because the
receive clock runs 1.3 ns behind and two edges of either clock had passed at each reading, and it
passed with lane_align on the raw receive reset, because the blocks were read only after the
release. The case now requires the synchroniser's output to rise at exactly the time of the
second edge of its own clock and reads every block's reset while the synchroniser still holds
it. The synthesis test also counts the cells on each raw reset input, which must be the two
flops of that domain's synchroniser on that domain's clock.

Held-word case that passed with no strobe
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the unit bench of lane_prbs_check, a checker that took every word into its history, whatever
word_valid_i said, passed the case that holds a word without its strobe. The held word 0x5A5A had
the same last seven bits as the word before it. The held word is now all zeros, and the case
first checks with its reference model that the next word would fail after it.

Misses hidden under pytest
~~~~~~~~~~~~~~~~~~~~~~~~~~
The test that applies the planted checker fault runs the logic bench in a subprocess. The cocotb
runner exits with an error on a failed case when it finds PYTEST_CURRENT_TEST in the environment,
so the bench stopped before it printed its misses. The test now removes that variable from the
subprocess's environment.

Margin target left out a run bounded by a failing end code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the half-period launch and the reset synchronisers merged, window_at_code_zero trained at
code 14 with margin 29, and the bench expected a centre between 57.5 and 77.5. At ±29 the low run
passes from code 1 up on the loose reading, but its code 0 passes on that reading too, so the run
is open there and was never a candidate, while the strict reading fails code 0 and has no run at
all. In the RTL's sweep the noise failed code 0 and passed the rest, which bounds the low run and
makes it the widest. The link's targets now also count the runs of the loose reading in which an
end code that fails on the strict reading fails, and the case passes at code 14. The centre rule
in the RTL is unchanged, and tests/test_link.py holds a case of such an end code.

Two slicer drawings raced on one temporary file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In one CI run the slicer's planted fault trim_sign_reversed failed to build: the PDK's PCell
library writes each preprocessed PCell module to a file of fixed name under the temporary folder
(bondpad_code_pre.py and the like), loads it and deletes it, and the two planted layout faults
draw the slicer at the same time, so one drawing deleted the file that the other was loading. The
earlier runs had passed by their timing. `make slicer-layout` and `make slicer-plot` now point
TMPDIR at build/layout/tmp of their own tree, so each drawing has its own folder.

Datasheet and plots
-------------------

Lane rows labelled schematic with the slicer extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The lane configuration's spec/values.csv names the netlist of every lane row
"schematic", including the rows whose benches simulate the drawn and extracted slicer,
because the configuration is of kind models. A datasheet that copied that label would
hide the extraction. The generator takes the extracted slicer from the run's own inputs
(build/layout/slicer.gds among them) and names the source above each table.

The report holds only the worst value of a row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
report.json keeps one figure a row, the worst over its corners or samples, so the
per-corner columns come from spec/values.csv and the bench logs beside it. The generator
picks the worst of each row from those values and refuses a run in which it differs from
the report's figure, so values left from another run cannot enter the datasheet.

Training trace times rounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first version of the cocotb bench's trace wrote times with six significant digits,
which is 1 ns at the end of a 159 µs training and 1 µs past a millisecond. It was seen
on reading the file before any plot was kept. Times are now written in ns with three
decimals.

Long runs on the model
----------------------

Known edge crossed half a step early
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first known-answer case for random jitter counted 910 errors where 1,165 were worked out by
hand. Its rectangular pulse steps from 0 to 50 mV between two samples 1 ps apart, and the long run
interpolates the pulse linearly, so a change of bit crosses 0 V at 249.5 ps and not at the 250 ps
edge sample. The sample 10 ps after the edge was 2.1 sigma from the crossing, and 0.0179 of the
51,200 changes of bit gives the 910 counted. The case now samples 10 ps after the interpolated
crossing. The bathtub plot's test met the same half step in a launch clock drawn as a bare step,
and its clock now has edges of 20 ps.

Logic flow
----------

Pin beside a power via on the right edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first run of lane_logic through the stock OpenROAD flow (`python -m lullground.flow`) left one
Metal3 spacing violation that the detailed router could not clear, between the pin of clk_tx_i on
the right edge and a VDD via. Every row's Metal1 rail is joined to the TopMetal1 ring on the left
and right edges by a via stack through Metal2 to Metal5, and the routing tracks (0.48 µm in x and
0.42 µm in y, on the cells' own grid) put a row boundary on every ninth Metal3 track, so the pin
placer can set a pin one track from a stack. The run was stopped at the 16th stubborn-tiles
iteration with the violation still there. The pins are now placed on the upper and lower edges
only (PLACE_PINS_ARGS), where no rail meets the ring, and the next run routed with no violation.

Datasheet read a long-run file that nothing wrote
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The datasheet's long-run reader expected one object for each route and corner with a bare
error count, phase and opening, while ``make model-long`` collects a list of runs, each with
the counts at +15 and -15 mV of offset at the trained and best phases, the rate or its bound
and the assumptions. It was found when the file of the run at a557249 was first given to the
generator, which refused it. The reader now takes the collected list, checks every field,
the worse count and the 3/N bound against the bits, requires one run for each column and the
same assumptions in every run, and its test case is a file in that layout.

Bench run time
--------------

Where the model bench's CPU goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench at slow (`signoff sim signoff/lane.toml model --corner slow`, schematic blocks
with the extracted slicer) took 721 CPU s and 409 s of wall time at bafeb5e on a lightly loaded
machine. The logs print no CPU time of their own, so each run's share below is its wall time
from the writing of its deck to the writing of its log, with two runs at once. After the word
clock's run, the receiver's runs follow one another in one place and the block runs in the
other.

=====================================  =========  ======================
run                                    time       place
=====================================  =========  ======================
word clock                             15 s       alone, first
slicer threshold, three codes          59 s       receiver
slicer sampling delay                  40 s       receiver
clock path, four codes, 50 ns          268 s      receiver
lone one                               132 s      block runs
all zeros                              151 s      block runs
aggressor                              37 s       block runs
slicer band                            40 s       block runs
training in Icarus                     25 s       alone, last
=====================================  =========  ======================

The two places hold 367 s and 360 s, so no other order of the runs on the two ngspice slots
shortens the bench. The clock path and the two pulse runs take nearly three quarters of the CPU.

Clock path at three codes
~~~~~~~~~~~~~~~~~~~~~~~~~
The clock path now times codes 0, 42 and 127, which leaves one 8 ns slot out of its 50 ns run.
The step from code 42 to 127 is more than a clock period at slow (about 1,210 ps), so the delay
at code 127 is unwrapped against the line through codes 0 and 42 rather than as the least
positive step. The step from 0 to 42 stays under a period at every corner. On the records of the
run above, the line through codes 0, 42 and 127 lies within 0.09 ps of the four-code line at
codes 28, 101 and 117, and its residual at code 42 is 0.56 ps.

The model bench at slow with three codes gave the same figures within their noise: the opening
22.25 mV and 0.326 UI, trained code 28 with trim codes -1 and -1, the opening at the trained code
19.72 mV and 0.1011 UI against 19.72 mV and 0.1010 UI, and the launch phase and step 346.03 ps
and 14.266 ps against 346.06 ps and 14.266 ps. The clock path fell from 4,675 to 3,927 time
points, which is about 6% of the bench's CPU. Two runs of the bench read 747 and 734 CPU s
against 721 s, with the clock path at 221 and 238 s, so the saving lies within the spread that the
machine's load gives. tt and fast were not run with three codes.

lane_long at slow with three codes (`signoff sim signoff/lane.toml lane_long --corner slow`,
schematic blocks with the extracted slicer, 328 bits simulated) trained on code 28 with trim codes
-1 and -1 and compared 273 bits with no error. Its pad eye was 101.95 mV and 0.833 UI, the model's
104.06 mV and 0.894 UI (2.1 % and 7.3 %), the phase error -1.17 ps with a fit residual of 0.56 ps,
the opening at the trained code 19.71 mV and 0.1011 UI, and the duty error of ck over the three
codes 11.2 ps, all as in the sign-off run of 14128b8 with four codes. The lane deck took
2.83 CPU s a simulated bit and the bench 1,713 CPU s on a lightly loaded machine.

Lane deck settings tried on a short run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The lane deck of the long route at slow was run for 16 words (64 ns, 88 decisions after the
clock has settled) with the codes that the model bench trained (trim -1 and -1, delay code 28),
once as the lane bench writes it and once for each setting below, two runs at a time. Decisions,
the receive clock's edges and the pad's zero crossings are compared with the unchanged deck as
lullground/step_study.py compares them, and ck's rising crossing after ph2's is taken modulo one
UI as the lane bench takes its sampling instant. Iterations and time points are from ngspice's
rusage, and they set the CPU time, since device evaluation takes 89% of it. CPU seconds vary by
about a tenth with the machine's load.

================  ===========  ==========  =====  =================  ========  ===================  ============
setting           time points  iterations  CPU    decisions changed  ck later  pad crossings later  ck after ph2
================  ===========  ==========  =====  =================  ========  ===================  ============
unchanged         6,600        25,179      378 s                                                    90.68 ps
tanh bench clock  5,457        21,899      326 s  0 of 88            2.94 ps   1.85 ps              +1.05 ps
reltol 2e-3       6,083        23,099      385 s  0 of 88            0.44 ps   -0.10 ps             +0.57 ps
trtol 14          6,072        23,466      387 s  0 of 88            0.44 ps   -0.10 ps             +0.57 ps
method gear       8,526        31,904      509 s  0 of 88            13.24 ps  3.11 ps              +12.38 ps
interp            6,600        25,179      410 s  0 of 88            0.00 ps   0.16 ps              -0.12 ps
================  ===========  ==========  =====  =================  ========  ===================  ============

The later columns are means over the settled record. reltol and trtol both widen the bound on the
truncation error, and their waveforms lie within 0.01 ps of each other. interp changes only the
points written, so its run solved the same time points and moved only the crossings read from its
output.

The bench clock with tanh-shaped edges (40 ps from 10 to 90 %, as the 50 ps ramps of the pulse
source, but without corners) saves a sixth of the time points, because each corner of a pulse
source cuts the step to a tenth and drops the integration to first order. It also moves ck
1.05 ps later against ph2, because tx_clkgen's input stage sees another edge. In the model bench
with that clock in the clock path, the clock path fell to 2,879 time points, but the launch phase
moved from 346.03 to 347.12 ps and the opening at the trained code fell from 0.1011 to 0.0991 UI
from its nearer edge, under the 0.1 UI of opening_trained_margin. None of the settings was kept,
so no whole lane run was made. At slow the trained phase lies 0.5 ps inside that row's limit, so
any change that moves the receive clock by half a picosecond against the launch changes its
verdict.

Model's pad eye and the series-resistor fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench prints the model's PRBS7 eye at the long route's receiver pad, without jitter or
noise, as pad_eye_mv and pad_eye_ui. It superposes the pulse on the bits and the aggressor's PRBS9
of a lane run at that corner, launching the victim's bits from the pulse run's own launch of its
lone one, and measures the eye as the lane bench measures the transistor pad. The model bench's
pulse is 71 UI long, so it is continued to 101 UI with the geometric decay of its last 30 UI, as
the budget's tail remainder takes it. At slow it reads 104.2 mV and 0.894 UI, against the 104.1 mV
and 0.89 UI that the lane bench's model gave on its own 101 UI pulse and the 102.0 mV of the
transistors in the sign-off run of 14128b8.

On a copy with tests/faults/driver_series_resistor.patch applied, the model bench at slow gave a
pad eye of 89.0 mV and 0.882 UI, above the 80 mV and 0.5 UI of the binding pad-eye row, so the
fault stays listed as not caught and no row was added for the pad eye. The clock driver is a copy
of gr_driver and carries the longer resistor too, so the clock path's launch phase moved to
358.25 ps, training landed on code 96 with a margin of 16 steps, and the opening at the trained
code fell to 7.9 mV, under the 10 mV of opening_trained_height, while the opening at the best phase
stayed at 13.2 mV and 0.235 UI.

Receiver bench counts
---------------------

The bit and swap counts of benches/rx_retimer.sp and the word check of benches/rx_demux.sp are
tested on behavioural stand-ins of the slicers, the delay line, rx_retimer, rx_demux and the
capture flops (tests/test_receiver_benches.py), with planted stand-in faults in tests/faults/
whose counts follow by hand from the decks' own patterns.

Failed finds read as bits
~~~~~~~~~~~~~~~~~~~~~~~~~
rx_retimer.sp read each level with a find that started from 0 for re and ro and from the previous
level for the data, and a find that fails keeps its old value. A probe left out of the save list
therefore read as a string of zeros, and the counts measured the pattern rather than the retimer.
With re left out, the stand-ins without any fault gave 10 and 17 wrong bits and 20 swapped pairs.
Each find now starts from 1 kV, and a level left there fails the bench with 999 in every count.

Timing figures with nothing measured
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
When no crossing of E1's or O1's master was found, the setup slacks kept their starting value
of 1 s and were printed as 1e12 ps (seen with stand-in flops whose nodes had other names), and the
slicer's q times likewise. Each pair of figures is now printed only when at least one crossing was
found, and an error is printed otherwise.

No words counted as no errors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
rx_demux.sp printed errors = 0 when ck250 never rose, since no word was compared, and also when a
captured output was left out of ``linearize``, since every comparison then failed and left the
count at zero. Both were seen on the stand-ins. The bench now checks that each vector it reads is
there and long enough and that at least 20 words were read, and prints 999 otherwise.

Latency search hid an inverted output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
rx_demux.sp kept the latency with the fewest errors. With every output inverted, the true latency
counts all 224 bits wrong, while latencies 2, 4 and 5 match 117 of them by chance, so the bench
reported 107 errors at latency 2. It now keeps the latency whose count lies farthest from half
the bits, which is the same latency in a run without errors and counts every bit of an inverted
output.

Flying capacitor droop
----------------------

Droop read before the middle of the bit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/gr_driver_pulse.sp reads the droop at the middle of the zero gate's window. At fast that
window is 467.5 ps long, while the next slot turns on 500 ps after this one, so the reading falls
16 ps before the middle of the bit. There the capacitor gives 9.39 mV at the pad against the
8.91 mV printed (7.42 against 7.05 mV at tt and 5.62 against 5.30 mV at slow). The bench is
unchanged, and both figures stand in the open item.

Larger flying capacitor
~~~~~~~~~~~~~~~~~~~~~~~
Each flying capacitor was tried as five 72 um squares of cap_cmim (38.9 pF nominal) in place of
four 74.16 um squares. The printed droop fell to 7.59, 5.99 and 4.50 mV at fast, tt and slow
(7.99, 6.30 and 4.76 mV at the middle of the bit), with the source resistance and the energy
from vdd unchanged and 1% more from the swing rail. It needs 0.104 mm² of MIM per driver
against the 0.09 mm² planned, and it would move every lane figure and the planted
flying-capacitor fault, so the cell keeps its 33 pF and the droop at fast stays open.

Receive clock path on a regulated supply
----------------------------------------

The receive clock path on its regulated supply is built as cells of its own in circuits/regulated/
(clock_supply, clock_rx, delay_line and duty_corrector), with testbenches in benches/regulated/ and
the command bench lullground/clock_temp.py, all judged by benches/regulated.toml
(``make regulated``), which CI does not run. The lane deck still carries the signed-off
unregulated path, because the regulated path does not yet meet its rows.

Reference followed the input supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With uncascoded 1 um PMOS mirrors in the reference core, vref moved 2.6 mV for a 10 mV step of
vdd_rx. A self-biased cascode on every PMOS mirror and an NMOS cascode on the degenerated device
brought this only to 1.3 mV, because the 4u/1u mirrors needed 0.74 V of Vsg and left the NMOS
cascode in triode. With 12u/1u mirrors vref moves 0.3 mV at tt.

Reference followed vdd_rx at ss and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
vrefr reaches 0.7 V at ss and 125 C, where the core's NMOS cascode, gated from vrefr, ran with
40 mV of drain voltage, and the tap moved 1.2 mV for 10 mV of vdd_rx. Gating the cascode from
pbias made it worse at every corner (1.4 mV at tt). The cascode is now gated from vmid, halfway up
the upper resistor, and the tap moves 0.51 mV at slow and 0.23 mV at tt. At slow_fast_passives
it still moves 1.2 mV.

Rails rose with temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~
The core runs in moderate inversion, so its current rises faster than absolute temperature, and
vref rose 1.2 mV/K above 27 C. The divider's NMOS level shift, meant to cancel the rise, turned out
almost free of temperature at 16 uA, near its zero-temperature-coefficient density. The input
pairs now take a tap at three fifths of the PTAT drop, which halves the slope.

vclk still rose 0.5 to 0.9 mV/K, because the tap's diode, one unit at one unit's current, also sat
near its zero-temperature-coefficient density. mn3 is now eight units, whose Vgs falls about
0.55 mV/K, and the tap takes a longer PTAT drop, so the rails move -0.07 and -0.04 mV/K at tt.

Second operating point of a compensated core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A resistor across the core's diode, added to give a CTAT current, gave the core a stable state at
a few microamperes at tt, and at fast and ss at -40 C, which the start-up circuit did not leave.
The resistor was dropped.

Offset from the mirror ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The pass device runs at about 0.2 V of drain voltage against 0.55 V on its diode, and its current
falls about 40 % through drain-induced barrier lowering. The input pair therefore ran 35 mV out of
balance and lost most of its gain. The mirror ratio is now set for half the tail current at the
bench loads at tt (21 for the line, 22.5 for rx).

Low loop gain leaves the rails on the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Because the pass device mirrors the diode on the gate side, the DC loop gain is about the pair's
gm/Id times the pass current times the load resistance, scaled by the divider, whatever the sizes.
The broken-loop AC run gave 4.3 at tt (39 MHz, 91 degrees), 7.0 at fast and 0.7 at slow, where
about 90 mV across the pass device puts it in triode. The rails then moved 1.2 to 1.3 mV for
10 mV at tt and 5 to 9 mV at the corners in dropout. A PMOS current source across the gate-side
diode, taking half of the pair's current, raised the gain to 7.4 and the crossover to 51 MHz at
tt, but the source's own offset pulled the rails to 0.91 V and they moved 2.5 mV. With two thirds
of the current the rails sat at 0.90 V and moved 3.4 mV. The current source was dropped.

Preamplifier out of its operating range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A PMOS-input preamplifier ahead of the current-mirror stage raised the loop gain at tt from 4.3 to
about 18. With 1.5u/1u diode loads its own gain was 2.6. Narrower diodes gave 4.4 but left the
input pair 0.1 V of drain voltage, and the loop gain at slow fell to 0.07. Resistor loads with a
small diode put the output common mode near 0.43 V at ss and -40 C, where the second pair's tail
went into triode, the start-up comparator stayed half on and both rails ran a relaxation
oscillation with a period of about 20 ns. Each load is now a 2u/1u diode beside 80 kohm, which
sits one Vgs above vss and tracks the second pair's Vgs.

Rails in dropout at ss and 1.14 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The process spread of the rails remains, because the core runs in strong inversion and its PTAT
drop grows as beta and the resistance fall. ss with either passive corner lifts the rails about
0.11 V above tt, which left the pass devices in dropout at 1.14 V. The target is now 0.87 V at
tt, which leaves at least 150 mV across each pass device at slow_fast_passives.

Rails slewed at 10 to 40 mV/ns during start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
During start-up the pass current is capped at the mirror ratio times the tail current, less the
load. A comparator on a copy of the return-branch current now drives an NMOS that pulls the pass
gate to ground while the return branch is nearly off. The pull-down was first a PMOS, whose body
effect, with its well on the input supply, stopped the gate near 0.45 V, so it is an NMOS behind
an inverter. With a comparator threshold of 0.6 of a reference unit and 0.25 um tail devices, the
boost stayed partly on in steady state and the rx rail oscillated with a period of a few
nanoseconds. The threshold is 0.3 of a unit and the tail devices keep 0.5 um.

Start-up node held high for tens of nanoseconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The start-up node was discharged by an NMOS gated from nbias, which sits near 0.32 V and sank well
under 1 uA. The start-up device therefore kept injecting current into the core, and vref crept for
40 ns. The discharge device is gated from vrefr.

Reference crept for 20 to 30 ns after start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The NMOS cascode, gated from vrefr, left the degenerated device near triode, so the core current
depended on vref and the two settled together through a slow positive loop. A 40 um cascode, which
needs less Vgs, brings vref within 3 % at 14 ns at tt. At slow vref still creeps with a time
constant near 8 ns. A buffered bias branch for the tails, meant to unload nbias, slowed the start
instead and was dropped.

Core start slowed by its own loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The preamplifier tails were first mirrored from pbias, and their 48 um2 of gate doubled the creep
of the reference after start-up. The tails are now rppd resistors from vdd_rx. At slow the core
still needed 40 ns, because the start-up device pushed current through the 3.6 kohm cascode
resistor and was released once vrefr crossed a threshold, with the core at a fraction of its
current. The start-up device now pulls pbias directly, and the release device is weaker.

Start-up overshoot and load recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
When the boost lets go, the pass gate returns only through its diode, whose current falls to
nearly nothing as the rail passes its target. The rails overshoot and come back at the load
current into 43 pF, and the same path sets the recovery after the load stops and starts again.
Both are open. The rails settle within 0.5 mV 43 to 55 ns after the 1 ns ramp, against the 15 ns
of clock_supply_settle, and move 0.4 to 3.1 mV for a 10 mV step of vdd at the seven corners (DC
line regulation).

Stage PMOS out of saturation on the regulated rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the rppd bias removed and iref sunk by clock_supply, clock_rx's 3u/4u stages on a 0.95 V rail
lost gain as the current rose. At ss and -40 C the gain to sqin fell from 23.5 at 30 uA to 13.3 at
50 uA, and at ss and 125 C from 17.2 to 10.7. The NMOS needed about 0.7 V of gate voltage for four
reference units, which left the stage PMOS 0.25 V of drain voltage. The stage devices and the bias
PMOS were doubled (6u/8u, bias 2u), which keeps the mirror ratio and moves both devices toward weak
inversion. The gain to sqin became 29 to 46 at the same corners on the bench supply, and 30 to 40
at every corner on clock_supply as it then stood.

Duty error from a squelch gate on sq
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The squelch first gated the inverter after the squaring stage, as a NOR and then as a NAND with a
doubled stack. Either moved that inverter's trip point away from the squaring stage's own on the
slow edges of sq, and at slow_cold the high time of ck became 581 ps of 1000 ps with the squelch
fully open. The gate now sits in the output inverters, as NANDs of mid and midb with open, where
the edges are sharp, and the high time became 497 ps.

Duty of ck and ckb from the squelch's NAND stacks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each output inverter first held a stacked NMOS of its own, gated by open, and both stack devices
were doubled to keep the falling edge. The 4u gates loaded mid and midb more than the plain
inverters had, and the transmission gate and the midb inverter answered that load differently.
The duty error of ckb reached 38.8 ps at slow_cold, with 13.9 ps of skew. The output inverters are
again 2u/3.8u and share one 12u foot NMOS gated by open, with the two 0.5u holders kept. mid and
midb now carry the load of plain inverters, and the cell has 29 MOS devices.

Duty cycle of sq2 on the lowered rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
clock_supply now sets vclk_rx between 0.80 V (fast_hot) and 0.97 V (slow_cold). On that rail the
trip point of the squaring stage, whose input is biased from the mean of sq through the feedback
resistor, lies below half the rail, and the high time of sq2 came out about 30 ps short of its low
time at slow_cold. ck (through the transmission gate) and ckb (through one more inverter) took
that error with opposite signs, 29.7 ps against -36.9 ps. A wider sq2 inverter (4u/8u) made it
worse (63 ps against -37 ps), because it slowed the edges of sq. The PMOS of the sq2 inverter went
from 4u to 4.4u, which lifts its trip point a little, and the errors became -1.3 ps and -7.6 ps for
a 50 mV clock. The error still depends on the edge rate, because a faster clock at the pad crosses
the trip point with less of the mean's correction, and it was -27 ps and 17 ps for a 200 mV clock
with 50 ps edges.

Squelch threshold follows the inversion level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A detector NMOS on a stage node, compared with a pull-up, gives a threshold set by how hard it
rectifies. The stages run near weak inversion at the cold corners and in strong inversion at the
hot ones, and clock_supply's iref rises from about 23 uA at slow_cold to 69 uA at fast_hot, so the
mean detector current for the same pad clock differs several times between the corners. At s3 the
ratio of mean to resting detector current for a 1 GHz sine at the pad was 3.2 at 6 mV and 4.7 at
9 mV at slow_cold, against 1.2 at 6 mV and 2.9 at 25 mV at fast_hot. Four attempts were run on
the schematic at slow_cold and fast_hot:

1. Detector on gn3 with its pull-up mirrored from iref, detector widths 0.5u, 0.75u and 1u. The
   detector's rest current did not track the pull-up, so hold never rose in most cases, and where
   it did the threshold was 18 to 39 mV on a slow ramp.
2. Detector on gn3 against a replica biased from gn3 through a 34 kohm, 600 fF filter, with a
   pull-up of 1.15 and 1.3 times the replica (l = 0.13u) and 1.2 times with l = 0.5u. The 6 mV
   idle sine already opened the squelch at slow_cold, and at fast hold stayed near 0.23 V with no
   clock.
3. Detector on s3 against the same replica, pull-up 3.5 times. The threshold at the cold corner
   was near 7 mV, but a 50 mV clock lifted the mean current only a little past the pull-up, so
   hold hovered, ck lagged by 13 ns at 200 mV at slow_cold and the duty error reached 67 ps.
4. Detector on s3 with a pull-up of half the replica current plus a share of iref, an inverter on
   hold and a NAND in the output stage. With 0.3 iref the squelch held up to 9 mV at slow_cold and
   opened at 12 mV, but never opened at fast_hot up to 50 mV. With 0.225 iref it opened at 6 mV at
   slow_cold and between 25 and 50 mV at fast_hot.

The cell kept 0.175 iref, which favours passing the clock at the hot corners. A threshold that
holds from cold to hot needs a reference that does not depend on the detector's inversion level,
for example a degenerated detector whose rectification starts only when the clock cuts it off, or
an iref from clock_supply that holds within the stated 25 %.

Squelch threshold on the lowered rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With vclk_rx at 0.80 V at fast_hot, the gain to sqin fell from 38.9 to 19.5, and the smallest pad
clock that opened the squelch rose from 13.25 mV to 32.75 mV. Three attempts were run, each with
benches/regulated/clock_rx.sp in its present form:

1. The replica share of the pull-up cut from 0.5 to 0.4 (XMPU 0.4u). The smallest clock was
   26.75 mV at fast_hot and 23.75 mV at fast, so a 25 mV clock was still held at fast_hot.
2. The mirror ratio cut from 4 to 3.2 (XMPR 2.5u) for the gain, with the iref share kept at 0.176
   (XMPI 0.44u) and a replica share of 0.3 (XMPU 0.3u). The gain became 21.9 at fast_hot, 22.9 at
   fast and 25.5 at slow_cold, but the smallest clock was 27.5 mV at slow_cold and between 24.5 mV
   and 26 mV at fast_hot, because the lower stage current lowered the swing at s3.
3. As attempt 2, with the iref share cut to 0.144 (XMPI 0.36u). A 25 mV clock opened the squelch
   after 12.8 ns at slow_cold and 12.5 ns at fast_hot, and the 6 mV idle sine kept hold above
   0.62 V at slow_cold.

The cell keeps the setting of attempt 3.

Outputs not settled at 30 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
clock_supply brings vclk_rx up between 10 and 20 ns at slow_cold, and the squelch opens about
10 ns later, so a cycle at 30 ns still showed a high time of 653 ps. benches/regulated/clock_rx.sp
then took its settled duty, delay and energy at 50 ns, and kept the cycle at 15 ns as the early
figure.

Operating point of clock_supply in the clock_rx testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/regulated/clock_rx.sp starts every transient from the operating point, so that the rails
and the squelch need no start-up time. At ss and ff at -40 C the operating point of clock_supply
failed under gmin stepping, source stepping and the transient operating point, and a KLU solver
and a longer ramp of the transient operating point failed as well. A shunt of 1e12 ohm on every
node together with a nodeset on vrx, vline and iref converged at both corners, and the testbench
carries both.

Testbench time
~~~~~~~~~~~~~~
A corner of the first clock_rx testbench took 20 to 40 CPU minutes, mostly in ten searches of
106 ns each that waited for clock_supply and the squelch to settle after start-up. The testbench
now runs one transient of 60 ns from the operating point (idle sine, then a 50 mV and a 200 mV
clock) and seven trials of 36 ns that bisect between 2 mV and 50 mV to 0.75 mV. A trial passes
when ck and ckb both show six full-swing periods after 29 ns. A corner takes about 4 CPU minutes.

Figures lost between plots of the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The idle-edge count, release and attack of benches/regulated/clock_rx.sp were computed with let
after the squelch transient, and the search that follows makes new plots, so the final echo found
no such vectors. The figures are now carried in shell variables. A let with a less-than sign was
read as an input redirection, so the comparison uses lt.

Code lines moved the phase through MOS loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The code lines reach the delay line at the logic's level, and as gates of MOS load units they moved
the phase by 9 to 18 ps per 10 mV. Two replacements were measured at code 127 on a 1.0 V bench rail
for the line, with the lines stepped from the corner's vdd by 10 mV. An inverter on the line's rail
re-driving each line, with a PMOS load unit that turns on with its gate low, moved the phase at y
by +0.07 ps at tt and +0.05 ps at slow, at 416 MOS devices. A MIM capacitor (cap_cmim) on each node
with an NMOS switch on its bottom plate moved it by +0.16 ps at tt and +0.38 ps at slow in a
16-node chain, at 162 MOS devices and 128 capacitors. The MIM unit was kept for its device count.
In the final 32-node chain it moves y by +0.68 ps at slow, +0.28 ps at tt and +0.14 ps at fast,
at 194 MOS devices and 128 capacitors.

Clock pulse lost at slow with eight units a node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 16 loaded nodes of eight units each, a 500 ps clock pulse at code 127 at slow reached only
0.65 V at node 8 and never reached node 16, because each node's edge at that load takes longer
than the pulse. The step fixes the product of the driver's resistance and the unit capacitance,
so only fewer units a node shorten the edge. The chain now has 32 loaded nodes of four units each,
and the same pulse leaves z 488 ps wide at a delay of 4.10 ns.

Range at fast short with the smallest capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 1.14 um square units and 0.75/1.5 um chain inverters the range was 997 ps at fast against
1020 ps, with an average step of 15.9 ps at slow. The units are now 1.18 um square.

Idle MIM unit loads its first falling edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bottom plate of a switched-off unit rests at ground. When its node falls for the first time,
the plate is pushed below ground, the switch conducts and the unit loads that edge as if it were
on. At tt the first rising edge after the operating point came 200 ps later than every later one
(1137 ps against 934 ps at code 0), which would have given a negative step from code 0 to 1.
benches/regulated/delay_line.sp sends one clock pulse ahead of the first slot. Placing the units
only on the nodes that rest low avoids the effect, but needs twice the chain length and raised the
delay at code 0 from 0.93 ns to 1.89 ns at tt, so it was not used. In the lane the same effect
makes a step down reach one falling edge of the affected node one cycle late, which moves no edge
by more than one step.

Corrector output stuck at slow in the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At slow the sweep found no edge on y or yb at codes 0 and 127, although z carried 475 to 490 ps
pulses for the 500 ps clock pulse. Inside the duty_corrector of that time the node shaped fell
only to 0.39 V on a 1.0 V rail, so that corrector did not pass a 1 GHz clock at slow. The line's
figures at slow and tt were then taken with the line's former complementary output stage in the
corrector's place, which has the same 1u/2u input. The rebuilt corrector meets its range and step
at every corner on its own testbench, and benches/regulated/delay_line.sp now loads z with it.

MOS load units cannot load one edge alone at 1.0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first correctors loaded the input inverter's output with binary PMOS units and a second node
with a replica of the code-0 load. On a 1.0 V rail the units' channels turn on and off near the
middle of the swing (\|Vtp\| and Vtn are 0.35 to 0.55 V), so each unit also loaded the tail of the
other edge. At tt one code moved the high time of y by 0.4 to 6.8 ps depending on the code, the
step from -1 to 0 was negative, and at slow the chain did not swing fully. Pairing the PMOS units
with NMOS units on the same node and adding a sharpening inverter did not help, because the edge
after the loaded node followed its slow tail. The cell now times each edge of y in a chain of its
own and picks the chain with a pass-gate multiplexer on front, so the units load only the falling
edge of y and its rising edge stays within 1 ps over all 32 codes.

Replica pulse too short at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A version that gated the code chain with the replica through a NOR shortened a pulse by the whole
replica delay, and at slow the code node no longer reset between edges. Two parallel chains of the
same two stages, selected by front, shorten no pulse.

Multiplexer output not settled before the next edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 0.5u/1u second stages, merged still sat 70 mV above ground at code 15 when the replica edge
arrived, and the rising edge of y moved by 20 ps over the codes. The second stages are 1.5u/3u.

Slow recovery of the sixteen-unit gate line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With every code-line driver at 0.3u, the step from -1 to 0 was 7.7 ps at slow against 4.4 ps
elsewhere, because the sixteen-unit line was pulled furthest by each edge and recovered slowest.
Each driver is now as wide as the units it holds, and the step is 4.4 ps.

First cycle after a code change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The high time of the first cycle after the lines change is about 1.3 ps short of its settled
value, which showed as steps of 3.2 and 6.1 ps in a row at slow. benches/regulated/duty_corrector.sp
gives each code four clock cycles and times the cycle that starts 2.2 ns after the change.

Lane integration left out
~~~~~~~~~~~~~~~~~~~~~~~~~
An integration of the path into the lane deck was written and left out of the lane, because the
regulated path misses its rows. Its lane_rx ran clock_rx from vclk_rx and the delay line and
duty_corrector from vclk_line, both made by clock_supply from vdd_clock_rx and vdd_delay, so the
clock receiver's and the delay line's energy groups kept their bench supplies. The corrector's code
lines dc0 to dc4 were ports of lane_rx, driven from static sources through 1 kohm like the trims
and the delay code. The vclk rails were taken as wide routes of about 100 um (vclk_rx) and 300 um
(vclk_line) at 0.3 fF/um, and the regulated testbenches keep these routes.

Clock timed at half of vdd on a 1.0 V rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the regulated path ck swings on vclk_line, about 1.0 V, so a crossing taken at half of vdd lands
on the upper part of its edge and shifts every rising edge later and every falling edge earlier.
The integration timed ck in the lane bench at half of its own rail, read from the run as the
settled median in Python. benches/regulated/clock_path.sp and benches/regulated/clock_duty.sp
time y and yb at half of their own rail, averaged over the timed part. The slicer's sampling-delay
deck still drives its clock from full-swing inverters on vdd.

Retimer testbench clocked from a bench pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/rx_retimer.sp feeds the delay line from a rail-to-rail bench pulse. Into the regulated
line, on a rail of about 1.0 V, that pulse crosses the line's trip point about 8 ps off the
middle of its edges, which on the behavioural stand-ins moved the odd flop's setup slack by
16 ps. The integration drove the whole path as the lane does, from a 50 mV pad clock through
pad_esd, rx_term and clock_rx, and took the sampling phase from the first edge of ck after 18 ns
in place of 2.5 ns. benches/rx_retimer.sp keeps its bench pulse on the unregulated line.

Delay probes on the old line's inner nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/clock_path.sp times the delay from the pad to y by following one edge through every fourth
node of the line (xdelay.n1 to xdelay.n33), because the line is longer than a clock period. The
line on the regulated rail has other inner nodes, and every measure of that chain failed.
benches/regulated/clock_path.sp times the phase from a rising pad crossing to the next rise of y,
modulo the period, in a window that opens 7 ns after each code change, and prints it as phase0_ps
to phase127_ps in place of delay0_ps and delay24_ps. Its supply figure is the change of that phase
between two runs, wrapped to within half a period, which holds while 10 mV moves the path by less
than 500 ps.

Duty search cost
~~~~~~~~~~~~~~~~
The first duty search of benches/regulated/clock_duty.sp ran four transients of 35 ns a sample,
each with its own 18 ns of start-up, and took about 5.5 CPU minutes at tt on the cells as they
then stood. It now measures corrector codes 0, +8 and -8 at every delay code in one run, in slots
of 3.3 ns that change only the corrector's code, and the two codes about the interpolated zero and
one beyond in a second run. The two runs took 3.2 to 3.6 CPU minutes.

Path timed before its rails settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/regulated/clock_path.sp and benches/regulated/clock_duty.sp time their first edge at
18.2 ns, which assumes that clock_supply brings its rails within 0.5 mV 15 ns after the 1 ns ramp.
On the cells as they stood, the rails were still moving 18 to 50 ns after power-up, and the period
of y in the clock-path bench was up to 105 ps away from the pad's, so every phase it printed was
read on a moving path. Both benches now print the worst period error and refuse their duty and
supply figures (1000) where it exceeds 5 ps, the tolerance to which the lane bench holds ck
settled. lullground/clock_temp.py refuses a window whose edges spread by more than 5 ps for the
same reason.

Delay sweep on a rail that falls through the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With clock_supply in place of a 1.0 V bench rail, benches/regulated/delay_line.sp at tt found 5
crowded slots and a vclk_line drift of -134 mV over its timed part. The sweep clocks the line once
a slot, so its rail is nearly unloaded. The line rail overshoots to 1.086 V after the 1 ns ramp,
the pass device cannot pull it down, and only the divider's bleed of about 0.44 mV/ns discharges
the 43 pF. Alone with its bias diode, vclk_line came down to 0.947 V about 400 ns after the ramp.
A second sweep ran the line at 1 GHz from 0.2 ns to 45 ns, as in the lane, and opened its first
slot at 62 ns. It read vclk_line at 0.909 V with a drift of -22.8 mV, code 0 at 2,514 ps, steps of
about 90 ps at codes 0 to 3 and about 16 ps above code 60, and 126 crowded slots, because the
slots are sized from a probe of codes 0 and 127 taken while the rail was higher. The sweep is
still open. It needs a rail that holds its level under a light load, or a sweep that clocks the
line at 1 GHz throughout with slots long enough to empty the chain after each code change.

Line rail level depends on its load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Alone, vclk_line settles at 0.947 V at tt, while the corrector testbench, which clocks the line at
1 GHz throughout, reads 0.875 V, about 70 mV lower. clock_supply's own testbench shows the same
(the line rail rises by 161 to 185 mV at tt when its load stops), because the pass device can only
source current. The load regulation of the rails is a figure of their own still to be set.

Energy of one code behind a regulator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On an ideal rail the supply's charge in one slot is the cells' own. Behind clock_supply the 43 pF
decoupling carries the slot's edges and the pass device refills it over tens of nanoseconds, so
vdd_line's charge in one slot belongs partly to earlier codes. The delay testbench reads the
line's and the corrector's own charge in each slot through a 0 V source between the rail and the
cells, and adds vdd_line's quiescent draw beyond the cells for one 1 GHz cycle. That source must
give way to a reading that needs no element between the blocks before the bench is gated.

Corrector driven by the line on the real rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/regulated/duty_corrector.sp now drives the corrector from the delay line at code 0 on
vclk_line from clock_supply, and times every edge at half of the rail's measured average over the
timed part, which starts at 62 ns. At tt it reads 66.1 ps and 79.1 ps of range, steps of 3.0 to
5.49 ps, 7.9 ps of duty error at code 0 and a rail of 0.875 V that drifts 1.7 mV over the sweep.
The phase of the corrector's input within a code slot now follows the line's insertion delay, so
a timed cycle that ends after the next code change is counted as a crowded slot and voids the
figures.

Serializer testbench and make targets
-------------------------------------

Serializer testbench drove the old window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
benches/tx_serializer.sp drove all eight inputs 1 ns after the rising edge of ck250, the window of
the 16:8 stage before the half-period launch, and the cell's comment still gave that window. The
setup and hold of the flops, which flow/constraint.sdc sets at 0.3 ns and 0.1 ns, had never been
measured. The testbench now launches d0..d3 after the rising edge and d4..d7 after the falling
edge, each through 50 ohm with 50 ps edges, and then slides every input across the edge that takes
it in 15 ps steps within the same transient. Each flop is read at its own output, and the first
failing offset from the early side and from the late side gives the setup and the hold.

The worse bit needs 88 ps of setup and 32 ps of hold at slow and 57 ps and 17 ps at fast, in both
cases on the d4..d7 half, against the 0.3 ns and 0.1 ns of flow/constraint.sdc. A falling input
on d4..d7 is still taken up to about 18 ps after the rising edge of ck250 at slow, which sets the
hold.

Bench targets without the drawn slicer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On a fresh clone, ``make lane-long`` stopped at once, because no bench target depended on the
slicer's GDS, which every configuration names. build/layout/slicer.gds is now a file target that
depends on the layout scripts, and every target that runs a bench depends on it and on the venv.
``make slicer-layout`` still draws every time, because the planted layout faults patch the script
and then call it. tests/test_make_targets.py reads the make database and fails when a target that
runs a bench on a configuration naming the slicer's layout does not reach that file.
