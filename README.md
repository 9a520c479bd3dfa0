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
                               |  (clock)  |                                dly0..dly6
                               +-----------+
```

## Results

All figures below are from the schematic (no block is drawn yet), simulated in ngspice 45 with the PDK's models, junction areas from the PDK's own calculation and the wire loads estimated in the cells. The lane figures come from one run of `lane_long` and one of `lane_short` at the typical corner (`signoff sim signoff/lane.toml lane_long --corner tt`), with the stand-in codes described below. The slow and fast corners are run by `make check` and are listed in `signoff/pending` where they miss.

| figure | long route | short route | limit |
|---|---|---|---|
| PRBS7 errors at 2 Gb/s, typical | 0 in 270 bits | 0 in 276 bits | 0, at least 254 bits |
| eye height at the receiver pad, typical | 98.3 mV | 377 mV | 80 mV at slow (long route) |
| eye width at the receiver pad, typical | 0.85 UI | 0.92 UI | 0.5 UI at slow (long route) |
| data-path energy, swing rail included, typical | 3.07 pJ/bit | 3.00 pJ/bit | 10 pJ/bit (stretch 6) on the long route |
| clock driver with its swing rail, typical | 2.26 pJ/bit | 2.21 pJ/bit | reported |
| clock receiver, typical | 0.063 pJ/bit | 0.060 pJ/bit | reported |
| delay line, typical | 0.28 pJ/bit | 0.30 pJ/bit | reported |

The long route at the other corners, from the same sign-off run:

| corner | errors / bits | pad eye height | pad eye width | data-path energy |
|---|---|---|---|---|
| slow | no bit alignment found (74 errors in 166 bits at the best latency) | 103 mV, read from the run's record | 0.81 UI, read from the run's record | not printed |
| fast | 0 / 274 | 104 mV | 0.85 UI | 3.56 pJ/bit |

At the slow corner the pad eye is open but the received bits are wrong, so the receiver is suspected. It is listed in `signoff/pending`.

A run of a few hundred bits shows that the lane carries data. It proves no low error rate, and ngspice's devices are silent in transient, so no noise is in these runs.

| block figure (testbench, schematic) | typical | slow | fast | limit |
|---|---|---|---|---|
| delay step, largest (benches/delay_line.sp) | 12.2 ps | 15.9 ps | 9.3 ps | 20 ps |
| delay range, code 0 to 127 | 1384 ps | 1818 ps | 1089 ps | 500 ps |
| delay step, smallest | 10.6 ps | 13.8 ps | 8.2 ps | 0 ps (monotonic) |
| slicer offset at code 0, no mismatch (benches/slicer_offset.sp) | -3.7 mV | -1.8 mV | -5.1 mV | |
| slicer trim range, smaller excursion | 78 mV | 57 mV | 95 mV | 50 mV |
| tx_clkgen phase spacing error (benches/tx_clkgen.sp) | 2.1 ps | 1.9 ps | 1.7 ps | 15 ps budget |
| gr_driver source resistance (benches/gr_driver_pulse.sp) | 50.1 Ω | 58.0 Ω | 45.4 Ω | |
| gr_driver droop at mid-UI, long route | 7.1 mV | 5.3 mV | 8.9 mV | 8 mV planned |

![eye, long route](doc/plots/eye_long_tt.png) ![eye, short route](doc/plots/eye_short_tt.png)

The eye plots are made by `python -m lullground.eyeplot` from the typical-corner lane runs above.

## Running

The project needs ngspice 45, the ihp-sg13g2 PDK under `$PDK_ROOT`, Python 3 with `venv`, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Set up the Python environment and run the lane at one corner:

    make venv
    make lane-long CORNER=tt

Run the unit tests and the whole sign-off, as CI does:

    make check

`make check` runs `pytest` on `tests/` and then `signoff run signoff/lane.toml`, and prints the open items. CI runs `bash .ci/run`, which installs what it needs and calls `make check`.

## Contents

| folder | content |
|---|---|
| circuits/ | one transistor subcircuit per block, sizes explained beside each device |
| benches/ | channel models, the lane's top level and the block testbenches (plain ngspice decks) |
| lullground/ | channel generator, PRBS, waveform reader, eye, bit and energy measurement, and the lane bench |
| signoff/ | the locked limits, the sign-off configuration and the list of open items |
| tests/ | unit tests of the measurement and channel code |
| doc/ | design review, design notes and plots |

## Blocks

| cell | function | ports |
|---|---|---|
| tx_clkgen | ring of four latches on the 2 GHz bench clock, eight 500 MHz phases 250 ps apart and a 250 MHz word clock | ck2g ph0..ph7 ck250 vdd vss |
| tx_serializer | eight 250 Mb/s streams into four 500 Mb/s streams, each retimed to its capacitor's phase | d0..d7 ph0..ph7 ck250 s0..s3 vdd vss |
| gr_driver | four flying 33 pF capacitors in rotation, each driving the pad for one bit through rppd | s0..s3 p0..p3 en pad vswing vdd vss |
| pad_esd | the PDK's ESD diodes and the pad metal, 200 fF at 0 V | pad vdd vss |
| rx_term | 68 Ω rppd to ground behind an NMOS switch | pad en vss |
| slicer | PMOS-input double-tail latch against ground with a 6-bit signed capacitive trim and a set-reset output latch | in ref ck t0..t5 q qb vdd vss |
| clock_rx | AC-coupled, self-biased 1 GHz clock receiver | pad ck ckb vdd vss |
| delay_line | inverter chain with switched MOS loads in a segmented thermometer (7 rows of 16 units and 15 fine units), 128 codes, complementary outputs | a y yb dly0..dly6 vdd vss |
| rx_retimer | brings the odd slicer's result onto the even slicer's edge | qe qo ck ckb re ro vdd vss |
| rx_demux | two 1:4 demultiplexers with their dividers | re ro ck q0..q7 ck250 vdd vss |

The delay line has a complementary output yb beside y, because the odd slicer samples on the falling edge of the delayed clock and both slicers take their clock through the same internal buffer.

The slicer trim code t5..t0 is signed magnitude. t5 = 1 raises the input threshold, so a slicer that decides one at too low an input is trimmed with t5 = 1.

## Lane bench

`python -m lullground.lane long|short` is the command bench of `lane_long` and `lane_short`. It reads the corner's model header and the blocks' netlist from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and runs in `$SIGNOFF_DIR`. Eight PRBS7 streams (serial bit 8n+k on dk) and the 2 GHz clock come from bench sources with 50 Ω source resistance and 50 ps edges. On the long route a neighbouring lane is a bench source running PRBS9 at the same levels into the coupled aggressor line. Every block of the lane is a transistor subcircuit. The bench finds the latency once from the first settled bits, compares every bit sent after 25 ns of settling, and prints errors, bits compared, the PRBS7 eye at the receiver pad and the energy per bit of each supply group over two whole PRBS7 periods.

Until the logic trains on the model, the bench sets the codes itself. Each slicer's trim code cancels the offset found at that corner with the testbench of `benches/slicer_offset.sp`, searched at codes 0, +16 and -16, and the delay code is the lowest one that puts the even slicer's decision a whole number of UI after a clock crossing at the pad, which is the middle of a data eye. The clock path's delay is measured at codes 0 and 24 for that. This stand-in is listed in `signoff/pending`.

| supply group | blocks |
|---|---|
| data path | tx_clkgen, tx_serializer, data gr_driver with its swing rail, pad_esd, rx_term, both slicers, rx_retimer, rx_demux |
| clock driver | clock gr_driver with its swing rail |
| clock receiver | clock_rx |
| delay line | delay_line |

The capture register of the logic, which loads rx_demux, has its own supply and is not counted.

## Channels

The channels are the project's own RLGC ladders, generated by `python -m lullground.channel --write benches`, with skin-effect and dielectric branches. No compliance with any standard is claimed.

| channel | length | loss at 1 GHz | DC resistance | receiver |
|---|---|---|---|---|
| short | 3 mm | 1.50 dB | 1.5 Ω | open, 200 fF pad |
| long | 25 mm | 6.06 dB (victim, coupled), 6.00 dB (clock copy) | 8 Ω | 68 Ω rppd to ground, 200 fF pad |

Loss is |S21| between 50 Ω ports with both 200 fF pads, from ngspice AC of the ladder (`tests/test_channel.py`). The aggressor's far-end crosstalk at the victim's receiver pad peaks at 3.0 % of its 200 mV open-circuit level over a whole PRBS9 period.

![channel loss](doc/plots/channel_loss.png)

## Python packages

numpy, scipy, scikit-rf, matplotlib, pytest and cocotb are installed from PyPI into `.venv` by `make venv`.
