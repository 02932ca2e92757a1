# Design failures

Each entry gives what failed, its cause and the fix. Figures come from the schematic.

## Clock generator

**The flip-flops never toggled.** The local clock inverter of the flip-flop had its input and output swapped, so the clock drove its own complement and every flip-flop sat still. Fix: the inverter was reconnected (ck in, ckb out).

**Coarse register load raced the array lines.** With the load clock taken from its own delay chain, the load came 0.09 ns before the selected array took the lines at tt, and 0.28 ns before at ss_cold. Fix: the load is derived from the rising edge of either lin signal and then delayed by two slow stages, so it always follows the line connection.

**Coarse register loaded 1.75 ns after the strobe at ss_cold.** The array chain starts from a flip-flop and runs later than the strobe chain, so the load, which follows the array chain, exceeded the 1.5 ns budget. Fix: the coarse strobe (and the early track edge) were moved two slow stages later, which also brings the coarse strobe within 0.13 ns of the fine sampling instant. The load now comes 1.44 ns after the strobe at ss_cold.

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

## Reference ladder, trim and switch matrix

**A 20 kohm string could not settle the lines.** line_settle was 4.3 LSB at ss_cold, because the eleven lines of one array draw their charge from the same region of the ladder, which recovers with about 5 kohm times 2 pF. Strings of 5.3 and 3.4 kohm gave about 0.2 and 0.089 LSB. Fix: each main segment is eight unit resistors in parallel, a 2.5 kohm string at 0.4 mA. The error is now 0.031 LSB at ss_cold.

**PMOS-only switches on taps at 0.96 to 1.09 V slewed for about 15 ns at ss_cold.** Their gate drive is only the tap voltage against a threshold near 0.75 V. Fix: transmission gates up to t57, a lone PMOS only from t58.

**Matrix switch bodies on the rails were too weak.** A transmission gate near 0.9 V is about 390 kohm um at ss_cold. Fix: the NMOS p-wells sit on t16 and the PMOS n-wells on t48, which brings it to 55 to 80 kohm um. No line swings more than about 0.2 V past either bias tap, so no junction turns on.

**Trim switches at 0.1% of the string loaded the ladder ends with 20 to 34 pF.** That left a 10 to 14 ns tail and 0.5 to 0.7 LSB of line error. Fix: the gain switches have REFP and REFN as their common node, and the offset trim moved to taps of the VCMR divider, so only two switches remain in the string and none of them loads a ladder tap.

**The NMOS gain switch reached 0.1001% of the string at ff_hot,** where its resistance rises with temperature while the low-corner resistors shrink the string. Fix: widened to 540 um, now 0.082%.

**The unit resistor came out at 212 ohm, not 262.** The kit model has one 59 ohm head, not two. Fix: l = 3.4 um, which gives 265 ohm.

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

## Whole converter

**The trim search stopped on a warning.** The first ramp run treated ngspice's "Dynamic gmin stepping failed", a warning after which true gmin stepping succeeds, as an error. Fix: the session matches only lines that start with "Error" or end a failed measure.

**A mismatch draw gave a transition outside its bracket.** Near T1 the two fine arrays decide a level differently, so the second, finer round of the search found no level that reached the code. Fix: the second round widens the first round's bracket by 0.5 LSB on each side.

**Every code was one low at tt.** The whole converter gave no error at tt with the first versions of the comparators. After their switches on VCMR were bootstrapped, every threshold moved up by about one LSB. With VCMR forced from a 50 ohm source in a copy of the convert bench, every code but the first (one low) came out right. Cause: a bootstrapped switch draws charge from its input node every cycle, and VCMR comes from a tap of a divider through a switch, so the comparators' charge moves it. This is not fixed yet. The fix is a VCMR that holds under this load (a buffer, or LVT switches on VCMR in place of the bootstrapped ones). function_tt still holds at 1 LSB.

**Codes are off by up to 5 LSB at ss_cold.** The coarse decisions are right, but the fine codes go wrong far from mid-scale, to -2 (no fine comparator fired) or to 8 and 9, in both arrays. Codes 30 to 33 are right. The convert bench fails the same way with the earlier comparators (which had the transmission-gate dead zone described above) and with the present ones, and also with VCMR forced from a 50 ohm source, so the VCMR loading is not its cause. The cause is not found yet. The block testbenches, which pass at ss_cold, drive the fine array from ideal sources with lines and input at the same level, so the next run to make is the fine array with its lines far from the held input at ss_cold. The rows function (at ss_cold), missing_codes, monotonic and overrange stand in the pending list for this, and gain_error and offset_error until their drift is analysed.

**Ramp runs were killed for lack of memory.** Four of the nine ramp runs of a whole sign-off run ended with signal 9. The core bench's ngspice session saved every node and kept the plot of every transient, so each process grew past 3 GB and the kernel killed the largest. Fix: the session saves only the vectors that the encoder reads and destroys each plot after it is written out.

## Open budget misses

These miss a budget of the plan, not a row of the specification, and are not fixed yet. They come from block runs of the fine_offset testbench and of latch offset decks on the schematic.

- The fine preamplifier gain is 5.97 to 6.60 at ff_hot (budget: at least 8), and 7.88 in one tt draw.
- The gain change across the common-mode step reaches 15.4% in one ss_cold draw (budget: 5%). The fine_offset row still holds, at 0.176 LSB worst.
- The latch offset is 6.7 mV at 3 sigma at tt at a 0.6 V input common mode, from 20 instances of one draw (budget: 6 mV), and about 14 mV near the coarse common mode of 1.1 V. The ss_cold and ff_hot corners were not run.
- The fine arrays draw 0.98 mA together (budget: 0.88 mA), and the source followers 1.15 mA (budget: 1.05 mA). The total power, 5.91 mW, is within the specification's 11 mW.
