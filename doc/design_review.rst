Design review
=============

The lane plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by reading and arithmetic (line fits, the PDK's model cards and Liberty tables), without circuit simulation. Each finding below changed the plan as stated, and no limit was eased. A second reading of the plan and the specification added findings 12 to 14, again without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 1
     - Long route, slow corner, 50 ohm termination: the pad eye of PRBS7 with the aggressor is 71 to 79 mV once droop, crosstalk and switch resistance are counted on both levels, under the 80 mV required.
     - high
     - The long route is terminated in 68 ohm while the source stays 50 ohm, so the source absorbs the reflection. The estimated slow-corner eye is about 90 mV.
     - Row eye_height at slow, pad eye printed by lane_long at every corner.
     - yes
   * - 2
     - Model opening at 1e-12, slow corner, is about 1 to 3 mV with a 50 ohm termination.
     - high
     - The same termination raises the peak-distortion eye to about 101 mV, and each bounded term is budgeted on both levels (about 21 mV of opening).
     - Rows model_opening_height and model_opening_width at slow, model unit tests of each budget term.
     - yes
   * - 3
     - Fast corner: 64 delay codes of about 8.5 ps span only one UI, and a passing window that wraps across code 0 is centred up to 114 ps off.
     - high
     - A 7-bit code (128 codes) spanning at least 950 ps at fast, steps under 20 ps at slow, centring only on a passing run bounded by failing codes, and code 127 never joined to code 0.
     - Rows delay_step, delay_range, delay_monotonic at every corner (benches/delay_line.sp), a cocotb case whose window straddles the start of the sweep.
     - yes
   * - 4
     - Any corner after reset: a word checker before alignment sees about half the bits wrong at every code, and a one-UI shift slips a bit.
     - high
     - The sweep scores each code with a self-synchronising PRBS7 check of the rebuilt serial stream, drops the first word after a code change, and leaves alignment to mission mode.
     - cocotb sweep cases, one with a one-UI slip inside the sweep.
     - yes
   * - 5
     - tx_en low or a dead driver with a slightly negative offset gives all zeros, which satisfy the PRBS7 recurrence, so every code passes and trained is asserted.
     - medium
     - A run of seven or more zeros is an error, the checker seeds only from a word holding a one, and a sweep in which every code passes ends in the sweep time-out.
     - cocotb case with the driver disabled, which must end in a flagged time-out.
     - yes
   * - 6
     - Typical corner, long route: a two-capacitor ping-pong driver needs 700 to 1050 um of switch gate per capacitor, 2.3 to 3 pJ/bit, and a data path of 7.9 to 9.5 pJ/bit.
     - medium
     - Four flying capacitors per driver in rotation on eight 500 MHz phases, each recharging over three bits, which cuts the charge-switch gate to a third.
     - Row energy_data at typical and the per-group energies printed by lane_long.
     - yes
   * - 7
     - Long route, slow corner: each mV of clock_rx offset moves one clock edge against the other by 3.6 ps, so the 25 ps duty budget allows 7 mV with clock_rx neither trimmed nor in a mismatch run.
     - medium
     - clock_rx is AC-coupled and self-biased, so its own offset does not move its crossings.
     - A project row for clock-path duty-cycle error over the mismatch run and at every corner (benches/clock_path.sp).
     - row at every corner yes, mismatch run no
   * - 8
     - Short route, trim after reset: with the termination tied to the route and the driver disabled, the pad floats, and if tx_en also stopped the clock driver every trim would time out.
     - medium
     - rx_term is on when the route is long or a trim runs, and tx_en gates the data driver only.
     - cocotb trim cases on both routes.
     - yes
   * - 9
     - Long route: the transistor pad eye carries about 6 mV of aggressor crosstalk per level that a victim-only model lacks, and a pulse cut at 40 UI misstates both eyes.
     - medium
     - The aggressor's far-end pulse comes from the coupled channel in the same block run and is superposed on the same PRBS9 bits and phase, both sums start at the run's first bit, and pulses cover at least 100 UI.
     - Rows agree_height and agree_width at every corner, a model test with an aggressor pulse.
     - yes
   * - 10
     - Typical corner: taking the slicer figures from the lane script would rerun both lanes for each of 30 samples, about 5.3 CPU hours.
     - medium
     - The slicer's mismatch run and the delay line's sweep are short benches of their own.
     - The recorded CI wall time.
     - yes
   * - 11
     - Fast corner: MIM at -10 %, rppd at -10 % and a 0.21 V rail draw 1.09 pC per bit from a 27 pF capacitor, 9.3 mV of droop at the pad at mid-UI.
     - low
     - 33 pF nominal per flying capacitor, about 0.09 mm2 of MIM per driver.
     - Long-route eye and PRBS rows at the fast corner, droop printed by benches/gr_driver_pulse.sp.
     - yes
   * - 12
     - After the sweep PRBS7 runs in 16-bit words. Because 8 words are 128 bits and PRBS7 repeats every 127, every one of the 16 word rotations gives valid PRBS7 words, so the aligner can assert aligned on a rotated boundary and mission words come out rotated.
     - high
     - After the sweep the transmitter sends a repeated 16-bit marker whose 16 rotations all differ (0x00FF), and the aligner locks on it before PRBS7 checking.
     - cocotb case for every starting rotation with non-PRBS mission words.
     - yes
   * - 13
     - Short route, typical corner: a data crossing can fall between two delay codes, the self-synchronising check recovers from the one-bit slip, so two eyes merge into one passing run whose centre lies on the crossing.
     - high
     - A one-bit slip of PRBS phase between adjacent passing codes counts as an eye edge that ends the run, and the fast-corner delay range is at least two UI plus two steps (about 1020 ps) so two edges are always seen.
     - cocotb case with a crossing between two codes, project row delay_range_fast.
     - yes
   * - 14
     - The trim sign was undefined between slicer and logic. A reversed sign costs only a few mV in a lane without mismatch, but a part with 30 mV of offset would trim away from balance and time out.
     - high
     - t5 = 1 raises the slicer's input threshold (a more positive input is needed for q = 1). The model takes its signed offset against code from the slicer simulation, and the RTL trim is run on it with +30 mV and -30 mV of offset.
     - benches/slicer_offset.sp prints the signed excursions at codes +31 and -31, cocotb trim cases at +30 and -30 mV.
     - yes

The reviewers also checked and found sound the off-switch leakage and ESD diode current with the line at -0.2 V, the PMOS input headroom of the slicer with its input at ground, the CPU time of a lane run (about 300 CPU s per route and corner), and the ratio of delay step between slow and fast (about 2).

Review of the first lane
------------------------

The first transistor lane was read netlist by netlist, with two short block simulations at the slow corner (four slicers driving two rx_retimer cells at 100, 50, 20 and 10 mV, and a StrongARM sized for comparison), a run of the unit tests with planted changes, and a fresh-clone CI run. The plan was changed as below, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 15
     - Long route, slow corner: 74 errors in 166 bits. The slicer's clock-to-q is 345 to 503 ps for 100 down to 10 mV, while the retimer's first flop closed on the opposite clock edge at 500 ps, less its own setup. The retimer bench drove qe and qo only 100 to 300 ps after the clock.
     - high
     - Each slicer's result is captured a whole clock period after its decision (row 23 gives the flop order).
     - benches/rx_retimer.sp driven by real slicers at slow, row prbs_long at slow.
     - yes
   * - 16
     - The bench's bit alignment counted received bits from the first receive word clock edge after the data started and searched latencies 0 to 100 only. A record with every bit correct and the word clock held low until 15 ns found no latency.
     - high
     - Received bits are counted on the word clock's own regular edges, its period is checked, and latencies are searched on both sides.
     - Unit test with a late-starting word clock (tests/test_measure.py).
     - yes
   * - 17
     - The slicer is a double-tail latch with its trim on the regenerating nodes, which adds about 100 ps, so 5 mV takes 700 ps at slow. A StrongARM sized for comparison resolved 20 mV in 234 to 282 ps at slow.
     - high
     - A PMOS-input StrongARM with the trim on the integration nodes, each unit a small capacitor in series with its switch.
     - Slicer bench at every corner (decision time, trim range) and the mismatch run (benches/slicer.sp).
     - trim range yes on the extracted slicer, 71.2, 60.25 and 85.25 mV at tt, slow and fast, and the extracted slicer is in every lane bench; decision time at slow missed on the extracted slicer (see row 24)
   * - 18
     - A lane run costs 9 to 11 CPU s per bit with 2,260 MOS devices. The delay line's decoder (204), the serializer's kit flops (466) and the capture register (256) are 41 % of them.
     - medium
     - The decoder moves into the RTL, the serializer gets compact flops, and the capture register keeps only its input devices.
     - Device count and CPU seconds per bit printed by each lane run, the recorded CI wall time.
     - yes, 1,779 devices and about 4 CPU s a bit in the lane deck
   * - 19
     - In the lane ck drove 20.3 um of gate (12.6 um in rx_demux) and ckb 5.3 um from identical inverters, while the clock-path runs loaded each with one slicer.
     - medium
     - rx_demux buffers ck for itself.
     - Clock-path delay and duty printed with the lane's own loads (benches/clock_path.sp).
     - yes
   * - 20
     - The C2MOS flops of the retimer and demultiplexer had no keepers, and a node rose to 1.24 V on a 1.14 V supply at slow while its clock was high.
     - medium
     - Static or state-keeping flops.
     - benches/rx_retimer.sp at slow and at fast transistors, 125 C and 1.14 V.
     - yes
   * - 21
     - The channel tests passed with tan delta ignored, the dielectric term 2 pi off or a skin law of f^0.7, and the energy test passed with the data and clock supplies swapped.
     - medium
     - Each loss branch is checked against its own law at two frequencies, and each supply carries a different current in the energy test.
     - tests/test_channel.py, tests/test_lane.py.
     - yes
   * - 22
     - The aggressor's far end was an ideal 68 ohm and 200 fF, static codes and enables came from ideal sources on block pins, most nets between blocks had no wire load, and the eye height was taken without regard to the 0 V threshold.
     - medium
     - rx_term and pad_esd at the aggressor's far end, a source resistance on every control, a wire load on every net between blocks, and the eye's centre printed beside its height.
     - The lane bench.
     - yes
   * - 23
     - Capturing the even bit once on the next rising edge while the odd bit takes two flops makes re the newer bit of each pair, so rx_demux reverses every pair and the sweep fails at all 128 codes.
     - high
     - Four flops: E1 and E2 take qe on successive rising edges of one clock net, O1 takes qo on the falling edge and O2 moves it to the rising edge, so the even bit is the older of each pair.
     - benches/rx_retimer.sp with a 0011 pattern.
     - yes, a swap planted by hand in a scratch copy gave 38 swapped pairs
   * - 24
     - The StrongARM resets when its clock falls, so a later capture gives its latch no more time. With a regeneration time constant of about 69 ps at slow, 5 mV decides at about 566 ps, after the reset.
     - high
     - The latch nodes must cross the SR threshold within 450 ps for 5 mV at slow, the SR stage cannot be set and reset at once, and the smallest input that resolves before reset is a bounded term of the model.
     - Slicer bench at slow, the model's slicer term.
     - yes on the extracted slicer (third drawing), where the latch outputs cross 361 ps after ck for 5 mV at slow and inputs within 0.125 mV of the threshold do not reach q before ck falls (benches/slicer.sp); q settles at 616 ps against the 550 ps planned, which stays on the pending list
   * - 25
     - The capacitive trim fell from 78 mV at typical to 57 mV at slow, so 60 mV at typical would leave about 44 mV at slow.
     - medium
     - About 70 mV at typical, with each unit's switch on the ground side of its capacitor.
     - Row slicer_trim_range at every corner, in signoff/lane.toml (schematic) and signoff/slicer.toml (extracted).
     - yes on the extracted slicer (third drawing), 77.2, 65.2 and 92.3 mV at tt, slow and fast; the first drawing gave 35 and 22.5 mV at tt and slow
   * - 26
     - Even without the decoder, the serializer's flops and the capture register, 1,334 devices remain at 5.3 to 6.5 CPU s per bit, and a 30-sample mismatch run at 5 minutes a sample adds 150 CPU minutes.
     - medium
     - The goal is about 1,600 devices and 6 CPU s per bit, the mismatch run steps its input between decisions in one short transient, and planted faults aim at benches under five minutes.
     - Device count and CPU seconds per bit printed by the lane, the recorded CI wall time.
     - device count yes, run time missed (see the pending list)
   * - 27
     - A decision reaches the checker 8 to 20 ns after the sampling clock moves, so with one dropped word the second word after a change still holds bits of the previous code and the centre lands a step late.
     - medium
     - The sweep drops the words that the whole path takes (about three), and the model has the same latency as the transistor path.
     - cocotb sweep case with the link's latency.
     - yes, four words

Review of the drawn slicer and the trained lane
-----------------------------------------------

The lane with the slicer's third drawing was read netlist by netlist and its model, logic and measurement code were read and run, with short simulations of clock_rx and the slicer at ss, 1.14 V, -40 °C and shortened copies of the slow lane deck at other time steps. The findings below that concern the clock receiver, the slicer's timing, the pulse runs, the planted faults and the sign-off run's time are listed here. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 28
     - ss, 1.14 V, -40 °C: a 50 mV clock at the pad gives 4.6 mV at ck. The self-biased stages sit about 50 mV above threshold, the first stage's feedback resistor ends on the coupled input (a gain of about 1 at 1 GHz), and the weak cross-coupled pair behind the transmission gate holds as a hysteresis latch. The long route carries no clock at a point inside the specified range.
     - high
     - Three AC-coupled split-gate stages, whose NMOS and PMOS gates are biased apart, and a self-biased squaring inverter, with no cross-coupled pair. The gain from the pad to the squaring stage at 1 GHz is 42 at that crossing.
     - benches/clock_rx.sp (gain, smallest clock that toggles) and benches/clock_path.sp at the three corners and the four crossings, `make lane-cold`.
     - yes
   * - 29
     - The slicer bench timed one latch output rising through half the supply, but both outputs rise together to about 0.58 V at slow before they regenerate, so the figure timed the common mode.
     - high
     - The decision is timed where outr - outi reaches half the supply in the direction of the input. The drawn slicer then decides 5 mV at slow in about 600 ps against the 450 ps planned, which stays on the open items.
     - benches/slicer.sp at every corner, with stand-in tests in which one output alone above half the supply must not count.
     - yes, the 450 ps is not met
   * - 30
     - At ss, 1.14 V, -40 °C \|Vtp\| + Vtn of the PMOS-input StrongARM is about 1.11 V of 1.14 V, and 12.5 mV stays undecided before the clock falls.
     - medium
     - The topology is kept. Three sizings were tried on the extracted netlist with its wiring (latch NMOS at 0.2 µm, larger clock inverter, input pair and tail), which brought the undecided band to 3.25 mV, but none decided 5 mV before the clock fell, so the cell is unchanged.
     - benches/slicer.sp in benches/crossed.toml at slow_cold, three attempts recorded in the open items.
     - yes, not met after three attempts
   * - 31
     - clock_rx's stages 2 and 3 were DC-coupled, so an inverter's trip-point mismatch (about 5.8 mV sigma) moved the crossings by about 30 ps per sigma against the 25 ps duty budget.
     - medium
     - Every stage ahead of the squaring point is AC-coupled. A short deck runs clock_rx into its delay_line load over 30 mismatch samples for a project row. ck at clock_rx's output stays within 7.2 ps, but the delay line's inverter chain spreads y's duty error to 35.9 ps in 4 of 30 samples.
     - Row clock_duty_mismatch (benches/clock_duty.sp, 30 samples at tt).
     - yes, not met (the delay line)
   * - 32
     - Dropping the factor of one half from the victim or the aggressor pulse passed every unit test, and with the aggressor doubled the slow opening still read 11.2 mV.
     - medium
     - The extraction is two pure functions of the model, tested on synthetic records with known levels in both orders and with garbled records.
     - tests/test_model.py
     - yes
   * - 33
     - The 101 UI record cut off post-cursors that decay with a time constant of about 35 UI, so the opening read about 1 mV high.
     - low
     - The cursor sums add the geometric remainder of a fit to the record's last 30 UI, printed by the model bench, and the model bench's record is 71 UI.
     - tests/test_model.py with a known exponential tail and tails that do not decay, the model bench's tail_mv.
     - yes
   * - 34
     - With the faster slicer the planted driver fault (series rppd at twice its length) leaves 14.1 mV and 0.245 UI at slow, above both limits, so no circuit fault moves a model row.
     - medium
     - The fault stays planted and listed as not caught. A second driver fault, the flying capacitor drawn at a quarter of its area, takes the slow opening to 8.7 mV and is caught by model_opening_height on the model bench.
     - [[fault]] driver_flying_capacitor_quarter in signoff/lane.toml.
     - yes
   * - 35
     - Fresh-clone CI took 97 to 101 minutes of the 120 allowed, which leaves no room for the logic's flow.
     - high
     - A 15 ps step cap with KLU on the lane and pulse decks (no decision changed against a 5 ps reference at slow), the data pulse without the clock driver and with a 71 UI record on the model bench, slicer mismatch samples that measure only the offsets, a delay sweep in one transient, and the unit tests beside the slicer's sign-off.
     - The CI wall time and the time of each stage, printed by .ci/run.
     - yes

Review of the trained lane's logic and its model
------------------------------------------------

The same reading of the lane with the slicer's third drawing covered the training logic, its cocotb bench and the model at the trained code. The cocotb bench was run with one-line mutations of the RTL in scratch copies, and the model bench's pulse at slow was read at the phase of the trained code. A second reader, who had only the specification and the changed plan, added the last four findings. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 36
     - Long route, slow corner, trained delay code 45: training centred on the middle of the run that passes at the zero threshold, 1,156 ps after launch. The peak-distortion eye is lopsided (open at 0 V from 955 to 1,376 ps, tallest at 1,268 ps), and with the specification's jitter and bounded terms the opening there is 6.3 mV against 23.5 mV at the best phase. The model rows were met only at a phase that the lane never samples.
     - high
     - After the trim, training sweeps again with both thresholds moved by +h and -h trim steps about their trimmed codes and searches h for the largest value at which the codes passing at both still form a run as wide as the jitter window (the window register, set by the benches from the corner's delay step). The centre is the middle of that run, and h is kept in the margin register. The model bench trains the RTL on its own model and prints the opening at the trained code.
     - Rows opening_trained_height and opening_trained_margin on the model bench at slow, the lane benches' trained figures at every corner, cocotb cases lopsided_slow, short_tall_eye and narrow_eye.
     - yes
   * - 37
     - At the end of a slow sweep the delay code went from 127 to 45 in one word, which removes 82 codes of load (about 1.2 ns) at once from the line that clocks the slicers, rx_retimer and rx_demux, whose ck250 is the receive logic's clock.
     - high
     - Every change of the delay code walks one code per word (lane_delay_walk), at the start and end of each sweep, between sweeps and on a register write, and a sweep counts its dropped words only after the line has arrived.
     - The cocotb harness checks on every word of every case that the code moves by one code at most, and the short-route case writes the delay register and follows the walk.
     - yes, no transistor run of a walk
   * - 38
     - All eight bits of the 16:8 stage launched on the rising edge, while tx_serializer takes d0..d3 on the falling edge and d4..d7 on the next rising edge, so each bit had to change 0.5 to 1.5 ns after the edge, and hold buffers at fast would eat the setup margin at slow.
     - medium
     - d0..d3 launch on the rising edge and d4..d7 on the falling edge, each half a period before the edge that takes it.
     - cocotb case tx_half_period_launch (every change of each half timed against the clock), the bench's transmit coroutine reading each half on the serializer's own edge. The flow's timing of these outputs is not built.
     - yes, the flow is not
   * - 39
     - The resets were released straight from the pins, so a release one cycle apart at two flops left both trims idle until the phase limit, which flagged two false trim time-outs.
     - medium
     - A two-flop synchroniser in each clock domain (asynchronous assertion, release on that domain's clock) drives every block of the domain.
     - cocotb case reset_synchronisers, and a synthesis test in which each raw reset reaches only its own synchroniser's two flops. Recovery and removal in the flow are not built.
     - yes, the flow is not
   * - 40
     - With the seven-zeros rule removed, the trim's end-of-range test removed, the farther trim code kept or the error count without reset, the cocotb bench still passed.
     - medium
     - A unit bench of lane_prbs_check in Icarus, trim time-outs that must end before the phase limit, the nearer trim code under noise, any unknown output failing every case, the reset case reading every register address, and route changes in the middle of a sweep and of the margin search.
     - prbs_check_cases (seven cases with lane_prbs_check as toplevel), cocotb cases trim_nearer_short, route_change_in_sweep and route_change_in_margin. Each slip was applied once by hand to a scratch copy: the seven-zeros slip fails none of the lane_logic cases, because the sweep seeds its checker only from a word with a one, and is caught by the unit bench (planted as tests/faults/prbs_check_zero_run_removed.patch); the end-test slip fails both trim-range cases (time-out at the phase limit), the farther-code slip fails four trim cases, and the error-count slip fails reset_outputs_known.
     - yes
   * - 41
     - When clock_rx gave no clock, no phase limit of the receive side could count and busy read high for ever.
     - medium
     - A watchdog on the transmit clock counts the cycles since a toggle of the receive clock changed and sets a status bit, which comes straight from a transmit-domain flop into the combinational register read.
     - cocotb case rx_clock_stopped (the bit read with the receive clock stopped, then mission words after it restarts).
     - yes
   * - 42
     - The margin search runs out of trim range for ordinary offsets: at slow the eye stays six codes wide up to about 40 mV a side, so h reaches 16 to 25 steps, and a slicer trimmed to -12 or +20 hits ±31 while the run is still wide.
     - high
     - Each threshold saturates at ±31 and the search goes on, since the other side still narrows the run, and a status bit says that a slicer saturated.
     - cocotb case trimmed_far_slow (trims of -12 and +20 must centre within one code of the case without offset), and short_tall_eye, where h reaches 31.
     - yes
   * - 43
     - Training ran on the model's own map from code to phase, so a map off by some tens of picoseconds would leave the trained-code row printing the model's figure while the lane sampled elsewhere. The slicer's sampling instant was a constant 40 ps in the bench.
     - high
     - The slicer bench and the lane's receiver runs measure the slicer's sampling delay by stepping the data across its clock edge (107.6 ps at tt and 153.8 ps at slow), the clock path fits its step over codes 0, 42, 85 and 127, and every lane run prints its own sampling instant at the trained code against the model's phase.
     - Row phase_error on lane_long at every corner, benches/slicer.sp (sampling_delay_ps).
     - yes
   * - 44
     - The segmented delay code of rows and fine lines switched sixteen lines at each of its seven row boundaries, so an edge inside the line saw up to sixteen codes of wrong load until all had switched.
     - medium
     - Each of the 127 load units has its own line (th0..th126), driven as a full thermometer by the RTL, so every step changes exactly one line.
     - benches/delay_line.sp (the code lines must count every code), the cocotb harness (a line pattern that is no thermometer is a miss).
     - yes
   * - 45
     - If only the lane bench trained, the trained-code row and a planted fault aimed at it would rerun a whole lane bench after the rows.
     - medium
     - The model bench trains the RTL on its own model and prints the trained-code figures, and the planted model faults aim at the model bench.
     - The model bench's trained figures and the CI wall time printed by .ci/run.
     - yes

Review of the signed-off lane
-----------------------------

The lane with every row of the specification met was read and run block by block. The model bench was run at tt, slow and fast with the opening of each slicer at its own sampling phase, beside an independent peak-distortion calculation on the same pulses, the centre of the bathtub at 1e-12 and two other centring rules. The clock path was simulated for a 10 mV step of each supply at the trained codes and over 12 mismatch samples at codes 0 and 117, clock_rx was simulated without a clock, the cocotb bench was run with slips in scratch copies of the RTL and four new cases, the logic was timed against flow/constraint.sdc, and decks of 1, 2 and 4 data wires on one clock were run. A second reading of the changed plan, by arithmetic alone, added rows 62 to 66, and the pad records of the signed-off lane runs added row 67. No limit was eased. Rows marked cell and bench, not in the lane, are covered by cells in circuits/regulated/ and testbenches in benches/regulated/, judged by benches/regulated.toml (``make regulated``, which CI does not run), while the lane keeps the signed-off unregulated path. Rows marked no are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 46
     - The link samples the even and the odd bit at one phase and keeps only the size of the clock path's duty error, and the trained rows and phase_error look at the even slicer alone. At fast, code 101, with the mismatch run's worst duty error of +35.7 ps, the odd slicer samples 17 ps outside the model's opening at 1e-12. At slow with the nominal +8.5 ps it lies 0.084 UI from the nearer edge, under the 0.1 UI that the even slicer meets with 0.101 UI.
     - high
     - The clock-path run records ck and ckb and prints the signed offset of the odd sampling instant at each code, the link samples the odd bit at that offset, the trained rows hold the worse slicer, and the lane bench prints the phase error of both slicers.
     - Trained rows on the worse slicer (model bench), phase error of both slicers (lane benches), odd offset per code (benches/clock_path.sp).
     - no
   * - 47
     - At the largest margin h the passing run is only the window wide and sits at the top of a lopsided eye, which peaks 0.05 UI from its late edge. The trained phase lies +46.6, +31.0 and +63.6 ps from the centre of the model's bathtub at 1e-12 at tt, slow and fast, 0.081, 0.101 and 0.037 UI from the nearer edge, and the trained rows are held at slow only.
     - high
     - Training centres midway between the centres of the zero-threshold run and the run at the largest h. On the signed-off pulses this lands within 12 ps of the bathtub's centre, with openings of 15.5, 13.8 and 14.2 mV and 0.158, 0.139 and 0.164 UI to the nearer edge at tt, slow and fast.
     - Trained rows at tt, slow and fast on the model bench, with the trained phase less the bathtub's centre printed and held within 15 ps.
     - no
   * - 48
     - Slow corner in Icarus with the neighbouring lane silent: training stops at h = 19 and code 30, where the opening is 18.6 mV and 0.044 UI (12.9 mV and 0.027 UI for the odd slicer). In the model's sweep h = 17, 18 and 19 give codes 27, 28 and 30, so the trained code follows one step of h, which the neighbour's traffic sets.
     - high
     - The centring rule of row 47, which gives codes 24 to 26 for the same steps of h.
     - cocotb case at slow with the neighbour silent, whose code must land within one code of the case with the neighbour running.
     - no
   * - 49
     - The path from clock_rx's pad to y is 2.0 to 3.9 ns of CMOS on the raw supply, with no matching delay in the data path. A 10 mV rise of every supply moves it by -47.8 ps at tt, code 117, -35.0 ps at tt, code 31, -30.4 ps at fast, code 101, -53.6 ps at slow, code 28 and -67.4 ps at slow, code 95. 10 mV of ripple is 60 to 96 % of the 50 ps of DJ, and at fast 6 mV of drift after training uses the 18.5 ps left to the opening's edge.
     - high
     - clock_rx runs from vclk_rx, and the delay line and the duty corrector from vclk_line, two rails of 0.78 to 0.99 V over the corners (0.87 V at tt) made by clock_supply from a MOS threshold-referenced reference, each with its own pass device on its own input supply and its own MIM decoupling. The phase from the pad to y and yb must move by at most 10 ps for a 10 mV step of vdd at every code at tt, slow and fast.
     - circuits/regulated/clock_supply.spice on benches/regulated/clock_supply.sp (rails, line regulation, start-up), and row clock_supply_ps from benches/regulated/clock_path.sp at codes 0, 64 and 127, judged by benches/regulated.toml and not yet in the lane. The rails still move 0.4 to 3.1 mV for a 10 mV step of vdd (DC, at the seven corners), and the path had not settled when the clock-path bench measured it (row 65). The lane run with seeded noise on the receive clock path's supplies (benches/supply_noise.toml, ``make lane-noise``) runs on the unregulated path.
     - cell and bench, not in the lane
   * - 50
     - The code lines th0 to th126 are the gates of the delay line's MOS loads and come straight from the logic, so the logic's supply moves the clock's phase by +15.7, +9.3 and +18.4 ps per 10 mV at tt, code 117, fast, code 101 and slow, code 95.
     - high
     - The code lines are driven again inside the delay line from vclk_line, or each load unit is a MIM capacitor behind a series switch, so the logic's level reaches the phase only through the supply figure of row 49, which is taken with the code lines moving with vdd.
     - circuits/regulated/delay_line.spice, whose load units are MIM capacitors behind NMOS switches, on benches/regulated/delay_line.sp, and row clock_supply_ps from benches/regulated/clock_path.sp with the code lines' level stepping with vdd, judged by benches/regulated.toml and not yet in the lane. The new units move the phase by under 1 ps for 10 mV on the code lines, and row clock_supply_ps waits on the settled path of row 65.
     - cell and bench, not in the lane
   * - 51
     - The duty row is taken at code 0 only. Over twelve mismatch samples at tt the duty error of y is -5.4 to 35.6 ps (sigma 11.8 ps) at code 0 and -25.9 to 45.1 ps (sigma 20.9 ps) at code 117, and the odd sampling instant at 117 lies -25.4 to 50.0 ps from its place. ck at clock_rx's output stays within -0.7 to 7.2 ps, so the spread comes from the delay line, whose switched-on units slow the chain's edges.
     - high
     - duty_corrector sits between the delay line's output z and ck and ckb, with a signed code d4..d0 that moves the falling edge of y against its rising edge by at least 45 ps each way in steps of at most 6 ps. The duty row is held over the mismatch run at codes 0, 64 and 127, each at the corrector code that the bench's own search finds. Training the corrector in the logic is not built (row 63).
     - circuits/regulated/duty_corrector.spice on benches/regulated/duty_corrector.sp (range, step, monotonic), and rows clock_duty_mismatch and clock_duty_corrected from benches/regulated/clock_duty.sp (30 samples at tt), judged by benches/regulated.toml and not yet in the lane. The corrector meets its range and step at every corner on its own bench. benches/regulated/clock_duty.sp refuses its duty figures while the path has not settled (row 65).
     - cell and bench, not in the lane
   * - 52
     - Training keeps the widest bounded run whatever its delay. At tt it trains at code 117, while a code near 25 gives the same phase a clock period earlier with 0.94 ns less delay and 27 % less supply sensitivity. lane_sweep replaces the best run only when a later one is strictly wider, so one code of width picks the period.
     - medium
     - Of two bounded runs a clock period apart, the earlier is kept unless it is narrower by more than two codes.
     - cocotb case with two runs a period apart.
     - no
   * - 53
     - Without a clock, clock_rx's sqin and sq rest at their trip points (0.58 to 0.65 V), ck sits 20 to 67 mV below the rail and the receiver draws 411 to 983 µA. With a gain of 19 to 62 from the pad, a few mV of crosstalk on an idle clock wire toggles ck, so the watchdog does not see the stop.
     - medium
     - A squelch in clock_rx holds ck and ckb still while the pad clock stays under a stated amplitude between the crosstalk on an idle wire (about 6 mV) and the smallest clock that must pass (about 25 mV), without moving the crossings of a clock that passes.
     - circuits/regulated/clock_rx.spice with its squelch, on benches/regulated/clock_rx.sp (idle-wire case with the data lane's crosstalk on the clock pad, row clock_rx_idle), judged by benches/regulated.toml and not yet in the lane. The squelch's band is not yet shown at every corner, because its holding and passing amplitudes are measured at fast_hot and slow_cold only. A 25 mV clock opens it at both, and the 6 mV idle sine holds it at slow_cold.
     - cell and bench, not in the lane
   * - 54
     - The error count starts in the first cycle of the mission state, while lane_align still skips marker words, and the first PRBS7 word after a marker fails the checker on the marker's ones. After training on the typical long route, errors reads 5 and stays there over 178 clean mission words.
     - medium
     - The count starts with the word after the aligner's first word that is not a marker.
     - cocotb case that reads errors after training with a clean mission stream.
     - no
   * - 55
     - Status bit 6 reaches reg_rdata_o from a transmit-domain flop through the combinational read multiplexer, timed as an ordinary 4 ns path between asynchronous clocks, and it clears three transmit cycles after the receive clock returns, so a short stop leaves no trace.
     - medium
     - A two-flop synchroniser into the reading clock's domain, a sticky bit cleared by a write, the raw level on its own port, and the constraint on the synchroniser's first flop only.
     - cocotb case with a short stop of the receive clock, and the synchroniser check of row 57.
     - no
   * - 56
     - errors is read only after reset, and trim_even, trim_odd and tx_en are never written in a case. A trim write left ungated while training is busy passes every case.
     - medium
     - Cases for each register write, for the count, saturation and clearing of errors, and for writes while busy, among them a write of trim_even in the middle of a sweep.
     - cocotb register cases.
     - no
   * - 57
     - lane_sync cut to one stage passes every case, because a simulation without delays cannot see the depth of a synchroniser.
     - medium
     - A structural check in the synthesis test that each synchroniser's first flop drives only its second flop, both on the capturing clock.
     - tests/test_logic_synth.py.
     - no
   * - 58
     - The logic, flow/constraint.sdc and tx_serializer agree that d0..d3 are taken on the falling edge of ck250 and d4..d7 on the next rising edge, but benches/tx_serializer.sp drove all eight bits 1 ns after the rising edge, the cell's comment gave the old window, and the 0.3 ns of setup and 0.1 ns of hold that the constraints give the cell's flops were never measured.
     - low
     - The bench drives each half through 50 ohm with 50 ps edges after its own launch edge, as the 16:8 stage does, and then slides each half's change across the edge that takes it in 15 ps steps within the same transient, printing the setup and hold of the worse bit of each half at tt, slow and fast.
     - benches/tx_serializer.sp (setup_ps, hold_ps, word_setup_ps, word_hold_ps).
     - yes
   * - 59
     - One output stage of the delay line rises in 50, 83 and 146 ps when it clocks 1, 2 and 4 wires, and sixteen wires of the module load a phase with about 0.45 pF.
     - medium
     - A buffered spine fed from the middle of the module carries ck and ckb to a local buffer at each wire, each with a small fine-deskew trim of load units that is set after the module's sweep. The shared delay line and corrector sit ahead of the spine.
     - The module's clock-path bench with the spine's load (clock_leaf).
     - no
   * - 60
     - Every ground of the lane deck is the ideal node 0. Sixteen wires switching together through 5 to 25 pH of shared bump inductance give 12 to 61 mV on the transmitting die's ground at each edge and 1.3 to 6.4 mV on the receiving die's (0.1 to 0.4 mV at the sampling phase), and every 0.1 ohm of on-die ground shared by the returns adds 2.6 mV at the slicers, which compare the pad with that ground.
     - medium
     - Each die's ground is a node tied to the package plane through its bumps' resistance and inductance. Every block and the slicers' reference sit on it, the other fifteen wires' return currents are stand-in sources into it in the one-wire lane, and the model counts a bounded ground term on both levels.
     - The one-wire lane with the module's stand-ins, the model's ground term.
     - no
   * - 61
     - ngspice costs 0.9 + 2.1 × N CPU s a simulated bit for N data wires on one clock (1,135 MOS devices a wire, 746 shared), so sixteen wires take about 34 CPU s a bit, 3.1 CPU hours and 5 GB a corner for 328 bits, which no CI run can hold.
     - medium
     - CI keeps the one-wire lanes with the module's stand-ins for the ground network and the spine's load, and the sixteen-wire deck is a make target whose runs are recorded with their bits and errors.
     - The sixteen-wire make target and its recorded runs.
     - no
   * - 62
     - clock_rx biased itself through a diode-connected PMOS and 8.4 kohm of rppd, 39 µA at ss, 1.14 V, -40 °C, where the PMOS needs about 0.81 V. On a regulated rail of 1.0 V the current falls to about 25 µA and the gain from the pad from 42 to between 11 and 22, against the 20 required.
     - high
     - clock_rx's stages take their bias from clock_supply's reference current of about 40 µA, sunk from the node of clock_rx's own diode-connected PMOS, and vclk and the regulator's dropout are stated at ss, 1.14 V, -40 °C, where clock_rx's gain sets the limit.
     - circuits/regulated/clock_rx.spice, biased from clock_supply's reference current, on benches/regulated/clock_supply.sp (reference current, dropout at slow_cold) and benches/regulated/clock_rx.sp (gain of at least 20 at every corner and crossing), judged by benches/regulated.toml and not yet in the lane. On clock_supply's rail of 0.80 to 0.97 V, with the mirror ratio of 3.2 that the cell keeps, the gain to the squaring stage is 21.9 at fast_hot, 22.9 at fast and 25.5 at slow_cold, and the cell waits on the supply's rails and start-up (rows 49 and 65).
     - cell and bench, not in the lane
   * - 63
     - Training from the centres of the passing runs cannot set the corrector finer than one delay step. At slow, with a step of 14.9 ps and a duty error of 9.4 ps, the even run spans codes 20.95 to 35.95 and the odd run lies 0.63 code away, so both pass codes 21 to 35, their centres coincide at corrector code 0 and the whole error stays. A fine-deskew trim swept at the shared code cannot bound a run wider than the window with its few codes either.
     - high
     - The corrector and each wire's fine trim are set as verniers at the codes next to a run's edges, reading the odd bits' pass and fail against the even bits', with the other trims held at mid-range during the shared sweep. The trained residual is printed and held.
     - cocotb cases with duty errors of 0.5 and 0.95 of a delay step.
     - no
   * - 64
     - At ss, 1.14 V the line's range is 1,816 ps at 125 °C and 1,563 ps at -40 °C, about 0.09 % per kelvin, so the 2.9 ns path at slow's trained code drifts about 2.3 ps/K with vclk held, and a threshold-referenced vclk that falls about 1 mV/K adds 3 to 7 ps/K. About 4 K of warming after training uses the 10 ps centring budget.
     - high
     - The clock-path bench prints the phase's drift at codes 0, 64 and 127 for -10 K and +10 K about each corner's temperature at tt, slow and fast. The datasheet is to state the temperature change after which the lane must be retrained. Until a run bounds it, the datasheet asks for retraining after any change and gives the time of one training at slow.
     - Reported row clock_temp_ps_per_k from the command bench lullground/clock_temp.py, judged by benches/regulated.toml and not yet in the lane. It refuses a window whose edges spread by more than 5 ps, so its figure waits on the settled path of row 65.
     - cell and bench, not in the lane
   * - 65
     - The lane, clock-path, duty and delay decks ramp their supplies in 1 ns and expect ck settled within 5 ps by 22 ns, so vclk must be within about 1 mV by then. A start-up of 2 µs in every run would add 10,000 to 15,000 CPU s to each lane run and about 1,900 CPU s to each duty sample.
     - high
     - clock_supply brings vclk within 0.5 mV of its final value 15 ns after a 1 ns ramp of vdd at every corner. Its reference is threshold-referenced MOS, because an HBT operating point can fail under KLU, which the lane deck uses.
     - benches/regulated/clock_supply.sp (settle_ns, at most 15 ns, at every corner), judged by benches/regulated.toml and not yet in the lane. The rails settle 43 to 55 ns after the 1 ns ramp, and in benches/regulated/clock_path.sp the path had not settled when it was measured.
     - cell and bench, not in the lane
   * - 66
     - At slow one aggressor costs 6.2 mV on each level, so a second neighbour at the same coupling takes the best-phase opening from 22.2 to 9.8 mV, under 10 mV, and the trained-phase opening from 13.8 to 1.4 mV. Every 0.1 ohm of on-die ground shared by the returns adds 2.6 mV a level.
     - high
     - The module's channel couples each neighbour at half of the lane's present coupling (by spacing or a ground wire between data wires), so both together peak at 3 % at the victim's pad, the shared on-die ground in the deck stays under 0.05 ohm, and the module's model prints its opening at the trained phase with both neighbours and the ground term, held at 10 mV.
     - The module's model bench.
     - no
   * - 67
     - The model builds the pad from plus or minus the pulse, half the difference of the lone-one and all-zeros runs, so whatever every bit has in common is lost. On the lane_long pad records at tt, slow and fast the midpoint of the ones' and zeros' means sits near +1 mV through the eye and rises to +5.9, +4.2 and +7.2 mV in a kick about 100 ps before each crossing at the pad, in every UI and whatever the data. The trained phases sit on that kick (about +3 mV at slow and +5 mV at fast), so the zeros stand that much nearer the threshold than the model's opening says.
     - high
     - The model carries the common part c(t), the all-zeros run plus the sum of the pulses, as a phase-dependent shift of both levels in the opening, the link and the model's pad eye. The kick is traced to its source in gr_driver and cut there where the driver's figures allow.
     - Model unit tests with a known common part, the model's pad eye against the lane's on the same bits.
     - no
   * - 68
     - Codes trained at 27 °C, 1.2 V and held at 125 °C, 1.14 V sample the next bit, a slip the PRBS7 check passes.
     - high
     - Retrain after any change of temperature or supply.
     - None.
     - no
