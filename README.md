# Two-step 6-bit 40 MS/s ADC core for SKY130

This is a 6-bit, 40 MS/s two-step subranging ADC hard macro on SKY130, for the analog front end of a microcontroller. It converts 1.0 V peak-to-peak differential at a 1.0 V input common mode from a 1.62 to 1.98 V supply over -40 to 85 C. The clock and a 1.0 V differential reference come from outside. One LSB is 15.625 mV.

A bottom-plate-sampled track-and-hold drives the held signal through two nfet_01v8_lvt source followers in deep n-well into a 3-bit coarse flash and a 3-bit fine flash with 2 LSB of overrange on each side. The fine flash has two preamplifier arrays in ping-pong. Each array is auto-zeroed open-loop through cross-coupled reset switches while the other converts, so reset errors do not ripple into the next sample. Gain and offset are trimmed by two 4-bit codes in 0.5 LSB steps.

Every circuit is a hand-written ngspice subcircuit on the PDK's devices, one block a file in `cells/`. The benches in `benches/` are plain ngspice decks. The measurement code (encoder pairing, code statistics, SNDR, the trim procedure) is the Python package `twostep/`.

```
 INP,INN --> track_hold --> source_follower x2 --> VHP,VHN ----+-----------------+
               ^  ^            (replica loop sets VB)          |                 |
 CLK --> clock_generator (phases, array controls, strobes, P)  v                 v
                                              coarse_comparator x7       fine_array A, B
 REFP,REFN --> reference_ladder --- taps 8..56 ----^  + latch x7        (11 preamplifiers each)
   GAIN[3:0] --> trim_decoder -->|  t0..t64, VCMR        |                     | + latch x11 each
   OFFSET[3:0] -> trim_decoder ->|         |             v                     |
                                           +--> switch_matrix <-- coarse_logic  |
                                                  lines r0..r10 --------------> |
 outputs: C[7:1] (coarse register), FA[10:0], FB[10:0] (fine latches), P --> encoder --> D[5:0]
```

## Results

Every figure below comes from one whole run of `make test` (the sign-off run of `signoff/twostep.toml` that CI makes) on the schematic, since no block is drawn yet. Where a row has mismatch draws, the worst draw is given.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| function_tt | at most 1 LSB | 1 LSB (every code one low) | tt | met |
| function | at most 1 LSB | 1, 5, 1 LSB | tt, ss_cold, ff_hot | unmet at ss_cold |
| missing_codes | 0 | 0, 2, 0 | tt, ss_cold, ff_hot | unmet at ss_cold |
| monotonic | 0 down steps | 0, 10, 0 | tt, ss_cold, ff_hot | unmet at ss_cold |
| overrange | at most 1 LSB | 1 in both draws at tt and ff_hot; 2 in one draw at ss_cold, the other timed out | 3 corners, 2 draws each | unmet at ss_cold |
| sndr | at least 34 dB | 37.49 dB | tt | met |
| fine_offset | at most 0.3 LSB | 0.072, 0.176, 0.074 LSB (worst draw) | 5 draws at each corner | met |
| gain_error | within 1 LSB | -2.75 LSB at tt, 1.62 V, -40 C; +1.25 LSB at ss, 85 C; two runs gave no value | every process at 1.62/1.98 V and -40/85 C | unmet |
| offset_error | within 1 LSB | at most 0.5 LSB at the ten measured points; two runs gave no value | as above | unmet |
| power | at most 11 mW | 5.91 mW | tt | met |
| autozero_stability | at least 60 deg | 79.7, 81.4, 78.8 deg (the VB loop is the worst) | tt, ss_cold, ff_hot | met |
| bias_startup | at most 500 ns | 0, 197, 0 ns | tt, ss_cold, ff_hot | met |
| model_match, model_sndr_19m | | not measured | | not built |
| logic_bench, logic_reset, flow_* | | not measured | | not built |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock_edge_separation | at least 0.1 ns | 0.162 | 0.158 | 0.142 |
| encoder_hold | at least 1 ns | 2.48 | 3.53 | 2.00 |
| coarse_load_delay | at most 1.5 ns | 0.91 | 1.45 | 0.66 |
| th_settle | at most 1.6 mV | 0.099 | 0.381 | 0.103 |
| front_end_gain | 0.815 to 0.865 | 0.840 | 0.842 | 0.836 |
| follower_common_mode | at most 30 mV | 7.2 | 12.4 | 7.4 |
| bias_loop_gain | at most 0.9 | 0.596 | 0.588 | 0.606 |
| trim_offset_step_min / max | 0.45 to 0.55 LSB | 0.500 / 0.500 | 0.500 / 0.501 | 0.500 / 0.500 |
| trim_gain_step_min / max | 0.45 to 0.55 LSB | 0.478 / 0.514 | 0.478 / 0.514 | 0.478 / 0.514 |
| trim_offset_range, trim_gain_range | at least 7 LSB | 7.50, 7.45 | 7.51, 7.45 | 7.50, 7.45 |
| trim_switch_ratio | at most 0.1% | 0.070 | 0.080 | 0.082 |
| line_settle | at most 0.1 LSB | 0.0017 | 0.031 | 0.0002 |
| coarse_decisions | 0 | 0 | 0 | 0 |

bias_startup counts from the end of the 1 us supply ramp, when the supply has reached its final value. Every figure above is from the schematic, with estimated wire loads.

Two faults are open (`doc/failures.md`). The code error of one LSB at tt comes from VCMR: the comparators' bootstrapped switches draw charge from VCMR every cycle, and VCMR, a divider tap behind a switch, moves with that load. With VCMR forced from a stiff source in a copy of the convert bench at tt, every code but the first came out right. At ss_cold the fine codes go wrong far from mid-scale, by up to 5 LSB, and forcing VCMR does not cure it there, so its cause is not found yet. The trim drift has not been analysed beyond these two.

Rows that are not met yet, and every part that is not built, stand in `signoff/pending` with their reasons. The encoder, the real-number model, the flow script and the drawn fine array are not built yet, so the rows model_match, logic_bench, logic_reset and flow_* are not measured.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which this project needs and does not provide. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list |
| ngspice 45 | every simulation, one thread a run |
| SKY130 PDK | `$PDK_ROOT/sky130A`, models from `libs.tech/combined` |
| Python 3.11 with pytest | the measurement package and its tests |
| GNU make | the commands below |

## Commands

You run two commands from the project's root on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | simulates the whole converter at typical on 16 samples whose subrange changes every sample and prints each code error and `max_code_error_lsb` |
| `make test` | runs the unit tests of the measurement package, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs the test tools and calls it |

`make clock` and `make ramp` run the clock edge order and the trimmed ramp alone at tt. `signoff sim signoff/twostep.toml BENCH --corner CORNER` runs any bench at one corner (tt, ss_cold or ff_hot).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | single supply for analog and logic |
| INP, INN | input | 1.0 V common mode, 1.0 Vpp differential | signal |
| REFP, REFN | input | 1.25 V and 0.25 V | reference, about 0.5 mA |
| CLK | input | 0 to VDD, 40 MHz, 50% duty | high tracks, low holds |
| GAIN[3:0], OFFSET[3:0] | input | static CMOS, two's complement | trim, 0.5 LSB a step, -8 to +7 |
| C[7:1] | output | CMOS | coarse register, a thermometer of the subrange |
| FA[10:0], FB[10:0] | output | CMOS | fine latches of arrays A and B |
| P | output | CMOS | 1 when array A amplifies; registered on the rising edge of CLK |

## Operation

Cycle k starts at the rising CLK edge. The track-and-hold tracks sample k while CLK is high and holds it while CLK is low. At the next rising edge the coarse latches strobe sample k and, at the same edge, the array that P selects samples it. The coarse register loads about 1 ns later, once that array has connected its capacitors to the lines, and sets the switch matrix. The lines then settle for the rest of the cycle, and the array's latches strobe at the following rising edge. The fine latches hold their decision until about 2 ns after the falling edge.

An encoder clocked on the falling edge of CLK must read C, P and the fine latches of the array that P does not select. It adds the fine count minus 2 to 8 times the coarse count that it registered one falling edge earlier, and clamps the sum to 0 to 63. The output lags its sample by 2.5 cycles, and the first three conversions after power-up are not valid. `twostep.encoder.pair` is this pairing, and every bench that converts uses it.

Comparator thresholds are pseudo-differential: a comparator fires when VHP - VHN exceeds V(tap) - VCMR. +1 on OFFSET raises every threshold by 0.5 LSB (it moves VCMR by half a main ladder segment). +1 on GAIN raises T63 - T1 by 0.5 LSB (fewer graded gain segments in the string). The trim procedure (`twostep.trim`) finds T1 and T63 at 27 C and 1.8 V by two rounds of DC levels and sets both codes against the endpoint gain error (T63 - T1) - 62 LSB and offset error (T63 + T1) / 2.

## Departures from the plan

The reference string is 2.5 kohm (each main segment is eight unit resistors in parallel) instead of 20 kohm, because the eleven lines of one array draw their charge from one region of the ladder at once and a 20 kohm string left 4.3 LSB of line error at ss_cold. The offset trim therefore moves VCMR through taps of its own divider instead of shifting the ladder ends, and the gain switches have REFP and REFN as their common node. The reference supplies about 0.5 mA.

The fine latch strobes end about 2 ns after the falling edge instead of at the next strobe of their array, so that the latch's reset kick lands while the array is in reset.

## Simulation cost

The core has 2,119 MOSFET instances (7,670 devices counting multipliers), against a budget of 1,500. It is over by 619 instances, about 41%. The largest shares are the two fine arrays (460), the 29 latches (435), the seven coarse comparators (273), the two static trim decoders (272), the clock generator (228) and the coarse register with its decode (178).

The ramp bench's log at tt reports 10.8 s of ngspice CPU a clock cycle on one thread (1,832 s for 169 cycles), against a budget of 3 s, with KLU and a 0.5 ns maximum step. Expanding the netlist costs another 110 s or so in the first transient of each run. The whole `make test` run took about 87 minutes on 8 cores, against a budget of 30 minutes. Its nine ramp runs (about 31 to 60 minutes each) and twelve trim runs (about 14 to 40 minutes each) take most of it. One ss_cold ramp run with mismatch reached the bench's 60-minute limit, and one trim run at ss, 1.98 V, -40 C reached its 40-minute limit. At tt, 1.98 V, -40 C the trim bench found T63 below its search range, so that run gave no value either.

## Further documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the run that covers it.
- `doc/failures.md`: every design failure met, with its cause and fix.
