# Two-step 6-bit 40 MS/s ADC core for SKY130

This is a 6-bit, 40 MS/s two-step subranging ADC hard macro on SKY130, for the analog front end of a microcontroller. It converts 1.0 V peak-to-peak differential at a 1.0 V input common mode from a 1.62 to 1.98 V supply over -40 to 85 C. The clock and a 1.0 V differential reference come from outside. One LSB is 15.625 mV.

A bottom-plate-sampled track-and-hold drives the held signal through two nfet_01v8_lvt source followers in deep n-well into a 3-bit coarse flash and a 3-bit fine flash with 2 LSB of overrange on each side. The fine flash has two preamplifier arrays in ping-pong. Each array is auto-zeroed open-loop through cross-coupled reset switches while the other converts, so reset errors do not ripple into the next sample. Every threshold is a ladder tap against VCMR, which a buffer holds under the flashes' switching load. Gain and offset are trimmed by two 4-bit codes in 0.5 LSB steps.

Every circuit is a hand-written ngspice subcircuit on the PDK's devices, one block a file in `cells/`. The benches in `benches/` are plain ngspice decks. The measurement code (encoder pairing, code statistics, SNDR, the trim procedure and the searches that drive the core) is the Python package `twostep/`.

```
 INP,INN --> track_hold --> source_follower x2 --> VHP,VHN ----+-----------------+
               ^  ^            (replica loop sets VB)          |                 |
 CLK --> clock_generator (phases, array controls, strobes, P)  v                 v
                                 coarse_driver --> coarse_comparator x7    fine_array A, B
 REFP,REFN --> reference_ladder --- taps 8..56 ----^  + latch x7        (11 preamplifiers each)
   GAIN[3:0] --> trim_decoder -->|  t0..t64             |                     | + latch x11 each
   OFFSET[3:0] --> tap tree ---> vcmr_buffer --> VCMR    v                     |
                                           +--> switch_matrix <-- coarse_logic  |
                                                  lines r0..r10 --------------> |
 outputs: C[7:1] (coarse register), FA[10:0], FB[10:0] (fine latches), P --> encoder --> D[5:0]
```

## Results

The figures below come from the whole sign-off run (`make test`, as `.ci/run` calls it) of commit 722de00 in a clean clone with an empty HOME, which took 62 minutes on the 8 cores of this machine. Every bench that simulates the converter or a fine array runs both arrays A and B from the merged extraction of the drawn array, and the column From says so. The other blocks are schematics with estimated wire loads. Where a row has mismatch draws, the worst draw is given. The commits after it change the documents, one helper that joins SPICE continuation lines, and the instance count that the command benches print in their logs, and no circuit, bench or figure.

The drawn array alone (`signoff run signoff/fine_array.toml`), last line `SIGNOFF PASS fine_array`:

| Check or row | Limit | Figure | Status |
|---|---|---|---|
| drc (KLayout and Magic, the kit's rules) | no error | no error | met |
| lvs (Magic extraction, netgen) | match | matched | met |
| drawn_residual (fine_block bench, Magic's extraction, no mismatch) | at most 0.3 | 0.2949 LSB at ss_cold; 3 values from 0.1995 to 0.2949 | met |
| fault plate_on_wrong_net | must fail lvs | caught | met |

The specification's rows (`signoff/twostep.toml`), last line `SIGNOFF OPEN twostep`, with every failure on the pending list:

| Row | Limit | Worst figure, where, and the spread over runs | From | Status |
|---|---|---|---|---|
| function_tt | at most 1 | 0 LSB at tt | extracted array | met |
| function | at most 1 | 0 LSB at tt; 3 values from 0 to 0 | extracted array | met |
| missing_codes | at most 0 | 0 at tt; 3 values from 0 to 0 | extracted array | met |
| monotonic | at most 0 | 0 at tt; 3 values from 0 to 0 | extracted array | met |
| overrange | at most 1 | 1 LSB at tt sample 1; 6 values from 1 to 1 | extracted array | met |
| sndr | at least 34 | 37.69 dB at tt | extracted array | met |
| fine_offset | at most 0.3 | 0.3621 LSB at ss_cold sample 2; 15 values from 0.2068 to 0.3621, 3 outside | extracted array | unmet |
| gain_error | at least -1, at most 1 | 0.25 LSB at tt temp=-40 vdd=1.62; 12 values from 0 to 0.25 | extracted array | met |
| offset_error | at least -1, at most 1 | 0.125 LSB at tt temp=85 vdd=1.62; 12 values from 0 to 0.125 | extracted array | met |
| power | at most 11 | 8.07814 mW at tt | extracted array | met |
| autozero_stability | at least 60 | 66.975 deg at ff_hot; 3 values from 66.975 to 70.187 | schematic | met |
| bias_startup | at most 500 | 258.967 ns at ss_cold; 3 values from 0 to 258.97 | extracted array | met |
| model_match |  | not measured |  | not built |
| model_sndr_19m |  | not measured |  | not built |
| logic_bench |  | not measured |  | not built |
| logic_reset |  | not measured |  | not built |
| flow_violations |  | not measured |  | not built |
| flow_slack_slow |  | not measured |  | not built |
| flow_slack_fast |  | not measured |  | not built |

The trim bench finds T1 and T63 by bisection to the middle of a 0.25 LSB bracket, converting a T1 level, a T63 level and a filler at +4.5 LSB in turn, so every T1 level follows a step of about 36 LSB and every T63 level a step of about 62 LSB from the sample before. The gain_error and offset_error figures hold for that input pattern; they were not measured with a slowly varying input.

The project's own rows, from the same run:

| Row | Limit | Worst figure, where, and the spread over runs | From | Status |
|---|---|---|---|---|
| clock_edge_separation | at least 0.1 | 0.1953 ns at ff_hot; 3 values from 0.1953 to 0.3776 | schematic | met |
| encoder_hold | at least 1 | 1.8615 ns at ff_hot; 3 values from 1.8615 to 3.6104 | schematic | met |
| coarse_load_delay | at most 1.5 | 1.3166 ns at ss_cold; 3 values from 0.6051 to 1.3166 | schematic | met |
| th_settle | at most 1.6 | 0.406 mV at ss_cold; 3 values from 0.0999 to 0.406 | schematic | met |
| front_end_gain | at least 0.815, at most 0.865 | 0.835552 at ff_hot; 3 values from 0.83555 to 0.84246 | schematic | met |
| follower_common_mode | at most 30 | 10.8945 mV at ss_cold; 3 values from 5.0254 to 10.895 | schematic | met |
| bias_loop_gain | at most 0.9 | 0.6063 at ff_hot; 3 values from 0.5876 to 0.6063 | schematic | met |
| trim_offset_step_min | at least 0.45 | 0.4973 LSB at ss_cold; 3 values from 0.4973 to 0.50167 | schematic | met |
| trim_offset_step_max | at most 0.55 | 0.50305 LSB at ff_hot; 3 values from 0.4989 to 0.50305 | schematic | met |
| trim_gain_step_min | at least 0.45 | 0.47406 LSB at ss_cold; 3 values from 0.47406 to 0.4774 | schematic | met |
| trim_gain_step_max | at most 0.55 | 0.51315 LSB at ff_hot; 3 values from 0.51044 to 0.51315 | schematic | met |
| trim_offset_range | at least 7 | 7.46972 LSB at ss_cold; 3 values from 7.4697 to 7.5351 | schematic | met |
| trim_gain_range | at least 7 | 7.39324 LSB at ss_cold; 3 values from 7.3932 to 7.4382 | schematic | met |
| trim_switch_ratio | at most 0.1 | 0.07112 % at ff_hot; 3 values from 0.06081 to 0.07112 | schematic | met |
| line_settle | at most 0.1 | 0.03697 LSB at ss_cold; 3 values from 0.00039 to 0.03697 | schematic | met |
| coarse_decisions | at most 0 | 0 at tt; 3 values from 0 to 0 | schematic | met |
| autozero_residual | at most 1.3 | 0.3211 mV at tt; 3 values from 0.2591 to 0.3211 | extracted array | met |
| fine_bias_recovery_pct | at most 1 | 4.5515 % at ss_cold; 3 values from 0.857 to 4.5515, 2 outside | extracted array | unmet |
| latch_decision_margin_ns | at least 0.2 | 0.3806 ns at ff_hot; 3 values from 0.3806 to 0.715 | extracted array | met |
| fine_gain | at least 8 | 6.2298 at ss_cold sample 4; 15 values from 6.2298 to 10.756, 5 outside | extracted array | unmet |
| fine_gain_change_pct | at most 5 | 24.4134 % at ff_hot sample 1; 15 values from 5.226 to 24.413, 15 outside | extracted array | unmet |
| wiring_offset | at most 0.03 | 0.1512 LSB at ss_cold; 3 values from 0.1307 to 0.1512, 3 outside | extracted array | unmet |
| fine_load_margin | at least 0.1 | -0.0044 V at ss_cold sample 2; 15 values from -0.0044 to 0.2497, 9 outside | extracted array | unmet |
| ab_threshold_difference | at most 0.25 | 0.1281 LSB at ff_hot sample 3; 15 values from 0.057 to 0.1281 | extracted array | met |
| latch_offset | at most 6 | 14.0607 mV at ss_cold sample 1; 6 values from 8.1289 to 14.061, 6 outside | schematic | unmet |
| convert_undecided | at most 0 | 0 at tt; 3 values from 0 to 0 | extracted array | met |
| sndr_undecided | at most 0 | 0 at tt | extracted array | met |
| ramp_undecided | at most 0 | 0 at tt; 3 values from 0 to 0 | extracted array | met |
| trim_undecided | at most 0 | 0 at tt temp=-40 vdd=1.62; 12 values from 0 to 0 | extracted array | met |
| overrange_undecided | at most 0 | 0 at tt sample 1; 6 values from 0 to 0 | extracted array | met |
| bias_recovery | at most 1 | 2.0039 % at ss_cold; 3 values from 0.6463 to 2.0039, 1 outside | extracted array | unmet |
| gate_stress | at most 1.98 | 2.0815 V at ff_hot; 3 values from 2.0162 to 2.0815, 3 outside | extracted array | unmet |
| mosfet_stress | at most 2.1 | 2.2714 V at ff_hot; 3 values from 2.0162 to 2.2714, 1 outside | extracted array | unmet |
| plate_margin | at least 0.1 | 0.3357 V at ff_hot; 3 values from 0.3357 to 0.3562 | extracted array | met |
| convert_low_supply | at most 1 | 0 LSB at ff_hot vdd=1.62 | extracted array | met |
| vcmr_input_shift | at most 1.3 | 5.0438 mV at ss_cold; 3 values from 0.1952 to 5.0438, 1 outside | extracted array | unmet |
| vcmr_load_shift | at most 3.3 | 3.0436 mV at ss_cold; 3 values from 0.7001 to 3.0436 | extracted array | met |
| coarse_gate_stress | at most 1.98 | 1.9646 V at ff_hot; 3 values from 1.6084 to 1.9646 | schematic | met |

The planted fault register_on_strobe was caught (function_tt fails with it). Rows that are not met stand in `signoff/pending` with their figures, reasons and attempts. The encoder, the real-number model and the flow script are not built yet, so the rows model_match, logic_bench, logic_reset and flow_* are not measured.

`doc/crossed_corners.md` gives each block's shortest bench at the six crossed corners from one sweep of the design before the array was drawn, on the schematic, and was not rerun. Single runs of the present design at crossed corners gave: the convert bench at ff, 1.62 V, 85 C on the schematic arrays 0 LSB with a plate margin of 0.069 V (it read 2 LSB before the lines moved behind the register load), and the stress bench on the merged extraction the figures below, where both rows are unmet at the corners with a 1.98 V supply.

| Crossed corner | ss_low_hot | ss_high_cold | ff_low_hot | ff_high_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| gate_stress (V) | 2.008 | 2.250 | 1.889 | 2.205 | 1.970 | 2.130 |
| mosfet_stress (V) | 2.008 | 2.250 | 1.889 | 2.284 | 1.970 | 2.293 |

## Layout

One fine array is drawn, and both arrays A and B are simulated from its extraction in every bench of `signoff/twostep.toml`. The other blocks are simulated from their schematics with estimated wire loads.

![Fine array layout](doc/fine_array_layout.png)

`layout/fine_array.py` draws the array with klayout.db into `build/gds/fine_array.gds` (`make layout`), and `make layout-picture` also renders the picture above from the same script. The eleven preamplifiers sit in one row at a 24 um pitch, each mirrored about its own axis, and the lines enter every preamplifier from the lower edge. The local bias, the phase complements and the two gate-line bootstraps sit at the left end, with the vbias and vlatch decoupling capacitors. Horizontal met3 buses cross the row in three groups: the held nodes, VCMR, the supplies and the switched lines below the input capacitors, the array bias and az_b in the middle, and the load bias, vlatch and the coupling-reset line above. Supply buses separate the held nodes, VCMR and the switching lines from one another.

| Structure | Matching |
|---|---|
| input pair | four 3/0.4 fingers a side in the order A A B B B B A A, sources at both ends, every drain strip shared by two fingers |
| cascodes | four islands A B B A above the pair's drains |
| input and coupling capacitors | two rows of 22 MIM capacitors (7.07 and 10 um) with a dummy tied to VSS at each end |
| gate-side wiring | gp carries a met3 run that mirrors gn's, so both gate nodes carry the same wiring capacitance (within 0.06 fF in Magic's extraction of this layout) |
| current mirrors | every pgate PMOS is a 4/1 unit except the 5/1 load sources, the widths that set the load ratio |
| gate-line bootstraps | each connect PMOS takes its gate from a turn node that follows the bottom plate, and a VSS shield runs between the boost_n and lin buses (beside lin, every lin edge pulled the idle gate line 0.13 V under VSS) |

`signoff run signoff/fine_array.toml` runs KLayout's and Magic's DRC with the kit's rules, extracts the layout with Magic (capacitance only, no wire resistance), matches it to `cells/fine_array.spice` with netgen, and simulates the extraction on `benches/fine_block.sp`, where sources stand for the lines, VCMR, the held input and nbias through the impedances of the blocks that drive them. The array is 29,241 um2 (signoff's figure in the run of commit 722de00). A planted layout fault (the input capacitor's top plate dropped onto the az_b bus) must fail LVS. Magic extracts no well junctions, so the junction between the vlatch follower's p-well and its deep n-well is not in the extracted netlist. The converter's benches do not simulate Magic's netlist directly. `make extraction` runs `signoff extract` on the drawn array and `twostep.extraction` merges every group of parallel fingers (same model, size and nets) into one instance with m and mult equal to its finger count, keeps every capacitor, and compares its output with Magic's netlist: it fails on any difference in devices, multiplicity or junctions, or in the capacitance between any pair of nets beyond 0.1%. The merged netlist (237 MOSFET instances against Magic's 445, 2,070 capacitors) is the fine_array cell's `extracted` netlist in `signoff/twostep.toml`, while `signoff/fine_array.toml` signs off Magic's own. On the fine_offset bench at tt without mismatch the two netlists gave the same offset for every preamplifier and level to within 2e-8 LSB (residual 0.1399 LSB on both, single runs on the array as drawn before this revision).

## Simulation cost

The core's schematic has 1,669 MOSFET instances against a budget of 1,500, 11% over. The two fine arrays (474) and the 29 latches (349, of which 88 are the inverters of the fine latch outputs) are the largest shares, then the clock generator (194), the switch matrix (140), the gain trim decoder (136) and the coarse register with its decode (121). The benches simulate the merged extraction of the drawn array, which has the schematic's 237 instances an array, so the simulated core also has 1,669 (2,060 with Magic's netlist of every finger). Against the core before this revision (1,648), the nine-device latch saved 58 instances and the leaner clock generator 28, which paid for most of the 88 inverters and the 12 bootstrap devices.

In the whole sign-off run above, the convert bench at tt took 208.5 s of transient CPU for 20.6 cycles, 10.1 s a cycle, at 185 timepoints a cycle (154 accepted) and 848 Newton iterations a cycle, and its operating point took 6.6 s without true gmin stepping. The budget is 12 s a cycle. Run side by side on one machine, the merged netlist cost 0.83 times Magic's netlist a cycle (11.98 against 14.49 s, same codes and figures, convert bench at tt). The command benches use a 2.5 ns maximum step, which left their codes and figures unchanged and saved 7 to 11% of their CPU a cycle (trim and ramp at tt, single runs). The convert, power and vcmr_load benches keep 0.5 ns, because the coarser step under-read the peak and instant figures that they print (by 2.9 mV on the stress figure of the convert bench).

| Bench | Runs | Cycles | ngspice CPU | CPU a cycle |
|---|---|---|---|---|
| ramp (trim search, 128 samples) | 3 | 448 | 80 minutes | 10.7 s |
| overrange (trim, seven transitions, levels beside them) | 6 | 547 | 107 minutes | 11.7 s |
| trim (trim, then T1 and T63 at the point) | 12 | 422 | 95 minutes | 13.5 s |

The three command benches logged 281 minutes of ngspice CPU, against 429 in the run before this revision. The whole `.ci/run` took 62 minutes of wall time on the 8 cores of this machine and 439 core-minutes of user CPU (from the shell's `time` of that run), within the 75-minute aim and CI's 120-minute limit. These times were taken with eight simulations sharing the eight cores. On a machine with 2 cores the same run would take about 220 minutes, over CI's limit, so the cost a cycle must still fall about twofold before the project can land on such a machine.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which this project needs and does not provide. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list |
| ngspice 45 | every simulation, one thread a run |
| SKY130 PDK | `$PDK_ROOT/sky130A`, models from `libs.tech/combined` |
| Python 3.11 with pytest | the measurement package and its tests; `make` installs pytest through pip where it is missing |
| GNU make | the commands below |
| KLayout Python module (klayout.db) | draws the fine array; `.ci/run` installs it through pip where it is missing |
| Magic, netgen, KLayout | DRC, extraction and LVS of the drawn array, run by `signoff` (`signoff extract` also gives the netlist that `make extraction` merges) |

## Commands

You run two commands from the project's root on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | simulates the whole converter at typical on 16 samples whose subrange changes every sample and prints each code error and `max_code_error_lsb` |
| `make test` | installs pytest where it is missing, runs the unit tests of the measurement package, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs the test tools and calls it |

`make layout` draws the fine array into `build/gds/`, and `make extraction` extracts it and writes the merged netlist that the converter's benches simulate; `make convert`, `make clock`, `make ramp` and `make test` run both first. `make clock` and `make ramp` run the clock edge order and the trimmed ramp alone at tt. `make crossed` runs each block's shortest testbench at the six crossed corners of `sweeps/crossed.toml`, outside CI, and writes `doc/crossed_corners.md`. `signoff sim signoff/twostep.toml BENCH --corner CORNER` runs any bench at one corner (tt, ss_cold or ff_hot).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | single supply for analog and logic |
| INP, INN | input | 1.0 V common mode, 1.0 Vpp differential | signal |
| REFP, REFN | input | 1.25 V and 0.25 V | reference, about 0.5 mA |
| CLK | input | 0 to VDD, 40 MHz, 50% duty | high tracks, low holds |
| GAIN[3:0], OFFSET[3:0] | input | static CMOS, two's complement | trim, 0.5 LSB a step, -8 to +7 |
| C[7:1] | output | CMOS | coarse register, a thermometer of the subrange |
| FA[10:0], FB[10:0] | output | CMOS, at most 9 fF load | fine latches of arrays A and B through a minimum inverter, low in reset, high when the held input is above the comparator's threshold |
| P | output | CMOS | 1 when array A amplifies; registered on the rising edge of CLK |

Each fine latch drives FA or FB through one minimum inverter on each of its regenerative nodes, so the port load does not unbalance the latch: 5 to 100 fF on one output alone moves the trip point by less than 0.75 mV (latch_offset bench at tt, schematic, single run). The load is limited by the decision time, because latch_decision_margin_ns is read at the port: it is 0.242 ns at 5 fF and 0.019 ns at 50 fF at ff_hot (fine_array bench, schematic, single runs), so the ports hold the 0.2 ns margin up to about 9 fF. The coarse latches drive the coarse register inside the core and keep their balance capacitors.

## Operation

Cycle k starts at the rising CLK edge. The track-and-hold tracks sample k while CLK is high and holds it while CLK is low. It takes the sample when its switches open, not at the falling CLK edge: the clock generator opens the top-plate switches six of its slow delay stages after the buffered falling edge and the input switches two stages later, so the sample comes later at slow corners. An input that steps, such as an input multiplexer or a DC level for the trim, must therefore step after the input switches have opened, late in the hold phase and not at the falling edge; every bench that runs the track-and-hold from CLK and steps its input starts each step at least 5 ns before the rising edge and ends it 0.2 ns later. At the next rising edge the coarse latches strobe sample k and, at the same edge, the array that P selects samples it. The coarse register loads 0.6 to 1.3 ns after the strobe, once that array has opened its held-node switches and the other array has left the lines, and sets the switch matrix. Neither array takes the lines until two delay stages after the load, so no array sees the previous subrange on its plates. The lines then settle for the rest of the cycle. At the following rising edge the array's latches strobe straight from the buffered clock, about 0.25 ns after the edge at tt, and decide before the array leaves the lines about 0.8 ns later. The fine latches hold their decision until about 2 ns after the falling edge.

An encoder clocked on the falling edge of CLK must read C, P and the fine latches of the array that P does not select. It adds the fine count minus 2 to 8 times the coarse count that it registered one falling edge earlier, and clamps the sum to 0 to 63. The output lags its sample by 2.5 cycles, and the first three conversions after power-up are not valid. `twostep.encoder.pair` is this pairing, and every bench that converts uses it. An output between 30% and 70% of the supply at the encoder's edge is counted as undecided, and every bench that converts holds that count to zero.

Comparator thresholds are pseudo-differential: a comparator fires when VHP - VHN exceeds V(tap) - VCMR. VCMR comes from a buffer whose input is the OFFSET tap of its own divider, picked by a tree of switches that carries no current. +1 on OFFSET raises every threshold by 0.5 LSB (it moves VCMR by half a main ladder segment). +1 on GAIN raises T63 - T1 by 0.5 LSB (fewer graded gain segments in the string). The trim procedure (`twostep.trim`) finds T1 and T63 at 27 C and 1.8 V by interleaved bisection inside one transient and sets both codes against the endpoint gain error (T63 - T1) - 62 LSB and offset error (T63 + T1) / 2.

## Departures from the plan

The reference string is 2.5 kohm (each main segment is eight unit resistors in parallel) instead of 20 kohm, because the eleven lines of one array draw their charge from one region of the ladder at once and a 20 kohm string left 4.3 LSB of line error at ss_cold. The offset trim therefore moves VCMR through taps of its own divider instead of shifting the ladder ends, and the gain switches have REFP and REFN as their common node. The reference supplies about 0.5 mA.

The fine latch strobes end about 2 ns after the falling edge instead of at the next strobe of their array, so that the latch's reset kick lands while the array is in reset.

The well junctions of the source-follower and matrix wells are the drain and source junctions of minimum MOSFETs held off inside each well, sized to the estimated well capacitance, because the kit's well diodes stop ngspice with a time step too small. The drawn fine array has no such device, since its extraction carries no well junctions.

## Further documents

- `doc/design_review.rst`: the review of the plan and of its revision, each finding with its fix and the run that covers it.
- `doc/failures.md`: every design failure met, with its cause and fix, and the rows that stay open.
- `doc/crossed_corners.md`: each block's shortest testbench at the six crossed corners, and what failed there.
