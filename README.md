# lull-ground

lull-ground is a ground-referenced die-to-die lane at 2 Gb/s per wire for chiplets on an organic package, built in IHP SG13G2 1.2 V CMOS and specified from 1.14 V to 1.26 V and -40 °C to 125 °C. A lane carries one data wire and a forwarded 1 GHz half-rate clock on a second wire. Both wires are driven by the same ground-referenced driver, in which four flying MIM capacitors, charged from a swing rail, are switched across the pad in rotation through rppd series resistors, so the line swings ±200 mV open circuit about the package ground. The receiver samples the data pad against its own ground with two PMOS-input StrongARM slicers on both edges of the delayed clock. One design serves a short hop (3 mm, unterminated) and a long route (25 mm, 68 Ω termination) chosen by register.

```
          TX die                                                       RX die
 d0..d7  +-------------+ s0..s3  +-----------+                    +---------+   +---------+
 ------->|tx_serializer|-------->| gr_driver |-pad==long/short==pad+-| rx_term |   | slicer  |-qe-+
         |    8:4      |<-+      |  (data)   |   + aggressor       | +---------+ +>| (even)  |    |
         +-------------+  |      +-----------+                     +------------->| slicer  |-qo-+
 ck2g  +-----------+ ph0,2,4,6 -------^                                         | | (odd)   |    v
 ----->|tx_clkgen  |------+                                                     | +---------+ +----------+ +---------+
       | 2 GHz ring| ph1,3,5,7 +-----------+                                   ck/ckb         |rx_retimer|-|rx_demux |-> q0..q7
       +-----------+---------->| gr_driver |-pad==channel==pad->|clock_rx|->|delay_line|----+----------+ +---------+-> ck250
                               |  (clock)  |                                th0..th126
                               +-----------+
```

The IP is signed off by `signoff`, a sign-off command installed on the design machines and not part of this repository, which the project needs to run its checks. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and that list is printed at the end of every CI run. The drawn slicer's configuration (signoff/slicer.toml) passes, and the lane's (signoff/lane.toml) is open on the items of that list. The datasheet, doc/datasheet.rst, gives the figures with one column per route.

## Results

All figures below come from ngspice 45 with the PDK's models, junction areas from the PDK's own calculation and the wire loads estimated in the cells and the lane deck. The slicer is drawn and extracted (capacitance only) in every run, and every other block is simulated from its schematic. The lane figures come from the lane benches of the sign-off configuration (`make lane-long CORNER=tt`, which runs `signoff sim signoff/lane.toml lane_long --corner tt`, and likewise lane_short and the other corners). Each lane run trains the logic in Icarus on the model of that corner's blocks, with the margin search, and runs the transistor lane with the trained codes. The lane, model and slicer figures below are from one whole sign-off run (`bash .ci/run` on a fresh clone of commit 2289a88, with the full-thermometer delay line, the measured sampling delay, the clock path fitted over three codes and a 15 ps step cap with KLU in the lane and pulse decks), in which each lane run simulated 328 bits and compared those after settling and the lane's latency.

| figure (lane_long, long route) | tt | slow | fast | limit |
|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 272 | 0 / 273 | 0 / 269 | 0, at least 254 bits |
| eye height at the receiver pad | 96.3 mV | 102.0 mV | 102.9 mV | 80 mV at slow |
| eye width at the receiver pad | 0.86 UI | 0.83 UI | 0.86 UI | 0.5 UI at slow |
| eye centre against 0 V | +1.3 mV | +2.2 mV | +1.1 mV | reported |
| model eye height, same bits, no jitter or noise | 99.5 mV | 104.1 mV | 103.9 mV | |
| model eye width, same bits | 0.90 UI | 0.89 UI | 0.89 UI | |
| height and width error of the model | 3.4 %, 5.3 % | 2.1 %, 7.3 % | 0.9 %, 3.4 % | 20 % |
| data-path energy, swing rail included | 3.19 pJ/bit | 2.82 pJ/bit | 3.68 pJ/bit | 10 pJ/bit at tt (stretch 6) |
| clock driver with its swing rail | 2.26 pJ/bit | 1.98 pJ/bit | 2.63 pJ/bit | reported |
| clock receiver | 0.36 pJ/bit | 0.28 pJ/bit | 0.47 pJ/bit | reported |
| delay line | 0.42 pJ/bit | 0.27 pJ/bit | 0.46 pJ/bit | reported |
| trained trim codes (even, odd) | 0, 0 | -1, -1 | +1, +1 | |
| trained delay code, margin h, window | 117, 17, 8 codes | 28, 18, 6 codes | 101, 14, 10 codes | |
| model's phase at the trained code, after launch | 1,077 ps | 1,245 ps | 980 ps | |
| model opening at 1e-12 at the trained code, from the lane's own pulse | 22.5 mV, 0.081 UI to the nearer edge | 19.7 mV, 0.101 UI | 17.0 mV, 0.037 UI | 10 mV and 0.1 UI at slow |
| slicer's sampling delay after ck (measured by the bench) | 107.3 ps | 153.8 ps | 75.2 ps | |
| sampling instant at the trained code less the model's phase | -1.2 ps | -1.2 ps | -1.1 ps | ±10 ps |
| ck duty error with the lane's loads, codes 0, 42 and 127 | 16.0 ps | 11.2 ps | 6.5 ps | reported |
| MOS devices | 1,882 | 1,882 | 1,882 | |
| CPU seconds per simulated bit of the lane deck | 3.1 | 2.5 | 3.7 | |

The delay line's energy at tt and fast rose from 0.30 and 0.35 pJ/bit because training now lands at codes 117 and 101, which load the line with more units than the codes 22 and 32 of the zero-threshold centre.

The short route at the typical corner (lane_short): 0 errors in 271 bits compared, a pad eye of 375.5 mV and 0.93 UI centred 1.3 mV above 0 V, 3.12 pJ/bit in the data path, 2.22 pJ/bit in the clock driver, 0.31 in the clock receiver and 0.35 in the delay line, trained trim codes -1 and -1, delay code 60 at the largest margin (h = 31, where a threshold saturates, as the short route's tall eye allows), a sampling instant 0.10 ps before the model's phase, 1,881 MOS devices and 3.0 CPU s per simulated bit.

A run of a few hundred bits shows that the lane carries data. It proves no low error rate, and ngspice's devices are silent in transient, so no noise is in these runs.

| model figure (model bench, `make model CORNER=slow`) | tt | slow | fast | limit |
|---|---|---|---|---|
| opening at 1e-12, height | 24.1 mV | 22.2 mV | 20.4 mV | 10 mV at slow |
| opening at 1e-12, width | 0.350 UI | 0.326 UI | 0.327 UI | 0.2 UI at slow |
| best phase, after the launch edge | 1,089 ps | 1,267 ps | 973 ps | |
| opening at 1e-12 at the trained code (28 at slow, 1,246 ps), height | | 19.7 mV | | 10 mV at slow |
| the same, distance from the trained phase to the nearer edge | | 0.101 UI | | 0.1 UI at slow |
| peak-distortion eye, no jitter | 85.6 mV | 85.7 mV | 81.3 mV | |
| crosstalk term, each level | 6.1 mV | 6.2 mV | 6.0 mV | |
| slicer term, each level | 0.12 mV | 1.21 mV | 0.04 mV | |
| cursors past the record (tail's remainder), at the best phase | 1.48 mV | 1.21 mV | 1.65 mV | |

The model's openings are estimates at an error rate of 1e-12 with 0.1 UI peak-to-peak DJ, 2.5 ps rms RJ, 1 mV rms noise and 15 mV of offset, on pulses from the blocks at the corner. The first rows are taken at the best phase, where the jittered eye is tallest, and the trained rows at the phase of the delay code that the logic trains on the model bench's own model (margin h = 18 trim steps, window 6 codes). The slow column comes from the model bench of the sign-off run above, which took 587 CPU s and also printed the model's PRBS7 eye at the receiver pad on the lane bench's bits, without jitter or noise: 104.2 mV and 0.894 UI, the model's estimate of the binding pad-eye row. The tt and fast best-phase columns come from model bench runs of the same pulse code with a 10 ps step cap (`signoff sim signoff/lane.toml model --corner tt` and `--corner fast`), made before the step was changed, whose slow run gave 22.5 mV and 0.327 UI against 22.2 mV and 0.326 UI with the 15 ps cap, and their best phases from later runs of the model bench with the 15 ps cap. At tt and fast the trained figures are in the lane table above: the margin search lands 0.081 and 0.037 UI from the nearer edge there, under the 0.1 UI that the row holds at slow only. Why the centre of the run at ±h falls nearer an edge of the opening at those corners was not studied.

| block figure (`make blocks`; schematic, the slicer extracted) | tt | slow | fast | limit |
|---|---|---|---|---|
| delay step, largest (benches/delay_line.sp) | 11.6 ps | 14.9 ps | 9.21 ps | 20 ps |
| delay range, code 0 to 127 | 1382 ps | 1816 ps | 1086 ps | 500 ps, 1020 ps at fast |
| delay step, smallest | 10.2 ps | 13.6 ps | 7.9 ps | 0 ps (monotonic) |
| clock-path duty-cycle error (benches/clock_path.sp) | 10.5 ps | 9.4 ps | 7.9 ps | 25 ps |
| rx_retimer wrong bits at 100 and 20 mV, swapped pairs (benches/rx_retimer.sp) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 |
| rx_retimer setup slack of E1 and O1 | 402, 425 ps | 344, 349 ps | 434, 441 ps | |
| slicer offset at code 0, no mismatch (benches/slicer.sp, extracted slicer) | +0.25 mV | +2.1 mV | -2.25 mV | |
| slicer trim range, smaller excursion, extracted | 77.2 mV | 65.2 mV | 92.3 mV | 50 mV |
| slicer decision at +5 and -5 mV, ck to outr - outi at half the supply, extracted | 419, 418 ps | 598, 591 ps | 286, 286 ps | 450 ps at slow |
| slicer ck to q settled, extracted | 441 ps | 616 ps | 303 ps | 550 ps at slow |
| slicer sampling delay after ck, even and odd slicer, extracted | 107.6, 107.6 ps | 153.8, 153.1 ps | 75.3, 75.2 ps | |
| slicer inputs not decided before ck falls, half band, extracted | 0 mV | 0.125 mV | 0 mV | |
| slicer energy per decision, extracted | 321 fJ | 263 fJ | 369 fJ | |
| slicer offset after trim, worse slicer, 30 mismatch samples, extracted | 3.25 mV at most | | | 15 mV (stretch 8) |
| slicer offset before trim, worse slicer, 30 samples | mean -2.1 mV, sigma 8.7 mV, -16.75 to +15.25 mV | | | reported |
| tx_clkgen phase spacing error (benches/tx_clkgen.sp) | 1.9 ps | 2.9 ps | 1.6 ps | 15 ps budget |
| tx_serializer errors in 64 bits, window setup margin (benches/tx_serializer.sp) | 0, 289 ps | 0, 203 ps | 0, 348 ps | |
| tx_serializer setup and hold its flops need, worse half (d4..d7), 15 ps resolution | 73.6, 16.6 ps | 87.9, 32.0 ps | 56.7, 16.5 ps | 0.3 ns and 0.1 ns in flow/constraint.sdc |
| gr_driver source resistance (benches/gr_driver_pulse.sp) | 50.1 Ω | 58.0 Ω | 45.4 Ω | |
| gr_driver droop at mid-UI, long route | 7.1 mV | 5.3 mV | 8.9 mV | 8 mV planned |

The slicer, delay and clock-path rows come from the sign-off run above (the slicer extracted, the delay line and clock path on the schematic, the 30 fixed-seed mismatch samples at tt of signoff/lane.toml). The delay sweep steps its code within one transient. The other block rows come from `make blocks` on the schematic.

clock_rx at each corner and crossing, from a 50 mV clock at the pad through 50 Ω into its delay_line load (benches/clock_rx.sp in `make blocks` and `make crossed`, schematic):

| corner | gain, pad to squaring stage, 1 GHz | smallest clock that toggles | duty error of ck | delay | energy |
|---|---|---|---|---|---|
| tt | 37.4 | 0.95 mV | 4.2 ps | 176 ps | 0.359 pJ/bit |
| slow | 27.6 | 3.85 mV | 5.1 ps | 260 ps | 0.277 pJ/bit |
| fast | 43.8 | 0.37 mV | 5.7 ps | 119 ps | 0.481 pJ/bit |
| ss, 1.14 V, -40 °C, slow passives | 42.0 | 5.6 mV | 6.7 ps | 248 ps | 0.251 pJ/bit |
| ff, 1.14 V, 125 °C, fast passives | 25.9 | 0.79 mV | 5.9 ps | 152 ps | 0.401 pJ/bit |
| ss, 1.14 V, 125 °C, fast passives | 19.1 | 4.5 mV | 4.4 ps | 239 ps | 0.310 pJ/bit |
| ff, 1.26 V, -40 °C, slow passives | 62.0 | 0.24 mV | 9.4 ps | 135 ps | 0.415 pJ/bit |

The clock path of clock_rx and delay_line (benches/clock_path.sp, schematic) has a duty error of 10.5, 9.4 and 7.9 ps at tt, slow and fast with the full-thermometer line, against 6.9 and 4.7 ps at slow and fast with the segmented one, whose run at the four crossings gave 16.7, 13.5, 11.5 and 8.2 ps in the order of the table (not run again), against 25 ps. The rise at slow and fast is at code 127 and was not traced. Over 30 fixed-seed mismatch samples at tt (benches/clock_duty.sp, row clock_duty_mismatch) it ranges from 0.72 to 35.7 ps in the sign-off run above, and 4 samples exceed 25 ps. ck at clock_rx's output stays within 7.2 ps, and the spread comes from the delay line's inverter chain (see `signoff/pending`, three attempts recorded).

At the crossings of the specification's ranges (`make crossed`, each block testbench run once outside CI, schematic), every block works, with two exceptions in the drawn and extracted slicer (benches/slicer.sp in benches/crossed.toml). rx_retimer's testbench ramps its supplies as the lane does and carries its 128 bits with no error at every crossing.

| crossed corner | fails |
|---|---|
| ss, 1.14 V, -40 °C, slow passives | the slicer decides no 5 mV input before its clock falls, inputs within 12.5 mV of its threshold are not decided, and its trim-range run finds no operating point |
| ff, 1.14 V, 125 °C, fast passives | none (slicer 349 ps for 5 mV, q 358 ps, trim range 85.5 mV) |
| ss, 1.14 V, 125 °C, fast passives | the slicer decides 5 mV in 594 ps, later than the 450 ps planned, as at slow (q 612 ps, trim range 65.0 mV) |
| ff, 1.26 V, -40 °C, slow passives | none (slicer 288 ps for 5 mV, q 305 ps, trim range 92.75 mV) |

The whole lane runs at ss, 1.14 V, -40 °C too (`make lane-cold`, schematic blocks with the extracted slicer, commit 7d8dfde with the 10 ps step). lane_long carried 267 compared bits of 328 simulated with no error, with a pad eye of 103.5 mV and 0.85 UI and the model within 3.0 % and 6.7 % of it, and lane_short 267 bits with no error and a pad eye of 351 mV and 0.90 UI. Each failure is listed in `signoff/pending`.

The 128-code delay sweep (benches/delay_line.sp in benches/crossed.toml, schematic, one run a crossing outside CI) meets the step and range at every crossing:

| crossed corner | largest step | smallest step | range | duty error |
|---|---|---|---|---|
| ss, 1.14 V, -40 °C, slow passives | 12.9 ps | 11.6 ps | 1,563 ps | 13.3 ps |
| ff, 1.14 V, 125 °C, fast passives | 11.9 ps | 10.7 ps | 1,448 ps | 17.8 ps |
| ss, 1.14 V, 125 °C, fast passives | 15.0 ps | 13.6 ps | 1,816 ps | 11.6 ps |
| ff, 1.26 V, -40 °C, slow passives | 9.3 ps | 7.9 ps | 1,086 ps | 9.6 ps |

gr_driver's testbench reads its droop 467.5 ps after the drive window opens, about 16 ps before the middle of the bit, because the window is shorter than the 500 ps slot. At the middle of the bit the droop is 9.4, 7.4 and 5.6 mV at fast, tt and slow, against the 8.9, 7.1 and 5.3 mV printed. Five capacitor squares of 72 µm in place of four of 74.16 µm (38.9 pF) bring it to 8.0 mV at fast, but need 0.104 mm² of MIM per driver against the 0.09 mm² planned and were not kept (see `signoff/pending`).

The counting of benches/rx_retimer.sp and benches/rx_demux.sp is tested in tests/test_receiver_benches.py on stand-in cells with known delays, with planted swaps, inversions and a skipped flop in tests/faults/, and a level or measure that is not found now fails the testbench.

The logic's benches run 45 cases: 35 of lane_logic around the behavioural link (two of them write the duty register at -16, -1, 0 and +15, while busy, and with values on the unused upper bits), 3 of lane_logic for the flow's needs and 7 of lane_prbs_check alone. In the sign-off run of 335f542 the logic bench reported 0 failures, 0 outputs unknown after reset, and 2 calibration cases that ended in a flagged time-out (trim beyond range on each slicer).

![eye, long route, tt](doc/plots/eye_long_tt.png) ![eye, long route, slow](doc/plots/eye_long_slow.png) ![eye, short route, tt](doc/plots/eye_short_tt.png)

The eye plots are made by `python -m lullground.eyeplot` from the records of the lane runs of the sign-off run of 14128b8, whose lane figures equal those above (bits 40 to 299 at the pad, 39 to 299 at slow). The red lines mark where the even slicer (solid) and the odd slicer (dashed) sample at the trained code, from ck's crossings in the same record plus the slicer's sampling delay that the lane bench measured, placed on the bit boundaries of the pad.

![eye, long route, fast](doc/plots/eye_long_fast.png)

The eye at fast is made the same way by `make eye-long-fast` from the lane_long run at fast of the whole sign-off run of 91f0b10 (bits 37 to 299, trained code 101).

The model's long runs (`make model-long`, benches/model_long.toml, run once at commit a557249 outside CI) carry 1,048,576 PRBS7 bits bit by bit on each corner's pulses: the victim's pulse superposed on PRBS7 and the aggressor's on PRBS9 at its worst phase, sampled once a bit with a seeded dual-Dirac DJ of 0.1 UI peak to peak, a Gaussian RJ of 2.5 ps rms and 1 mV rms of noise, against a threshold moved by +15 mV and by -15 mV. The pulses come from the schematic blocks with the extracted slicer, and each run trains the RTL on its own model as the model bench does. These are model estimates.

| long run of the model, 1,048,576 bits each | long tt | long slow | long fast | short tt |
|---|---|---|---|---|
| trained code, phase after launch | 117, 1,077 ps | 28, 1,246 ps | 101, 979 ps | 60, 760 ps |
| errors at the trained code, +15 / -15 mV | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| errors at the best phase, +15 / -15 mV | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| error rate, upper bound at 95% confidence (3/N) | 2.9e-6 | 2.9e-6 | 2.9e-6 | 2.9e-6 |
| opening at 1e-12 at the trained code (extrapolated) | 22.5 mV | 19.7 mV | 17.2 mV | 315 mV |
| opening at 1e-12 at the best phase (extrapolated) | 23.7 mV | 22.2 mV | 20.3 mV | 322 mV |

A million PRBS7 bits do not reach the worst pattern of the peak-distortion eye, so the counts bound the error rate only near 1e-6, and the rate at 1e-12 comes from the extrapolation alone. On the slow pulse, counts of 2^18 bits at fixed phases find no error from 1,050 to 1,307 ps after launch, wider than the 1,095 to 1,311 ps where the model's bathtub stays under 1e-3.

![bathtub, long route, slow](doc/plots/bathtub_long_slow.png)

The bathtub (`python -m lullground.bathtubplot`) is the model's extrapolated error rate against the sampling phase at slow, on the pulse of the lane_long run at slow of the sign-off run of 91f0b10, with the edges of that run's transistor eye at the pad (0.834 UI apart), the lane's sampling instant at code 28 and the counted points of the long run.

![training trace](doc/plots/training_trace.png)

The training trace (`make training-trace`) is one training of lane_logic in Icarus on the model of lane_long at slow, from the link parameters and pulse of the same run: the trims settle at -1 and -1 within 0.38 µs, the zero-threshold sweep and the margin search at h = 16, 24, 20, 18 and 19 follow, and training centres at code 28 with h = 18 at 158.8 µs.

The logic goes through the PDK's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) by `python -m lullground.flow`, the command bench `flow` of signoff/lane.toml. The flow repairs against the slow and fast Liberty together, and the bench then times the routed design once with each Liberty alone on the flow's own OpenRCX extraction, with a 5% derate. The figures below are from `signoff sim signoff/lane.toml flow` on commit 6055878 (standard cells, routed layout with OpenRCX extraction).

| flow figure | value | limit |
|---|---|---|
| detailed-route violations | 0 | 0 |
| antenna violations after routing | 0 (3 diodes inserted by the flow) | 0 |
| worst setup and hold slack, slow Liberty (1.08 V, 125 °C) | +0.105 ns, +0.224 ns | 0 |
| worst setup and hold slack, fast Liberty (1.32 V, -40 °C) | +1.000 ns, +0.065 ns | 0 |
| cells, of which flops | 4,678, 649 | |
| cell area, die | 79,333 µm² (45% of the core), 456.4 µm × 456.4 µm | |
| run time | about 12 minutes wall and 21 CPU minutes on 2 threads | |

With the duty register added, the flow bench of the CI run of 335f542 gave 0 route and 0 antenna violations, setup and hold slack of +0.230 and +0.155 ns with the slow Liberty and +0.997 and +0.060 ns with the fast Liberty. The cell count and area above were not read again.

The PDK's extraction rules hold one nominal model, so both corners are timed on the same parasitics. With every RC scaled by 1.11 at slow the setup slack is 0.048 ns, and scaled by 0.89 at fast the hold slack is 0.065 ns (not part of the bench). The PDK's slow and fast Liberty are at 1.08 V and 1.32 V, wider than the specified 1.14 V to 1.26 V.

![logic layout](doc/plots/logic_layout.png)

## Running

The project needs ngspice 45, the ihp-sg13g2 PDK under `$PDK_ROOT`, Python 3 with `venv`, Icarus Verilog 13, Yosys with read_slang, Verilator, KLayout, Magic, Netgen, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the lane at one corner:

    make lane-long CORNER=tt

Run the unit tests and the whole sign-off, as CI does:

    make check

On a fresh clone, `make lane-long CORNER=tt` creates the Python environment in `.venv` from requirements.txt, draws the slicer into build/layout/slicer.gds and runs `signoff sim signoff/lane.toml lane_long --corner tt`. Every target that runs a bench builds those two first, and tests/test_make_targets.py checks it from the make database. The slicer is drawn again only when its layout script is newer than its GDS, and `make slicer-layout` redraws it unconditionally.

`make check` draws the slicer when it is not drawn yet, runs `pytest` on `tests/` beside `signoff run signoff/slicer.toml` (the drawn slicer), then runs `signoff run signoff/lane.toml`, and prints the open items and the start of each stage. On 8 cores a whole run on a fresh clone of commit 335f542 took 113 minutes (6,762 s), on a machine that also ran the regulated path's block simulations and a lane run with supply noise: 1 minute for the Python environment, 37.6 minutes for the 611 unit tests beside the slicer's sign-off (which took 21 minutes), 62 minutes for the lane configuration's rows, which include the flow bench, and 12 minutes for its four planted faults. Its lane figures equal those of the run of 2289a88 above. The run of 2289a88 took 61 minutes (3,652 s) on a machine that also ran a release run. CI runs `bash .ci/run`, which installs what it needs and calls `make check`.

| target | what it runs |
|---|---|
| `make lane-long CORNER=slow` | the long-route lane bench at one corner (lane-short likewise) |
| `make model CORNER=slow` | the model bench at one corner |
| `make logic` | the cocotb bench of the logic |
| `make synth` | the Yosys synthesis test of the logic |
| `make blocks` | every block testbench at tt, slow and fast (benches/blocks.toml) |
| `make crossed` | every block testbench at the crossed corners (benches/crossed.toml), outside CI |
| `make lane-cold` | lane_long and lane_short at ss, 1.14 V, -40 °C (benches/crossed.toml), outside CI |
| `make step-study` | the lane and pulse decks at several time steps against a 5 ps reference, at slow (benches/step_study.toml) |
| `make slicer-layout` | draws the slicer into build/layout/slicer.gds |
| `make slicer-plot` | the layout's picture, doc/plots/slicer_layout.png |
| `make flow` | the logic through the stock OpenROAD flow into build/flow, with the flow bench's figures |
| `make logic-plot` | the routed logic's picture, doc/plots/logic_layout.png, after `make flow` |
| `make model-long` | the model's long runs at tt, slow and fast on the long route and at tt on the short route (benches/model_long.toml), outside CI |
| `make datasheet RUN=... RUN_NAME=...` | doc/datasheet.rst from the reports of a sign-off run (with LONG_RUN and FLOW_RUN for the long runs and a flow run) |
| `make eye-long-fast`, `make training-trace` | the eye at fast and the training trace from a sign-off run's records |
| `make regulated` | the receive clock path on its regulated supply, on its own benches at every corner and crossing (benches/regulated.toml), outside CI |
| `make lane-noise` | lane_long at tt with seeded noise on the receive clock path's two supplies (benches/supply_noise.toml), outside CI |

## Contents

| folder | content |
|---|---|
| circuits/ | one transistor subcircuit per block, sizes explained beside each device; circuits/regulated holds the receive clock path on its regulated supply, not yet in the lane |
| benches/ | channel models, the lane's top level, the block testbenches (plain ngspice decks) and the configurations of the block and crossed-corner runs; benches/regulated holds the testbenches of the regulated clock path |
| logic/ | the lane's logic in synthesisable SystemVerilog, one module a file |
| flow/ | the OpenROAD flow's configuration, constraints and scripts for the logic |
| layout/ | the slicer's layout script and its plot script (KLayout) |
| lullground/ | channel generator, PRBS, waveform reader, eye, bit and energy measurement, the budget model and its block runs, the behavioural link, the logic bench and the lane bench |
| signoff/ | the locked limits, the sign-off configurations of the lane and the drawn slicer, and the list of open items |
| tests/ | unit tests, the cocotb bench (tests/logic), test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | datasheet (generated), design review, design notes and plots |

## Blocks

| cell | function | ports |
|---|---|---|
| tx_clkgen | ring of four latches on the 2 GHz bench clock, eight 500 MHz phases 250 ps apart and a 250 MHz word clock | ck2g ph0..ph7 ck250 vdd vss |
| tx_serializer | eight 250 Mb/s streams into four 500 Mb/s streams, each retimed to its capacitor's phase, in static custom flops | d0..d7 ph0..ph7 ck250 s0..s3 vdd vss |
| gr_driver | four flying 33 pF capacitors in rotation, each driving the pad for one bit through rppd | s0..s3 p0..p3 en pad vswing vdd vss |
| pad_esd | the PDK's ESD diodes and the pad metal, 200 fF at 0 V | pad vdd vss |
| rx_term | 68 Ω rppd to ground behind an NMOS switch | pad en vss |
| slicer | PMOS-input StrongARM against ground, 6-bit signed-magnitude capacitive trim on both integration nodes, exclusive set and reset into a set-reset latch | in ref ck t0..t5 q qb vdd vss |
| clock_rx | 1 GHz clock receiver of three AC-coupled split-gate inverters and a self-biased squaring inverter, with no cross-coupled pair | pad ck ckb vdd vss |
| delay_line | inverter chain with 127 switched MOS load units, each on its own line, 128 codes, complementary outputs | a y yb vdd vss th0..th126 |
| rx_retimer | four static flops that capture each slicer's result a whole clock period after its decision and bring both onto the rising edge of ck | qe qeb qo qob ck ckb re ro vdd vss |
| rx_demux | two 1:4 demultiplexers with their dividers behind their own clock buffer | re ro ck q0..q7 ck250 vdd vss |

The slicer's PMOS tail turns on when ck rises, the input pair integrates onto xi and xr, which rest at ground, and the latch regenerates outi and outr from those nodes. Each trim unit is an NMOS gate on xi or xr whose channel is the output of a NAND of its magnitude bit and its side's sign bit, so the NMOS switches sit on the ground side and never on the rising node, and an unselected unit's channel is held at vdd, where it neither inverts nor keeps charge from an earlier code. set_n falls only with outr high and outi low and reset_n only the other way round, so the set-reset latch is never set and reset at once and holds q while the slicer resets. The slicer is drawn by `layout/slicer.py` with the PDK's PCells (27.3 µm by 42.5 µm, 1,158 µm², 85 MOS devices), with the input pair, the latch and the resets in ABBA order and mirrored trim arrays. It passes DRC and LVS in `signoff run signoff/slicer.toml`, and every bench of `signoff/lane.toml` simulates the extracted slicer. The slicer bench times a decision where outr - outi reaches half the supply in the direction of the input, because both latch outputs rise together to about 0.58 V at slow before they regenerate, and one output passing half the supply times that common mode. On that figure the extracted slicer decides 5 mV at slow about 600 ps after ck, later than the 450 ps planned, and its q settles 616 ps after ck against 550 ps planned (see the block table and `signoff/pending`). The cell's own clock inverter holds the latch in evaluation about 100 ps after ck falls, so inputs down to 0.125 mV still reach q, and rx_retimer captures q a period later. The receiver timing is as follows. rx_retimer's flops E1 and E2 take qe on two successive rising edges of ck, O1 takes qo on the next falling edge and O2 moves it onto the rising edge, so at each rising edge re holds the even bit sampled two periods earlier and ro the odd bit sampled half a period after it. rx_demux takes re and ro on the falling edge of its own buffered clock.

clock_rx takes the forwarded clock, about ±50 mV at the long route's pad, to full-swing ck and ckb. Each of its three gain stages is an inverter whose NMOS and PMOS gates are coupled from the previous node through their own cap_cmim. The NMOS gate is biased through rppd from the stage's own output and the PMOS gate through rppd from a diode-connected PMOS mirror, so each stage carries four times the mirror's current. At ss, 1.14 V, -40 °C Vtn and |Vtp| add up to about 1.21 V, more than the supply, and a plain self-biased inverter there sits in weak inversion with a gain of about 1 at 1 GHz. With the two gates biased apart, both devices stay in strong inversion at every corner. A self-biased inverter, AC-coupled from the third stage, is the squaring point, and two inverter paths (one through a transmission gate) give ck and ckb. Every stage ahead of the squaring point is AC-coupled, so no stage's offset moves the crossings, and no cross-coupled pair holds the clock as a hysteresis latch.

![slicer layout](doc/plots/slicer_layout.png)

The delay line has a complementary output yb beside y, because the odd slicer samples on the falling edge of the delayed clock and both slicers take their clock through the same internal buffer. The logic drives the 127 unit lines as a full thermometer, so line k is high while the code is above k and every step of the code changes exactly one line. Unit k sits on node pair k mod 16 of the chain, which spreads each sixteen codes over the whole chain. The supplies come ahead of the unit lines in the port list, because ngspice reads a net named like a parameter (vdd) as that parameter from the hundredth node of an instance line on.

The slicer trim code t5..t0 is signed magnitude. t5 = 1 raises the input threshold, so a slicer that decides one at too low an input is trimmed with t5 = 1.

## Regulated receive clock path

The lane's receive clock path (clock_rx and delay_line) runs from the raw supply, and its phase moves 30 to 54 ps for a 10 mV step of vdd. Its replacement is built in circuits/regulated as cells of its own and judged by benches/regulated.toml (`make regulated`, outside CI). It is not yet in the lane, because it does not yet meet its rows, so the lane deck and signoff/lane.toml keep the signed-off path and every lane figure above comes from it. The open rows are listed in `signoff/pending`.

| cell | function | ports |
|---|---|---|
| clock_supply | two rails, vclk_rx for clock_rx and vclk_line for the delay line and the corrector, each a current-mirror regulator with a PMOS-input preamplifier and 43 pF of MIM, from a cascoded beta-multiplier reference; iref sinks its reference current from clock_rx's bias diode | vclk_rx vclk_line iref vdd_rx vdd_line vss |
| clock_rx | the receiver above on vclk_rx, biased from iref (mirror ratio 3.2), with a squelch that holds ck and ckb high while the pad clock is small | pad ck ckb iref vdd vss |
| delay_line | 32 loaded inverters with 127 units of a 1.18 µm square MIM capacitor behind an NMOS switch on its own code line, single output z | a z vdd vss th0..th126 |
| duty_corrector | the falling edge of y moved against its rising edge by a two's complement code d4..d0 through binary PMOS capacitor units on a second chain, which a multiplexer selects for the falling edge only, then y and yb | a y yb d0..d4 vdd vss |

The figures in this section come from single runs of the benches named, on the cells as committed in 42fd16a, outside CI, and all are from the schematic. The code lines reach a load unit only at its switch's gate, so the logic's level moves the phase at code 127 by +0.28, +0.68 and +0.14 ps per 10 mV at tt, slow and fast (schematic, a 1.0 V bench rail), against +9 to +18 ps with the lane's MOS loads.

| clock_supply (benches/regulated/clock_supply.sp, schematic) | tt | slow | fast | ss, 1.14 V, -40 °C | ff, 1.14 V, 125 °C | ss, 125 °C, fast passives | ff, 1.26 V, -40 °C, slow passives |
|---|---|---|---|---|---|---|---|
| vclk_rx, vclk_line | 0.871, 0.877 V | 0.925, 0.934 V | 0.820, 0.824 V | 0.948, 0.955 V | 0.821, 0.828 V | 0.981, 0.988 V | 0.784, 0.789 V |
| rail change for +10 mV of both input supplies, rx and line | 0.86, 0.77 mV | 3.11, 2.88 mV | 0.47, 0.43 mV | 2.94, 2.33 mV | 1.25, 1.07 mV | 5.00, 4.72 mV | 0.12, 0.57 mV |
| rails within 0.5 mV after a 1 ns ramp (15 ns required) | 43.5 ns | 51.5 ns | 47.5 ns | 52.5 ns | 51.5 ns | 53.5 ns | 54.5 ns |
| iref | 32.9 µA | 39.3 µA | 29.7 µA | 19.5 µA | 54.2 µA | 51.0 µA | 22.7 µA |
| quiescent current from vdd_rx | 345 µA | 379 µA | 352 µA | 169 µA | 605 µA | 464 µA | 284 µA |

The bench steps the supplies at 60 ns, while the rails at the slow corners still creep, so its rail changes there exceed the DC changes of the same cell with resistive loads (1.54 and 1.65 mV at slow, 3.05 and 3.14 mV at ss, 125 °C with fast passives).

| clock_rx on clock_supply (benches/regulated/clock_rx.sp, schematic) | tt | slow | fast | ss, 1.14 V, -40 °C | ff, 1.14 V, 125 °C | ss, 125 °C, fast passives | ff, 1.26 V, -40 °C, slow passives |
|---|---|---|---|---|---|---|---|
| gain, pad to squaring stage, 1 GHz (20 required) | 27.0 | 30.5 | 22.9 | 25.5 | 21.9 | 26.2 | 24.8 |
| duty error of ck, skew of ckb | 25.7, 6.2 ps | 14.4, 2.7 ps | 28.8, 14.1 ps | 27.3, 6.0 ps | 9.9, 4.6 ps | 12.8, 4.3 ps | 42.1, 19.0 ps |
| largest pad clock held, smallest passed | 15.5, 16.25 mV | 11.0, 11.75 mV | 20.75, 21.5 mV | 23.75, 24.5 mV | 10.25, 11.0 mV | 10.25, 11.0 mV | 20.75, 21.5 mV |
| edges of ck and ckb with a 6 mV 1 GHz sine at the pad | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| squelch release after a 50 mV clock starts | 4.26 ns | 6.28 ns | 3.30 ns | 5.35 ns | 6.12 ns | 5.40 ns | 4.36 ns |

`make lane-noise` ran lane_long at tt on the lane's present, unregulated path with seeded noise of 10 mV peak to peak and a 1 ns correlation time (a first-order low-pass at 159 MHz of Gaussian samples every 50 ps, seed 7 on vdd_clock_rx and 8 on vdd_delay, from 22 ns on), at commit 335f542. The bench counted no bits, because ck's phase kept moving by more than 5 ps until 165.7 ns of its 170 ns run, so the errors under noise are not known. Its other figures were a pad eye of 96.2 mV and 0.858 UI, trained code 117 and a median sampling instant 0.56 ps before the model's phase. The run simulated 328 bits with 1,882 MOS devices at 6.0 CPU s a bit.

The squelch's band lies between 10 and 25 mV at every corner, but on the lowered rails the duty error of ck grew to 10 to 42 ps, against 4 to 10 ps on the raw supply, and it follows the edge rate at the pad. The duty corrector, driven by the delay line at code 0 on vclk_line from clock_supply (benches/regulated/duty_corrector.sp at tt), moves y's high time by +66.1 and -79.1 ps in steps of 3.0 to 5.49 ps, with 7.9 ps of duty error at code 0. The delay line's 128-code sweep on clock_supply finds no figure yet, because the line rail falls through the sweep, and the clock path from the pad to y had not settled in benches/regulated/clock_path.sp when its supply step was measured (see `signoff/pending` and the design notes).

## Logic

The logic in logic/ runs at 125 MHz on a 16-bit word, with a 16:8 stage at 250 MHz into tx_serializer and an 8:16 stage from rx_demux. Both 250 MHz clocks come from the analog blocks (ck250 of tx_clkgen and of rx_demux), and each side makes its word rate with an enable that is high in every other cycle. The sequencer is on the receive side, and the transmitter follows its mode through two-flop synchronisers. tx_serializer takes d0..d3 on the falling edge of ck250 and d4..d7 on the next rising edge, so the 16:8 stage launches d0..d3 on the rising edge and d4..d7 on the falling edge, half a period before the edge that takes each half. Each clock domain releases its reset through its own two-flop synchroniser (asserted at once, released on the second edge of that domain's clock). A watchdog on the transmit clock sets a status bit when the receive clock has not toggled for 16 transmit cycles, and the bit comes straight from a transmit-domain flop, so it can be read with the receive clock stopped. `make synth` maps the logic onto the PDK's standard cells with Yosys and fails on any latch or error.

The flow's constraints are in flow/constraint.sdc. Both 250 MHz clocks are constrained at 4 ns, which also covers the 125 MHz word rate, an enable on each of them. tx_d_o[3:0] are timed against the falling edge and tx_d_o[7:4] against the rising edge of clk_tx_i, with 0.3 ns of setup and 0.1 ns of hold for tx_serializer's flops. rx_q_i arrives 0.5 to 1.0 ns after the falling edge of clk_rx_i, because rx_demux's q changes about 0.7 ns after that edge in its schematic testbench at slow and fast. The trims, the delay lines, the termination and the driver enable are levels held for many words and need only settle within one period. The two clocks are asynchronous, and every crossing (the synchronisers' first flops and status bit 6, read from a transmit-domain flop) is bounded to one period, so the gray-coded mode bits arrive within a cycle of each other. Recovery and removal are timed from the synchronised resets.

| register | address | width | function |
|---|---|---|---|
| route | 0 | 1 | 0 short, 1 long; a change retrains |
| tx_en | 1 | 1 | data driver enable; the clock driver always runs |
| trim_even, trim_odd | 2, 3 | 6 each | trimmed slicer codes; the slicers carry the trimmed code ± h during the margin search |
| dly | 4 | 7 | delay code on the line; a write walks there one code a word |
| status | 5 | 8 | bit 0 and 1 trim time-out (even, odd), 2 sweep time-out, 3 aligned, 4 trained, 5 narrow eye, 6 receive clock stopped, 7 a slicer's threshold saturated |
| errors | 6 | 16 | saturating count of words that fail the PRBS7 check from the first cycle of mission, while the aligner still passes marker words, so the marker's hand-over leaves a few counts after every training (5 in a cocotb run on the typical long route); a write clears it and must precede a reading |
| control | 7 | 1 | writing 1 to bit 0 starts training again; bit 0 reads busy |
| margin | 8 | 5 | vertical margin h that training found, in trim steps |
| window | 9 | 4 | narrowest run accepted at ±h, in delay codes, 6 after reset |
| duty | 10 | 5 | duty corrector code, two's complement from -16 to +15 on duty_o[4:0], read sign extended, 0 after reset; training does not set it yet |

Addresses 11 to 15 read 0. Writes to trim_even, trim_odd, dly and duty are ignored while training is busy.

After reset or a change of route the sequencer trims each slicer with the data driver off and the termination on, so both slicer inputs rest at ground, and searches the code at which ones and zeros are equally likely. A trim that reaches either end of its range without a crossing ends training with its time-out bit set, before the phase's limit. The sweep then steps the delay code over all 128 codes with PRBS7 running. After each change it drops four words (a change may take about 27 ns to reach the logic's input, against 8 to 20 ns for the transistor path) and scores the code with a self-synchronising PRBS7 check of the rebuilt serial stream. A run of seven or more zeros is an error, the checker seeds only from a word holding a one, and a one-bit slip of PRBS phase between adjacent passing codes is an eye edge. A passing run needs a failing code or a slip on each side, and code 127 is never joined to code 0. A sweep in which every code passes without a slip, or no run is bounded, ends in the sweep time-out.

The eye is lopsided, so training does not centre on the middle of the run that passes at the zero threshold. It sweeps again with both slicers' thresholds raised by h trim steps about their trimmed codes and then lowered by h, and a code counts only where it passed both. h is searched one bit at a time from 16 down to 1 and kept where the widest bounded run at ±h is at least `window` codes wide. The lane and model benches set the window from the corner's measured delay step, so that it spans the 85.2 ps of total jitter at 1e-12 (0.1 UI of DJ and 2 × 7.03 × 2.5 ps of RJ). Training centres on that run, stores h in the margin register and restores the trimmed codes. A threshold that would pass ±31 stops there, sets the saturated bit, and the search goes on, since the other side still narrows the run. If even h = 1 leaves a run narrower than the window, training centres on the zero-threshold run and sets the narrow-eye bit. Every change of the delay code walks one code a word (lane_delay_walk), at the start and end of each sweep, between sweeps and on a register write, and a sweep counts its dropped words only after the line has arrived. The transmitter then sends the 0x00FF word marker, whose 16 rotations all differ, the aligner finds the word boundary, and mission words flow. Each phase has a limit in words that covers its longest search.

Trained codes hold only at the temperature and supply at which training ran. The receive clock path (clock_rx and delay_line, 2.0 to 3.9 ns of CMOS on the raw supply) has no matching delay in the data path, and a 10 mV rise of every supply moves it by -30 to -54 ps at the trained codes of tt, slow and fast (schematic runs of the clock path recorded in the design review). Codes trained at 27 °C and 1.2 V and held at 125 °C and 1.14 V make the lane sample the neighbouring bit, so every word slips by one bit, and once the sample lies in that bit the self-synchronising PRBS7 check passes the slipped stream without a count. No lane run holds its codes across a change of temperature or supply, so the lane is retrained by a write of 1 to bit 0 of control after any change of either. A retraining repeats the whole sequence from the trims, and the training at slow in the training trace above ended 158.8 µs after it began.

The cocotb bench in tests/logic closes both loops around the behavioural link of lullground/link.py. The link superposes the corner's pulses on the bits sent, samples at phase0 + code × step of the clock path, and decides with each slicer's offset against its trim code, with the transistor path's latency. The expected trained code is the centre of the widest run at the margin that the link's own ±h search finds on its worst and best readings of noise and crosstalk. Its cases are the trim at +30 and -30 mV on each slicer, an offset beyond the trim range on each slicer, the nearer trim code under noise, the data driver disabled, a passing window that straddles code 0, the short route with a crossing between two codes, single-code eyes at 8 to 20 ns of latency, a lopsided eye like the slow corner's that must train within two codes of the model's best phase, the short route's tall eye (h reaches 31), a narrow eye, slicers trimmed to -12 and +20 that must centre within a code of the same eye without offset, word alignment from each of the 16 starting rotations, route changes during training, in the middle of a sweep and in the middle of the margin search, and a reset test that reads every register address. Every case fails on an unknown output after reset and on a delay code that moves by more than one code between words. Three cases of lane_logic check the half-period launch, the reset synchronisers and the watchdog, and a unit bench with lane_prbs_check as its toplevel checks that all-zero and all-one words fail, PRBS7 words pass, a one-bit slip recovers within seven bits, and an all-zero mission stream counts errors. `python -m lullground.logic_bench` runs them in up to four Icarus processes and is the command bench `logic`, which prints failures, reset_unknown and timeouts_flagged (the figures logic.failures, logic.reset_unknown and logic.timeouts_flagged of the sign-off rows, the last counting the two trim-range cases) and lists each failed case.

## Budget model

lullground/model.py runs peak-distortion analysis on the victim's pulse (the worst ones and zeros picked cursor by cursor at each phase), takes the aggressor's peak-distortion sum as crosstalk, shifts the eye's edges by dual-Dirac jitter (DJ plus 2 Q(BER) times RJ), and subtracts the bounded terms (offset, crosstalk, Q times the noise and the slicer's unresolved band) from both inner levels. lullground/blocks.py makes its pulses at the corner: the transistor transmitter (tx_clkgen, tx_serializer and the data gr_driver, with the clock driver's window gates as the load on the odd phases) sends a lone one and then all zeros through the channel to a pad with pad_esd, rx_term and two slicers, and the pulse is half the difference (model.victim_pulse, a pure function tested on records of known levels). The model bench records 71 UI after the launch edge and the lane benches 101 UI, because their superposition and training sum the record as it is. The cursor sums add the geometric remainder of a fit to the record's last 30 UI, since the post-cursors decay with a time constant of about 35 UI, and the model bench prints it as tail_mv. If the short run that predicts tx_clkgen's word-clock phase disagrees with the pulse runs, as it did at ss, 1.14 V, -40 °C, both pulse runs are made again at the phase that the all-zeros run showed. The aggressor's far-end pulse comes from a run of its own with the victim's driver holding a zero, and the slicer's band from a bisection of its input with a 1 GHz clock. The pulse files carry their corner, route, time step, UI and sample count, and a truncated or garbled file is refused. `python -m lullground.lane model` is the model bench.

The model prints its opening at two phases, each in seconds after the launch edge of the sampled bit. The best phase is where the jittered eye is tallest, and the specification's rows model_opening_height and model_opening_width are taken there. The trained phase is where the lane samples: the model bench also measures the slicer's threshold, trim step and sampling delay and the clock path's phase and step, trains the RTL on its own model in Icarus (`python -m lullground.train`) and prints the opening at the trained code (model.opening_trained_mv, at least 10 mV at slow) and the distance from the trained phase to the nearer edge of the opening (model.opening_trained_ui, at least 0.1 UI at slow, half the specification's width). The phase of delay code c is the clock path's phase at code 0 plus c times its step, taken modulo one UI onto the eye (model.opening_at). The edges of the opening are where both levels clear 0 V by the bounded terms, each moved inwards by half the total jitter, as for the opening's width. At every corner the tallest phase lies only about 0.05 UI from the late edge of the opening, so the margin search, which centres between the edges at ±h, gives the larger distance.

## Lane bench

`python -m lullground.lane long|short` is the command bench of `lane_long` and `lane_short`. It reads the corner's model header and the blocks' netlist from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and runs in `$SIGNOFF_DIR`. At its corner it first measures what the link needs: the slicer's threshold, trim step and sampling delay, the clock path's phase and delay step, and the victim and aggressor pulses. It trains the RTL on that link in Icarus (`python -m lullground.train`, with the window register set from the delay step), then runs the whole transistor lane with the trained trim codes and the trained code's 127 unit lines. Eight PRBS7 streams (serial bit 8n+k on dk) and the 2 GHz clock come from bench sources with 50 Ω source resistance and 50 ps edges, and every static control comes through 1 kΩ. On the long route a neighbouring lane is a bench source running PRBS9 at the same levels into the coupled aggressor line, whose far end has its own rx_term and pad_esd. Every net between blocks carries an estimated wire capacitance. The capture register of the logic is reduced to the gate load that its flops present. The bench counts received bits on the receive word clock's own edges, searches the latency on both sides, compares at least 254 bits after settling, and prints errors, bits compared, the PRBS7 eye at the receiver pad with its centre against 0 V, the model's eye on the same bits, and the energy per bit of each supply group over two whole PRBS7 periods. It also prints the model's opening at its trained code from its own pulse, and its own sampling instant at that code: the even slicer's clock crossing against the launch of the bit it samples (a rising edge of ph2), modulo one UI, plus the slicer's sampling delay, less the model's phase for that code (lane_long.phase_error_ps, within 10 ps either way at every corner, the centring budget). The slicer's sampling delay is measured by stepping a 100 mV data step across its clock edge and bisecting the step's place for the flip of the decision, and the clock path's step is fitted over codes 0, 42 and 127 of one run, the delay at code 127 unwrapped against the line through the first two, because that step is more than one clock period at slow.

| supply group | blocks |
|---|---|
| data path | tx_clkgen, tx_serializer, data gr_driver with its swing rail, pad_esd, rx_term, both slicers, rx_retimer, rx_demux |
| clock driver | clock gr_driver with its swing rail |
| clock receiver | clock_rx |
| delay line | delay_line |

The capture register has its own supply and is not counted.

## Channels

The channels are the project's own RLGC ladders, generated by `python -m lullground.channel --write benches`, with skin-effect and dielectric branches. No compliance with any standard is claimed.

| channel | length | loss at 1 GHz | DC resistance | receiver |
|---|---|---|---|---|
| short | 3 mm | 1.50 dB | 1.5 Ω | open, 200 fF pad |
| long | 25 mm | 6.06 dB (victim, coupled), 6.00 dB (clock copy) | 8 Ω | 68 Ω rppd to ground, 200 fF pad |

Loss is |S21| between 50 Ω ports with both 200 fF pads, from ngspice AC of the ladder (`tests/test_channel.py`). The aggressor's coupling is fitted so that its far-end crosstalk at the victim's receiver pad peaks at 3.0 % of its 200 mV open-circuit level over a whole PRBS9 period, which is a target of the fit, not a measured figure.

![channel loss](doc/plots/channel_loss.png)

## Python packages

numpy, scipy, scikit-rf, matplotlib, pytest and cocotb are installed from PyPI into `.venv` by `make venv`.
