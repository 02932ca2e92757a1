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
