* VCMR buffer
.subckt vcmr_buffer select vcmr lift nbias vdd vss

* input pair, 20 uA tail
* The output stage inverts, so the feedback enters on the diode side of the mirror.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xpair_fb mirror vcmr tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_in drive select tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_fb mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_in drive mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage, 0.6 mA
* The output PMOS runs at the current density of the mirror, so the drive node sits at
* the mirror level and the systematic offset stays small over supply and temperature.
xout vcmr drive vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 mult=24
xsink vcmr nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=60 mult=60

* lift output for the coarse bootstrap generator, 0.1 mA
* The generator charges its boost capacitor from this copy of the output every cycle.
* The copy shares the drive node and sits at VCMR within its mismatch, which only sets
* the lifted gate level, so that charge stays out of VCMR.
xout_lift lift drive vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xsink_lift lift nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
xdecouple_lift lift vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Miller compensation
xcomp drive vcmr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5

* decoupling, 1.8 pF
* The capacitor is kept small so that the loop, at 38 to 67 MHz, returns the kick of each
* cycle well before the coarse track phase ends. With 10 pF the recovery overshot and
* VCMR still sat 2 mV off at that instant for an input at +33 LSB.
xdecouple vcmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

.ends vcmr_buffer
