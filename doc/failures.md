# Design failures

Each entry gives what failed, its cause and the fix. Figures come from the schematic.

## Clock generator

**The flip-flops never toggled.** The local clock inverter of the flip-flop had its input and output swapped, so the clock drove its own complement and every flip-flop sat still. Fix: the inverter was reconnected (ck in, ckb out).

**Coarse register load raced the array lines.** With the load clock taken from its own delay chain, the load came 0.09 ns before the selected array took the lines at tt, and 0.28 ns before at ss_cold. Fix: the load is derived from the rising edge of either lin signal and then delayed by two slow stages, so it always follows the line connection.

**Coarse register loaded 1.75 ns after the strobe at ss_cold.** The array chain starts from a flip-flop and runs later than the strobe chain, so the load, which follows the array chain, exceeded the 1.5 ns budget. Fix: the coarse strobe (and the early track edge) were moved two slow stages later, which also brings the coarse strobe within 0.13 ns of the fine sampling instant. The load now comes 1.44 ns after the strobe at ss_cold.

**The register and clock flip-flops cost 18 and 20 devices each.** The transmission-gate master-slave flip-flops with local clock inverters made the coarse register 126 devices. Fix: true single-phase clock flip-flops of eleven devices with both outputs, which hold their dynamic nodes only while the load clock is low (under 1 ns a cycle). The end subranges take the register outputs directly. The coarse register and decode went from 178 to 121 devices and the clock generator from 228 to 210, with the same codes on the convert bench at tt and every clock row still met at tt, ss_cold and ff_hot.

**The array B chain started before the array A chain.** The single-phase clock flip-flop gave qb one stage ahead of q, where the old flip-flop gave it one stage after, so array B's lines opened earlier against its strobe. At ff, 1.98 V, -40 C the strobe-to-lines gap fell to 0.096 ns against 0.1 ns. Fix: qb is taken from an inverter after q. The gap is at least 0.104 ns at all nine corners.

## Track-and-hold, followers and bias

**The NMOS-degenerated bias core lacked headroom.** A PMOS unit (w=4, l=1) needs 1.35 V at ss_cold, which leaves about 0.17 V for a degenerated NMOS at 1.62 V. Fix: the degeneration resistor (about 3.5 kohm, K = 4) was moved to the PMOS side.

**Bias start-up was slow** (339 ns at tt, 548 ns at ss_cold). The nbias net carries about 5 pF of gates, driven by a 10 uA diode in a loop of gain 0.6, and vb was slew limited. Fix: the core runs at 40 uA a branch, the VB amplifier has a 40 uA tail and vb has 2.4 pF of decoupling.

**The held common mode dropped about 57 mV in hold.** A floating bottom plate has only about 0.13 pF to ground, so switch charge moved it. Fix: 0.4 pF from each bottom plate to VSS. The shift is now about 10 mV.

**The replica sat 7 to 13 mV low.** The five-transistor amplifier has a loop gain of only 33 to 48. Fix: the replica fingers were narrowed from 8 to 7 um so that they run at a higher current density, and the amplifier devices were lengthened.

**Track settling error was 4.9 mV at ss_cold** under a full top-plate swing, because the PMOS top-plate switch (W = 4 um) was too weak. Fix: W = 10 um. The error is now 0.38 mV.

**A transmission-gate bottom-plate short failed at ss_cold.** It has almost no overdrive near 1.0 V and dropped G_fe to 0.63. Fix: a bootstrapped NMOS short.

**The bootstrapped short overstressed its gate oxide.** A full lift put 2.2 V across it at ff_hot, 1.98 V. Fix: a smaller boost capacitor. The peak is now 2.02 V, the same as the input switch's own transient peak.

**Copies made with m shared one mismatch draw.** The follower common-mode spread came out at 7.4 mV sigma, up to 27.6 mV at ss_cold. Fix: separate instances for the follower fingers, the replica fingers and the sink groups. Sigma is now 4.2 mV and the worst case 20.1 mV.

**A 34.5 um decoupling plate exceeded the 30 um MIM limit** of the kit's Magic generator. Fix: two plates of 24.4 um.

**An operating point taken in hold left the top plates floating** in the settling testbench and kicked vb by 0.4 V. Fix: the testbench starts inside a track phase and runs one warm-up cycle.

**The kit's well diodes stop the simulator.** The follower p-wells in deep n-well and the matrix wells were given the kit's pw2nd and pw2dn diodes. ngspice then stopped with a time step too small, first in the follower bench and then in the whole core, and a lone diode behind 200 ohm stopped the same way on a 100 ps edge, with or without KLU. Both models carry a series resistance of about 1e-9 ohm, which leaves an internal node with a time constant near 1e-22 s. Fix: each well junction is the drain and source junction of a minimum MOSFET held off inside that well (gate and body on the well, drain and source on the other side of the junction), with its area set to the estimated well capacitance (about 60 fF on VHP and VHN, 0.4 pF on t16 and 0.2 pF on t48).

**Split fingers were no longer needed for mismatch.** The follower, its sinks and the replica were written as separate instances so that each drew its own mismatch. The kit scales a group's mismatch by mult, so each group is now one instance with m and mult equal, which took the followers from 42 instances to 14.

## Reference ladder, trim and switch matrix

**A 20 kohm string could not settle the lines.** line_settle was 4.3 LSB at ss_cold, because the eleven lines of one array draw their charge from the same region of the ladder, which recovers with about 5 kohm times 2 pF. Strings of 5.3 and 3.4 kohm gave about 0.2 and 0.089 LSB. Fix: each main segment is eight unit resistors in parallel, a 2.5 kohm string at 0.4 mA. The error is now 0.031 LSB at ss_cold.

**PMOS-only switches on taps at 0.96 to 1.09 V slewed for about 15 ns at ss_cold.** Their gate drive is only the tap voltage against a threshold near 0.75 V. Fix: transmission gates up to t57, a lone PMOS only from t58.

**Matrix switch bodies on the rails were too weak.** A transmission gate near 0.9 V is about 390 kohm um at ss_cold. Fix: the NMOS p-wells sit on t16 and the PMOS n-wells on t48, which brings it to 55 to 80 kohm um. No line swings more than about 0.2 V past either bias tap, so no junction turns on.

**Trim switches at 0.1% of the string loaded the ladder ends with 20 to 34 pF.** That left a 10 to 14 ns tail and 0.5 to 0.7 LSB of line error. Fix: the gain switches have REFP and REFN as their common node, and the offset trim moved to taps of the VCMR divider, so only two switches remain in the string and none of them loads a ladder tap.

**The NMOS gain switch reached 0.1001% of the string at ff_hot,** where its resistance rises with temperature while the low-corner resistors shrink the string. Fix: widened to 540 um, now 0.082%.

**The gain switches reached 0.108% of the string at crossed corners.** At ss with low resistors (1.62 V, -40 C) and at ff, 1.62 V, 85 C with low resistors, a shorter string and a weaker switch met. Fix: both gain switch groups are 15% wider (PMOS 4830 um, NMOS 620 um), at most 0.094% at all nine corners.

**The unit resistor came out at 212 ohm, not 262.** The kit model has one 59 ohm head, not two. Fix: l = 3.4 um, which gives 265 ohm.

**The OFFSET select inverters floated.** The ladder's supply was its 105th port, and ngspice read the internal node as the literal `{vdd}`, so the tree selected nothing and VCMR came out at 3 mV. Fix: the supplies are the ladder's first ports.

**The first VCMR buffer had an 8.8 mV offset that moved with the supply.** It was an NMOS follower inside a loop gain of 57, and its mirror drains sat 0.3 V apart. Fix: a two-stage amplifier whose PMOS output runs at the mirror's current density, with an offset of -0.5 to -0.6 mV at every corner and a loop gain of 370 to 530.

**VCMR came back high at the end of the coarse track phase.** With 10 pF of decoupling and a 27 MHz loop, the loop restores the average, so the area of each kick returned as an overshoot still 2 mV high when the capacitors left VCMR. Fix: a 0.6 mA output stage, 1.8 pF of decoupling and a loop of 40 to 67 MHz. At ss_cold the input shift is still 1.97 mV against 1.3 mV, after three buffers (10 pF and 0.3 mA, 1.69 mV at tt; 3.6 pF with a 0.45 pF Miller capacitor, 3.09 mV at ss_cold; 1.8 pF with 0.37 pF, 1.97 mV at ss_cold). A smaller Miller capacitor left only about 60 degrees of phase margin at ff_hot.

**The shared coarse bootstrap loaded VCMR.** Charging its boost capacitor from VCMR shifted VCMR by 3.65 mV. Fix: the boost capacitor charges from a copy of the buffer's output stage on the same drive node (vcmr_lift), which carries no threshold.

## Fine array, latch and coarse comparator

**Runs stopped with "timestep too small"** at pulse breakpoints when the fine_offset transient used a 20 ps step. Fix: a 100 ps step.

**A bias of two stacked diodes came out at 1.3 to 1.6 V,** because the body effect adds up. Fix: one LVT copy of a pair device over a res_high_po foot at 20 uA.

**Latch kicks pulled the shared input bias down by 150 mV.** Fix: the latch side has its own node, vlatch, set low (about 0.6 V) and held by NMOS switches.

**The plain resistive pair gave a gain of 4.5 and a gain change of 14 to 41%** across the common-mode step. Fix: LVT cascodes with their gates at VDD, PMOS current sources carrying 15 of the 20 uA of each side, and 50 kohm loads.

**The latch reset kick right after the coupling-cap reset opened gave 0.3 to 0.5 LSB.** Holding the reset until lin rose captured the line transient instead, and precharging the latch tail made 0.8 V kicks. Fix: the fine latch strobe now ends about 2 ns after the falling edge, the latch input common mode is low, and the coupling-cap reset is held until trkh falls.

**The transmission-gate dead zone near 0.9 V at ss_cold** (about 300 kohm) gave 3.5 LSB errors. Fix: bootstrapped NMOS switches for the held nodes, the tap and VCMR.

**The always-on PMOS straight reset switches turned off at 0.9 V at ss_cold.** Fix: poly resistors matched to the cross switches, with the cross and bias PMOS widened to 3 um.

**At ss_cold with high resistors, the preamp bias rose and squeezed the pair at +33 LSB** (0.35 LSB). Fix: a shorter foot resistor (52 um).

**The coarse comparator had a 0.45 LSB systematic offset at ff_hot,** because the injected charge split unequally between the bootstrapped tap side and the VCMR transmission gate. Fix: the VCMR side is bootstrapped too (at most 0.22 LSB).

**A first double-injection loop-gain measurement gave a non-physical phase.** Fix: an L/C break that drives a copy of the gate load.

**The coarse flash cost 39 devices a comparator.** Each comparator had its own four bootstrap generators and control inverters. Fix: one generator each for the held plus and minus sides and the track switches, shared by all seven comparators (coarse_driver), and tap and VCMR sides built alike (a lifted LVT NMOS beside a PMOS on trk_b), so that the charge injected when track ends splits the same way on both. The flash went from 273 to 110 devices.

**A coarse latch held its previous decision in the comparator bench.** The latch takes its outputs straight from the cross-coupled drains, and the bench loaded only one of them. Fix: equal loads on both outputs, in the benches and in the core, where each unused latch output carries a MIM load equal to what the used one drives.

**The coarse testbench ran at about 30 Newton iterations a timepoint.** Behavioural sources built the held levels from the ladder taps, and 30 ns took 496 s. Fix: PWL levels set from the operating point with alter.

**The loop-gain figure read 180 degrees for the VCMR buffer at 1 kHz.** The common-mode error makes H slightly above 1 at low frequency, so H/(1 - H) flips sign. Fix: the margin is taken only from the phase at the unity crossing, so an inverted loop shows as a negative margin.

**Idle plates dumped on vbias at the first reset.** With the n-wells of the reset switches on VDD, the floating plates of the array that starts in compare sat near 1.58 V, and the first reset lifted vbias by 0.4 V for over 150 ns (25% off at tt, 48% at ss_cold). Fix: the reset switches' n-wells sit on vbias. The first-reset error fell to 5% at tt and 17% at ss_cold, which still misses the 1% recovery rule.

**Bias-switch charge lifted vbias.** When auto-zero ended, 22 bias switches 3 um wide lifted vbias by about 90 mV, and the 25 kohm foot let it recover slowly. Fix: 1 um bias switches and 40 uA over half the foot. Each reset still dumped the plates' common-mode charge on vbias, which recovered with about 50 ns, so vbias alternated by about 4% from cycle to cycle.

**One ff_hot draw lost the preamplifier gain at the upper lines.** After the fixes above, the whole sign-off run gave fine_offset 0.76 LSB in the first of five ff_hot draws (gain 5.1 and a 35% gain change at +33 LSB; the other fourteen draws at most 0.28 LSB). Probing that draw at +33 LSB found vbias at 1.395 V (1.298 V nominal at ff_hot) and the preamplifier outputs near 1.2 V instead of about 1.7 V, so the cascodes and then the pairs of the upper lines sat in triode. Two causes: every preamplifier copies one local reference pair (one 2/1 NMOS unit and one 4/1 PMOS unit), whose mismatch moves vbias and all the load currents together; and the 12/2 PMOS load sources, whose length differs from the 4/1 reference diode, gave about a third less than their 1.5 ratio at ff_hot, so the 50 kohm loads carried the rest. Fix: four units in each local reference (the same draw then gave 0.38 LSB, gain 6.4) and 6/1 load sources at the reference's length (0.18 LSB at most over three ff_hot draws, 0.17 at ss_cold and 0.15 at tt over two each, fine_offset block runs). The gain at ss_cold fell to 6.5 in one draw and the gain change is 7 to 12%, which stay unmet (fine_gain, fine_gain_change_pct).

**vbias recovered too slowly from the reset dump.** The node was about 15 kohm (two pair copies over a 13 kohm foot) against 1 pF and, during a reset, the 22 plates. Each reset joins the plates, whose common mode follows the line levels of the sample before, and the gates of the 66 reset switches kick the n-wells, which sit on vbias, at both auto-zero edges (+85 mV and -55 mV at tt). Three attempts, each on the fine_array bench at tt (fine_bias_recovery_pct, 11.0% before): an 80 fF capacitor from a local complement of az_b onto vbias, to cancel the gate kick, gave 7.1%; eight pair copies at 20 uA each over a quarter of the foot (about 4 kohm, 12 ns) gave 2.1% without the capacitor, and 2.6% and 3.0% with 40 and 80 fF, which now overcompensate; sixteen copies over an eighth gave 3.7% at tt and 1.5% at ss_cold. Fix: eight copies over a quarter of the foot, with no capacitor, 0.43 mW more for both arrays. The convert bench's bias_recovery then read 0.96% at tt, and the fine_array bench 1.47% at ss_cold, still over 1%. With the preamplifier loads of the entry above, the final design reads 0.76% at tt and 1.64% at ss_cold on the convert bench, and 3.4% at tt and 4.3% at ss_cold on the fine_array bench.

**vlatch sat 0.35 V low after the first reset.** A 10 uA source behind 1 pF could not charge the floating latch inputs, about 7 pF. Fix: an LVT follower from a diode reference drives vlatch, which now recovers in about 10 ns.

**The latches read their load difference as offset.** Without output inverters, a latch's outputs are its regenerative nodes, and a 5 fF load on one side only moved the trip point by 8 to 10 mV. Fix: both outputs of every latch carry the same load, in the benches and in the core.

**The latch decided too slowly for the array's timing.** The fine strobe came through the select flip-flop and two taps of the array chain, 0.1 ns before the array's lines opened, and a latch took 1 to 2.5 ns to split its outputs by VDD/2 for a 0.1 LSB input (latch_decision_margin_ns -2.0 ns at tt, -2.9 ns at ss_cold). Probing the fine_array bench at tt and ss_cold showed why: when the strobe rose, the latch's own 12/1.2 pair kicked its floating inputs down by about 0.2 V through its gate capacitance (the inputs hang on 200 fF in series with the preamplifier output node, about 67 fF to ground), so they sat near 0.45 V, where the LVT pair barely conducts; the coupling reset then shorted them 0.5 to 0.7 ns after the strobe and the latch finished on whatever its internal nodes held. A one-latch deck with that source gave no decision within 3.8 ns at 0.63 V of input common mode, and 0.5 ns at 0.87 V with a 12/0.5 pair at ss, -40 C, 1.62 V. Fix: the strobe rises from the buffered clock, gated by P, 0.84 ns (tt) to 1.22 ns (ss_cold) ahead of the lines; the pair is 12/0.5 with an 8 um tail; vlatch sits at 0.87 to 0.92 V from a wide follower whose p-well is tied to its source in deep n-well, so the reference stack still fits under 1.62 V; the coupling resets are LVT PMOS 2/0.35 (an LVT NMOS passes 0.9 V with 190 kohm at ss_cold, the PMOS with 12.5 kohm). Block runs of the fine_array bench then gave a margin of 0.24 ns at tt, 0.38 ns at ss_cold and 0.28 ns at ff_hot, where the bench had given no value before. The price is latch offset: with the pair's area down from 14.4 to 6 um2, latch_offset rose from 8.2 to 10.0 to 11.5 mV at 3 sigma at tt (two draws), against 6 mV, which is 0.09 LSB at the preamplifier input at tt.

**The upper lines did not reach the fine-array plates at ss_cold.** This was the 2 LSB overrange at ss_cold. Probing the overrange bench at ss_cold (first mismatch draw, trim GAIN = 1, OFFSET = -1, level +15.95 LSB beside coarse transition 6, where both arrays read f = 9 and 7 is right), the top plate of preamplifier 10 in array B sat 122 mV below its line 2.5 ns after the lines connected and still 16 mV below at the strobe, and the preamplifier input fell from -108 to -2.7 mV instead of settling at the residue. The line transmission gate (pfet_01v8 2/0.15 beside nfet_01v8_lvt 1/0.15) measured 340 kohm at 0.9 V and 183 kohm at 0.97 V at ss, -40 C, 1.62 V in a DC deck (5.2 kohm at tt), the same dead zone that the held-node switches had met before. Fix: LVT PMOS 4/0.35 beside LVT NMOS 2/0.15, at most 6.1 kohm from 0.33 to 1.17 V at ss_cold; the VCMR-side NMOS is 2/0.15 to match. The same probe then read f = 8, 7 and 7 at +15.95 LSB.

**The latch offset bench read kicked inputs.** Twenty latches kicked their shared inputs, so the input read at the strobe was not monotonic. Fix: the bench reads the source difference 0.3 ns before each strobe.

## Fine array layout

Figures in this section come from fine_offset runs at tt without mismatch unless a draw is named, on the array extracted from `layout/fine_array.py` or on the schematic written with the drawn fingers.

**The drawn units lowered the preamplifier gain.** The first drawing built each 6/1 load source as two 3/1 fingers, and then every pgate PMOS as 2/1 units so that the load was exactly three units. The narrow units have a lower output resistance in the kit's models, and the gain at the latch input fell from 9.8 to 8.7 on the schematic with the drawn fingers, and to 8.1 on the extraction. Splitting the pair into 6 um fingers did not move it (8.72 against 8.70). Fix: the loads are one 6/1 finger again and every other pgate PMOS is a 4/1 unit, the widths that set the 1.5 ratio in the schematic.

**VCMR ran beside vhp.** In the first bus order the vcmr bus lay next to the vhp bus along the whole row, 32 fF between them, and the step of the held input at the end of each conversion moved VCMR and the plates by 0.2 to 0.5 mV just before the strobe. The extracted array read 0.17 LSB more offset than the schematic at mid-scale. Fix: the low buses run vhp, vhn, vss, vcmr, vdd and then the switched lines, and az_b and crst_hold_b lie beside vss instead of vbias and vlatch.

**The gate nodes carried unequal wiring.** gn reached its resistor over 12 um of met3 from the upper gate bar and gp over 4 um of met2 from the lower one (4.1 against 5.4 fF in the extraction), and the offset moved with the line common mode: +0.19 LSB at the low level and -0.03 at the high one. Fix: gp carries a met3 run that mirrors gn's, and the two now differ by 0.06 fF. The low and high levels then read +0.07 to +0.11 LSB at ss_cold.

**The A B B A pair left its drains unequal.** The A drains were the end strips of the diffusion and the B drain the shared middle strip, so kp carried about 3 fF more junction than kn. Fix: the pair is A A B B B B A A with four 3/0.4 fingers a side, sources at both ends and every drain strip shared by two fingers. This did not move the offset (0.140 LSB residual before and after at tt), so the unequal drains were not its cause.

**A systematic offset of +0.03 to +0.11 LSB remains in the extraction.** With every parasitic capacitor removed from the extracted netlist the offsets return to those of the schematic (-0.03 to +0.05 LSB); removing only those on the gate-side nodes takes the low level from +0.08 to +0.01 and raises the high level from +0.09 to +0.12, and removing those on the outputs, the latch inputs, the plates or the pair's drains and sources moves each level by 0.03 LSB at most. The cause is spread over the gate-side wiring and is not found. In the whole sign-off run of commit 58d0871, with five draws at each corner, fine_offset reads at most 0.215 LSB at tt and 0.245 at ff_hot, and 0.308 LSB in the second ss_cold draw, where the preamplifier gain is 5.4; the row stands in `signoff/pending` after the four attempts above.

**LVS found three shorts while the bias block was drawn:** the az input line over the via of a substrate tie, a met3 riser of ngate across the vbias and az_b buses, and a boost group's tie beside the vdd riser of the follower well. Each was redrawn before any simulation.

## Whole converter

**The trim search stopped on a warning.** The first ramp run treated ngspice's "Dynamic gmin stepping failed", a warning after which true gmin stepping succeeds, as an error. Fix: the session matches only lines that start with "Error" or end a failed measure.

**A mismatch draw gave a transition outside its bracket.** Near T1 the two fine arrays decide a level differently, so the second, finer round of the search found no level that reached the code. Fix: the second round widens the first round's bracket by 0.5 LSB on each side.

**Every code was one low at tt.** After the comparators' switches on VCMR were bootstrapped, every threshold moved up by about one LSB, and with VCMR forced from a 50 ohm source every code but the first came out right. Cause: a bootstrapped switch draws charge from its input node every cycle, and VCMR came from a divider tap behind a switch. Fix: the VCMR buffer and the separate lift supply of the coarse bootstrap. The convert bench at tt now gives no code error.

**Codes were off by up to 5 LSB at ss_cold.** The coarse decisions were right, but fine codes far from mid-scale went to -2 or to 8 and 9 in both arrays, also with VCMR forced stiff. Probing the convert bench at ss_cold node by node found the differential residual ap - an at the end of auto-zero at -177 mV (0.0 mV at tt), because the pfet_01v8 3/0.15 reset switches measured 323 kohm at 0.94 V at ss_cold against 18 kohm at tt and could not remove the hold kick from the plates, and vlatch of the array that starts in compare sitting near 0.33 V for 300 ns. The block benches had passed because they drove the array from ideal sources with the held input at the line level. Fix: LVT reset switches and the vlatch follower above. The convert bench now gives at most 1 LSB at ss_cold.

**Ramp runs were killed for lack of memory.** Four of the nine ramp runs of a whole sign-off run ended with signal 9. The core bench's ngspice session saved every node and kept the plot of every transient, so each process grew past 3 GB and the kernel killed the largest. Fix: the session saves only the vectors that the encoder reads and destroys each plot after it is written out.

**The first conversion of each fine array after the operating point was wrong.** At tt the first sample of a transient sometimes came back with f = -2 while its coarse decision was right, in either array, because each array's first auto-zero starts from the operating point. One coarse search took a wrong first decision and finished about 0.1 LSB off. Fix: the first two samples of every transient warm up the two arrays, and no search, figure or undecided count uses them.

**Clearing the stops also cleared the saved vectors.** In ngspice, `delete all` removes the `save` entries with the `stop` entries, so the next transient saved every node. Fix: the stops of a transient stay in place, since they lie in its past, and before each new transient the bench clears the list and issues `save` again.

**The trim search restarted the transient for every round.** Each round of DC levels ran a new transient with its own operating point, warm-up cycle and two trailing cycles. Fix: each search runs inside one transient (stop, alter, resume), with the searches and a filler sample interleaved so that the subrange changes every sample and every search alternates between the arrays. At tt the trim search gave the same T1 and T63 as the old search (-30.125 and 31.625 LSB untrimmed) in 17.6 cycles instead of 38.

## Second pass after the drawn array

Figures in this section come from single-bench runs (`signoff sim` at the named corner) of the design as committed with it, on the merged extraction of the drawn arrays unless the schematic is named.

**The array's gate-line bootstraps overstressed their connect PMOS.** Each connect PMOS had its gate on trkh_b and its source on the lifted plate, so its oxide saw the held level plus about 0.8 VDD: 2.40 V at -33 LSB and 2.82 V at +33 LSB at ff_hot, every cycle. Fix: the connect gate follows a turn node, as in the track-and-hold. The turn node alone let the floating bottom plate fall to -0.4 V while the top plate shared its charge with the gate line, and the turn devices then saw 2.43 V, so the plate discharge now lets go about 0.5 ns late through about 26 kohm of poly. The connect and turn devices still reach 2.01 V, and the pull-up of the turn node 2.11 V, at ff_hot (stress bench); these stay open under gate_stress and mosfet_stress.

**A switched bus pulled the idle gate line under ground.** boost_n ran beside lin over the whole row (33 fF), and every lin edge took it 0.13 V below VSS, which put 2.11 V on the devices of that line at ff_hot. Fix: a VSS shield between the two buses. The undershoot is now 4 mV.

**The delay chains lifted their own outputs past the supply.** Four minimum l=1 inverters in a row took the fast edges of the flip-flops through their gate-drain capacitance onto weakly driven outputs, so kpa1 and kpb1 reached 2.39 V and kpb2 fell to -0.23 V at ff_hot. Fix: each delayed-P chain is one inverter (NMOS 0.42/1) into about 90 fF of MIM. A variant with l=0.6 inverters in the coarse driver brought the overshoot back (2.30 V) and was dropped. Over the stress bench at ff_hot the devices past 2.1 V fell from 127 to 67, and those past 2.2 V from 32 to 3.

**Bootstrap bases and turn nodes fell under ground.** When a bootstrap released its base together with the lift, the charge that the switch gates drew from the boost capacitor pulled the floating base and the turn node 0.48 V under ground in the coarse driver and 0.23 V in the track-and-hold, which put 2.52 V on the turn switches. Fix: an NMOS on the phase ties each coarse base to its input, and the track-and-hold releases its bases two slow gates after track starts. Both raise other devices instead: the track-and-hold cascode reaches 2.07 V at tt, because the delayed release keeps the gate lifted while the discharge has started, and the coarse precharge and lift devices reach 2.25 V at ss, 1.98 V, -40 C. Smaller track-and-hold boost capacitors (7.2 um instead of 8 um, a lift of about 0.82 VDD) did not bring the lifts to 1.95 V either, because the cascode, precharge and lift devices sit at VDD when off and every edge at a 1.98 V supply couples them past it. Delays that act on one edge only, or off levels below the rails, are the next step (gate_stress, open).

**The arrays took lines that still carried the previous subrange.** The coarse register loaded after the amplifying array had taken the lines, so a plate at the bottom of the range was first lifted by the old lines. At ff, 1.62 V, 85 C the plates rose past VDD, the off level of the reset gates, and the schematic arrays read 2 LSB wrong. Fix: the register loads as the coupling-reset window ends, and a lines_ok signal holds the line switches of both arrays until two delay stages after the load. The convert bench now reads 0 LSB at ff_hot with a 1.62 V supply (plate margin 0.119 V) and at ff, 1.62 V, 85 C on the schematic arrays (0.069 V, below the 0.1 V rule, which CI holds at the three corners only). The remaining peak comes from the line PMOS of the top lines, which injects more charge than its NMOS when the array leaves the lines.

**The fine_array bench moved its lines at the sampling instant.** After the register load moved, autozero_residual read 4.64 mV at tt against 1.3 mV, in preamplifiers 0 to 2 only, on the first auto-zero after the input stepped from -33 to +33 LSB. Probing the plates showed cp0 8 mV above vhp as auto-zero ended at 127.07 ns: the bench switched its subrange select from sources at a fixed 127 ns, which the old timing had placed after the sampling instant. The core moves the lines at the register load, 0.4 ns after the held-node switches open. Fix: the bench takes its subrange through the coarse register, loaded by the clock generator as in the core. The row reads 0.32 mV at tt, 0.30 mV at ss_cold and 0.26 mV at ff_hot.

**FA and FB were the regenerative nodes of the fine latches.** The core balanced each unused output for a 5 fF port load, and 5 fF on one side only moved a latch's offset by 11 to 16 mV. Fix: a fine_latch cell in which each regenerative node drives one minimum inverter, and the inverters' outputs are FA and FB. Loads of 5 to 100 fF on one output alone now move the trip point by less than the latch_offset bench's 0.75 mV step (tt, no mismatch). FA and FB are now low in reset and high when the input is positive, so the encoder, which counts ones, is unchanged. The 22 balance capacitors are gone.

**The latch and clock generator had to pay for the inverters.** The 88 inverter devices cost about 4% a cycle. The latch lost its two internal-node precharge devices (11 to 9, 58 fewer in the core), array B's controls are gates on array A's taps instead of a chain of their own, and P is driven from the select flip-flop (the clock generator went from 222 to 194). With the bootstrap devices the core has 1,669 MOSFET instances against 1,648 before.

**The load sources could not keep 0.1 V of headroom at ss_cold and the gain at ff_hot.** The resistor of each load carries the half tail minus the source current, and the constant-gm current grows 2.5 times from ss_cold to ff_hot, so any resistor share that leaves the source 0.1 V at ss_cold drops 0.7 to 0.8 V at ff_hot, where cascode and pair run out of room at +33 LSB. Open-loop auto-zero also leaves each output up to 0.1 V unbalanced at its threshold in a draw. Attempts on the fine_offset bench (5 draws, extracted unless named):

| Load source and cascode | ss_cold | ff_hot |
|---|---|---|
| 6/1, LVT cascodes (before), schematic | margin -0.083 V, gain 7.05 | gain 10.9, change 6.3% |
| 4/1, LVT cascodes, schematic | margin 0.111 V | gain 7.27, change 11.3% (cascodes in triode at +33 LSB) |
| 4/1, standard cascodes | fine_offset 0.251 to 0.341 LSB, margin 0.035 to 0.125 V | fine_offset 1.815 LSB in draw 1 (gain 2.95 at +33 LSB) |
| 3/1, standard cascodes, schematic | margin 0.17 V | gain 3.46 |
| 5/1, standard cascodes (kept) | fine_offset 0.248 to 0.361 LSB, margin -0.005 to 0.065 V, gain 6.23 | fine_offset 0.203 to 0.253 LSB, margin 0.132 V, change up to 24.7% |

The 5/1 sources avoid the ff_hot collapse at a small cost at ss_cold. A load bias that tracks the resistor drop is the next step (fine_load_margin, fine_offset, fine_gain and fine_gain_change_pct stay open).

**The fine_offset bench read the held input after the array's own kick.** The array samples when auto-zero isolates its gates, before trkh falls, and the trkh edge and the gate lines then kick vhp and vhn by about 20 mV. The differential part of that kick was 1.57 mV on the extraction against 0.25 mV on the schematic, so reading the held input at the trkh crossing counted part of the kick as wiring offset. Fix: the bench reads the held difference 0.3 ns before trkh falls. This raises the residual by up to 0.07 LSB at the low level (0.267 against 0.341 LSB in one ss_cold draw).

**The wiring still adds +0.13 to +0.15 LSB.** The wiring bench runs the array alone on the extraction and on the schematic without mismatch, and the largest difference of one preamplifier is 0.131 LSB at tt, 0.151 at ss_cold and 0.149 at ff_hot, against 0.03. Runs with subsets of the extracted capacitors ruled out az_b and the held-node couplings. The rest is spread over small differences between the P and N sides (gp to s +0.39 fF, gp to ngate -0.39 fF, kp to xn against kn to xp 0.54 fF) and the boost and lin couplings, and removing the boost_n to lin coupling alone made it larger (+0.15 to +0.2 LSB). Not mended.

**The VCMR line switches shared their names with the load sources.** Both were xmln{j}, which hid the N-side load sources from probing. The VCMR switches are now xmlc{j}.

**README's commands failed on a fresh clone.** `make convert`, `make clock` and `make ramp` did not build the drawn array, so signoff found no GDS. Every target that simulates now depends on `make extraction`, which draws, extracts and merges the array.

**A failed extraction could leave an old merged netlist behind.** While the layout was being edited, build/extracted was empty and build/merged still held an older netlist, which signoff would have simulated. The Makefile and the merge script now delete the merged netlist before they start.

**A coarser time step read peaks differently.** A 2.5 ns maximum step under-read gate_stress by 2.9 mV on the convert bench and moved the instant readings of vcmr_load by up to 0.37 mV. Convert, power and vcmr_load keep 0.5 ns, and only sndr and the command benches, whose codes and figures did not move, take 2.5 ns.

## Open misses

These rows are not met and stand in `signoff/pending` with their figures, which that file takes from the whole sign-off run named in README. Every locked transistor row of the corners is met except fine_offset.

- fine_offset, fine_load_margin, fine_gain and fine_gain_change_pct: the preamplifier load cannot keep its source saturated at ss_cold and its pair out of triode at ff_hot with one resistor share, and the wiring adds +0.13 to +0.15 LSB of offset (wiring_offset). The attempts are above and under Fine array layout.
- gate_stress and mosfet_stress: the bootstrap devices that sit at VDD when off, and the stack nodes of the single-phase clock flip-flops in the coarse register and the clock generator (2.17 to 2.29 V at ff_hot and at the 1.98 V crossed corners).
- bias_recovery and fine_bias_recovery_pct: vbias, after the three attempts described above. Each reset joins 22 plates whose common mode follows the lines of the sample before; a driver of lower impedance, or a reset that leaves the plates' common mode where it was, is the next step.
- latch_offset: 8.1 to 14.1 mV at 3 sigma against 6 mV, the price of the shorter latch pair that made the decision margin.
- vcmr_input_shift at ss_cold, after three buffers: 5.04 mV in the whole sign-off run that README names, up from 3.58 mV before the lines moved behind the register load. The change has not been probed yet.
- At ff, 1.62 V, 85 C the plates of the schematic arrays come within 0.069 V of the reset gates' off level (0.1 V is the rule at the three corners of CI), from the charge that the top lines' PMOS switches inject when an array leaves the lines. The codes are right there.
