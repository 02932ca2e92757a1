Loop gain of every feedback loop of the core
vdd vdd 0 {vdd}

* VB replica loop: inject at vcmr, fed as the ladder's divider would
vref vcmr_source 0 dc 0.75 ac 1
rref vcmr_source vcmr 2.5k
cref vcmr 0 2p

* Front-end inputs at their common mode
vinp inp_source 0 1.0
vinn inn_source 0 1.0
rinp inp_source inp 50
rinn inn_source inn 50

* One front end resting in track, with the hold capacitors on vb
xbias nbias pbias vdd 0 bias
xth_track inp inn thp_track thn_track vb_track vdd vdd 0 vdd 0 track_hold
xsf_track thp_track thn_track vhp_track vhn_track vb_track vcmr nbias vdd 0 source_follower

* Another resting in hold, where vb sees its own decoupling only
xth_hold inp inn thp_hold thn_hold vb_hold 0 0 vdd vdd 0 track_hold
xsf_hold thp_hold thn_hold vhp_hold vhn_hold vb_hold vcmr nbias vdd 0 source_follower

* Follower loads: both flashes' input capacitors
xload_track_p vhp_track 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xload_track_n vhn_track 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xload_hold_p vhp_hold 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xload_hold_n vhn_hold 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* Bias core: inject current into nbias and probe the unit current
iinject 0 nbias dc 0 ac 1
vprobe probe 0 0.6
xprobe probe nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Open-loop copy of the nbias diode, fed the same current
idiode 0 diode dc 40u ac 1
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* Coarse preamplifier in auto-zero: tap, midpoint and held signal at mid-scale
vtap tap_source 0 0.75
rtap tap_source tap 50
vvcmr coarse_vcmr_source 0 0.75
rvcmr coarse_vcmr_source coarse_vcmr 50
vvhp vhp_source 0 0.75
rvhp vhp_source vhp 50
vvhn vhn_source 0 0.75
rvhn vhn_source vhn 50
vaz az 0 0
vtrk trk 0 {vdd}
vhld hld 0 0
xcoarse vhp vhn tap coarse_vcmr outp outn az trk hld nbias vdd 0 coarse_comparator

* Close the auto-zero loop outside the cell through copies of its feedback switches,
* each driving a copy of the gate load, so that it can be broken for injection
xfeedback_p return_p 0 outn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
lbreak_p return_p xcoarse.gp 1
xload_cap_p return_p 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xload_gate_p 0 return_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cinject_p inject_p xcoarse.gp 1
vinject_p inject_p 0 dc 0 ac 1
xfeedback_n return_n 0 outp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
lbreak_n return_n xcoarse.gn 1
xload_cap_n return_n 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xload_gate_n 0 return_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cinject_n inject_n xcoarse.gn 1
vinject_n inject_n 0 dc 0 ac -1

.control
set num_threads=1
save v(vcmr) v(xsf_track.replica) v(xsf_hold.replica) v(nbias) v(diode) i(vprobe)
+ v(return_p) v(xcoarse.gp)

* Set the open-loop copy's current to the bias core's own
op
let unit_current = -i(vprobe)
let diode_current = 4 * unit_current
alter idiode dc = $&diode_current

* VB loop, every other injection silent
alter iinject acmag = 0
alter idiode acmag = 0
alter vinject_p acmag = 0
alter vinject_n acmag = 0
ac dec 40 1k 10g

* Recover the loop gain from the closed loop, T = H / (1 - H)
* This holds because vcmr and the replica drive the two gates of one differential pair.
let closed_track = v(xsf_track.replica) / v(vcmr)
let closed_hold = v(xsf_hold.replica) / v(vcmr)
let loop_track = closed_track / (1 - closed_track)
let loop_hold = closed_hold / (1 - closed_hold)
let mag_track = abs(loop_track)
let mag_hold = abs(loop_hold)
let phase_track = cph(loop_track) * 180 / pi
let phase_hold = cph(loop_hold) * 180 / pi

* Margin in track
unlet f_track
meas ac f_track when mag_track=1 cross=last
unlet phase_at_track
meas ac phase_at_track find phase_track at=$&f_track
let margin_track = 180 + phase_at_track
let dc_track = mag_track[0]
echo "vb loop in track: dc loop gain $&dc_track, unity at $&f_track Hz, margin $&margin_track deg"

* Margin in hold
unlet f_hold
meas ac f_hold when mag_hold=1 cross=last
unlet phase_at_hold
meas ac phase_at_hold find phase_hold at=$&f_hold
let margin_hold = 180 + phase_at_hold
let dc_hold = mag_hold[0]
echo "vb loop in hold: dc loop gain $&dc_hold, unity at $&f_hold Hz, margin $&margin_hold deg"
let vb_margin_deg = min(margin_track, margin_hold)
echo "vb_margin_deg = $&vb_margin_deg"
set vb_margin = "$&vb_margin_deg"

* Coarse auto-zero loop, differential
alter vref acmag = 0
alter vinject_p acmag = 1
alter vinject_n acmag = -1
ac dec 20 1e5 1e11
let loop = -v(return_p) / v(xcoarse.gp)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_loop_db = loop_db[0]
unlet crossing
meas ac crossing when loop_db=0 fall=1
unlet phase_at_crossing
meas ac phase_at_crossing find loop_phase at=$&crossing
let autozero_margin_deg = 180 + phase_at_crossing
echo "coarse auto-zero loop: dc loop gain $&dc_loop_db dB, unity at $&crossing Hz"
echo "autozero_margin_deg = $&autozero_margin_deg"

* Worst margin of the two loops; the VB margin is carried over from its own plot
let vb_margin_deg = $vb_margin
let phase_margin_deg = min(vb_margin_deg, autozero_margin_deg)
echo "phase_margin_deg = $&phase_margin_deg"

* Bias core, a positive loop, stable while its gain stays below 1:
* compare the nbias impedance, closed against open, at 1 kHz
alter vinject_p acmag = 0
alter vinject_n acmag = 0
alter iinject acmag = 1
alter idiode acmag = 1
ac dec 10 1k 1meg
let closed_impedance = real(v(nbias)[0])
let open_impedance = real(v(diode)[0])
let bias_loop_gain = 1 - open_impedance / closed_impedance
echo "bias_loop_gain = $&bias_loop_gain"
.endc
.end
