* Constant-gm bias
.subckt bias nbias pbias vdd vss

* set pbias with a diode and mirror it into nbias, four units each at 40 uA
xp_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xn_mirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* degenerate the wide side, K = 4
* The wide PMOS sits in its own n-well tied to its source, so the ratio sees no body
* effect. The resistor (about 3.5 kohm) sets 10 uA per unit at tt. The PMOS side is
* degenerated because a PMOS unit needs 1.35 V at ss, -40 C, leaving too little for a
* degenerated NMOS under it at 1.62 V.
xp_wide nbias pbias degen degen sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xr_degen vdd degen vss sky130_fd_pr__res_high_po w=4 l=42
xn_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* start up: a weak pull-up raises kick, which pulls pbias down until nbias is alive
xs_pullup kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_start pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
cw_nbias nbias vss 20f
cw_pbias pbias vss 20f

.ends
