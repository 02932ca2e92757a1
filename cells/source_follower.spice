* Source followers with VB replica loop
.subckt source_follower thp thn vhp vhn vb vcmr nbias vdd vss

* follow the top plates, body tied to source in deep n-well
* Ten 8/0.5 fingers at 0.5 mA give a gain of 0.98 and settle the 1.5 pF flash load in a
* fraction of a ns. Each group carries mult with m, so its one mismatch draw has the
* sigma of the whole group, and the replica draws its own.
xfollow_p vdd thp vhp vhp sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
xfollow_n vdd thn vhn vhn sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10

* sink 0.5 mA each, 50 bias units
xsink_p vhp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=50 mult=50
xsink_n vhn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=50 mult=50

* replicate one follower at a fifth of its current
* The fingers are 7 um, not 8, so the replica runs denser and the followers sit about
* 10 mV high. This cancels most of the amplifier's finite-gain error and centres the
* followers' hold-phase common mode, which sits about 10 mV below the track phase.
xreplica vdd vb replica replica sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
xreplica_sink replica nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10

* hold the replica at vcmr, 40 uA tail
* The pair and its load are 32 and 64 um2 so that their mismatch stays near 1 mV.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xpair_ref mirror vcmr tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_rep vb replica tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror the load, wide so the output device stays saturated with vb 0.2 V below VDD at ss
xload_ref mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xload_rep vb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* decouple vb, 2.4 pF in two plates, the loop's dominant pole
xdec_a vb vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xdec_b vb vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4

* well junctions, the follower p-wells against deep n-well on VDD
* The kit's well diodes stop ngspice on a time step too small even alone on a 100 ps
* edge, so each junction is the drain and source junction of an NMOS held off in that
* well, sized to the estimated well (16 x 10 um for ten fingers, about 60 fF).
xwell_p vdd vhp vdd vhp sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=31 as=31 pd=0 ps=0
xwell_n vdd vhn vdd vhn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=31 as=31 pd=0 ps=0
xwell_replica vdd replica vdd replica sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=7 as=7 pd=0 ps=0

* wiring
cw_vhp vhp vss 20f
cw_vhn vhn vss 20f
cw_vb vb vss 20f

.ends
