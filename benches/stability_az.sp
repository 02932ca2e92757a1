* Coarse preamplifier auto-zero loop gain

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 10u
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap, midpoint and held signal at mid-scale through 50 ohm
vtap tap_s 0 0.75
rtap tap_s tap 50
vvcmr vcmr_s 0 0.75
rvcmr vcmr_s vcmr 50
vvhp vhp_s 0 0.75
rvhp vhp_s vhp 50
vvhn vhn_s 0 0.75
rvhn vhn_s vhn 50

* auto-zero phase: the cell's own feedback switches stay open, and the loop is
* closed below through copies of them so that it can be broken for injection
vaz az 0 0
vtrk trk 0 {vdd}
vhld hld 0 0
xcmp vhp vhn tap vcmr outp outn az trk hld nbias vdd vss coarse_comparator

* close each side through a 1 H break and inject through 1 F at the gate
* The switch copy drives a copy of the gate load (input cap and pair gate), so its pole stays in the loop.
xfeedback_p return_p vss outn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
lbreak_p return_p xcmp.gp 1
xload_cap_p return_p vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xload_gate_p vss return_p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cinject_p inject_p xcmp.gp 1
vinject_p inject_p 0 dc 0 ac 1
xfeedback_n return_n vss outp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
lbreak_n return_n xcmp.gn 1
xload_cap_n return_n vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xload_gate_n vss return_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cinject_n inject_n xcmp.gn 1
vinject_n inject_n 0 dc 0 ac -1

.control
set num_threads=1

* differential loop gain
ac dec 20 1e5 1e11
let loop = -v(return_p) / v(xcmp.gp)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_loop_db = loop_db[0]
echo "low-frequency loop gain $&dc_loop_db dB"
unlet crossing
meas ac crossing when loop_db=0 fall=1
unlet phase_at_crossing
meas ac phase_at_crossing find loop_phase at=$&crossing
let phase_margin_deg = 180 + phase_at_crossing
echo "unity_gain_hz = $&crossing"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
