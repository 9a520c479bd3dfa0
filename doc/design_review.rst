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
     - yes, unmet at slow (see the pending list)
   * - 2
     - Model opening at 1e-12, slow corner, is about 1 to 3 mV with a 50 ohm termination.
     - high
     - The same termination raises the peak-distortion eye to about 101 mV, and each bounded term is budgeted on both levels (about 21 mV of opening).
     - Rows model_opening_height and model_opening_width at slow, model unit tests of each budget term.
     - no, the model is not built
   * - 3
     - Fast corner: 64 delay codes of about 8.5 ps span only one UI, and a passing window that wraps across code 0 is centred up to 114 ps off.
     - high
     - A 7-bit code (128 codes) spanning at least 950 ps at fast, steps under 20 ps at slow, centring only on a passing run bounded by failing codes, and code 127 never joined to code 0.
     - Rows delay_step, delay_range, delay_monotonic at every corner (benches/delay_line.sp), a cocotb case whose window straddles the start of the sweep.
     - delay bench yes, cocotb case no
   * - 4
     - Any corner after reset: a word checker before alignment sees about half the bits wrong at every code, and a one-UI shift slips a bit.
     - high
     - The sweep scores each code with a self-synchronising PRBS7 check of the rebuilt serial stream, drops the first word after a code change, and leaves alignment to mission mode.
     - cocotb sweep cases, one with a one-UI slip inside the sweep.
     - no, the logic is not built
   * - 5
     - tx_en low or a dead driver with a slightly negative offset gives all zeros, which satisfy the PRBS7 recurrence, so every code passes and trained is asserted.
     - medium
     - A run of seven or more zeros is an error, the checker seeds only from a word holding a one, and a sweep in which every code passes ends in the sweep time-out.
     - cocotb case with the driver disabled, which must end in a flagged time-out.
     - no, the logic is not built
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
     - A project row for clock-path duty-cycle error over the mismatch run and at every corner; benches/clock_rx.sp prints the duty error.
     - bench yes, row no
   * - 8
     - Short route, trim after reset: with the termination tied to the route and the driver disabled, the pad floats, and if tx_en also stopped the clock driver every trim would time out.
     - medium
     - rx_term is on when the route is long or a trim runs, and tx_en gates the data driver only.
     - cocotb trim cases on both routes.
     - no, the logic is not built
   * - 9
     - Long route: the transistor pad eye carries about 6 mV of aggressor crosstalk per level that a victim-only model lacks, and a pulse cut at 40 UI misstates both eyes.
     - medium
     - The aggressor's far-end pulse comes from the coupled channel in the same block run and is superposed on the same PRBS9 bits and phase, both sums start at the run's first bit, and pulses cover at least 100 UI.
     - Rows agree_height and agree_width at every corner, a model test with an aggressor pulse.
     - no, the model is not built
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
     - no, the logic is not built
   * - 13
     - Short route, typical corner: a data crossing can fall between two delay codes, the self-synchronising check recovers from the one-bit slip, so two eyes merge into one passing run whose centre lies on the crossing.
     - high
     - A one-bit slip of PRBS phase between adjacent passing codes counts as an eye edge that ends the run, and the fast-corner delay range is at least two UI plus two steps (about 1020 ps) so two edges are always seen.
     - cocotb case with a crossing between two codes, row delay_range at fast read against 1020 ps.
     - no, the logic is not built
   * - 14
     - The trim sign was undefined between slicer and logic. A reversed sign costs only a few mV in a lane without mismatch, but a part with 30 mV of offset would trim away from balance and time out.
     - high
     - t5 = 1 raises the slicer's input threshold (a more positive input is needed for q = 1). The model takes its signed offset against code from the slicer simulation, and the RTL trim is run on it with +30 mV and -30 mV of offset.
     - benches/slicer_offset.sp prints the signed excursions at codes +31 and -31, cocotb trim cases at +30 and -30 mV.
     - slicer bench yes, cocotb cases no

The reviewers also checked and found sound the off-switch leakage and ESD diode current with the line at -0.2 V, the PMOS input headroom of the slicer with its input at ground, the CPU time of a lane run (about 300 CPU s per route and corner), and the ratio of delay step between slow and fast (about 2).
