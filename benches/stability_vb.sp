VB replica loop gain and bias loop gain

vdd vdd 0 {vdd}

* inject at vcmr, fed as the ladder's divider would
vref vcmr_src 0 dc 0.75 ac 1
rref vcmr_src vcmr 2.5k
cref vcmr 0 2p

* rest the inputs at their common mode
vinp inp_src 0 1.0
vinn inn_src 0 1.0
rinp inp_src inp 50
rinn inn_src inn 50

* build one front end resting in track, with the hold capacitors on vb
xbias nbias pbias vdd 0 bias
xth_track inp inn thp_track thn_track vb_track vdd vdd 0 vdd 0 track_hold
xsf_track thp_track thn_track vhp_track vhn_track vb_track vcmr nbias vdd 0 source_follower

* build another resting in hold, where vb sees its own decoupling only
xth_hold inp inn thp_hold thn_hold vb_hold 0 0 vdd vdd 0 track_hold
xsf_hold thp_hold thn_hold vhp_hold vhn_hold vb_hold vcmr nbias vdd 0 source_follower

* load the followers
xload_track_p vhp_track 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xload_track_n vhn_track 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xload_hold_p vhp_hold 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xload_hold_n vhn_hold 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* inject current into nbias, and probe the unit current
iinject 0 nbias dc 0 ac 1
vprobe probe 0 0.6
xprobe probe nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy the nbias diode open loop, fed the same current
idiode 0 diode dc 40u ac 1
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

.control
set num_threads=1
save v(vcmr) v(xsf_track.replica) v(xsf_hold.replica) v(nbias) v(diode) i(vprobe)

* set the copy's current to the bias core's own
op
let unit_current = -i(vprobe)
let diode_current = 4 * unit_current
alter idiode dc = $&diode_current

* run the replica loop first, with the bias injections silent
alter iinject acmag = 0
alter idiode acmag = 0
ac dec 40 1k 10g

* recover the loop gain from the closed-loop response, T = H / (1 - H)
* This holds because vcmr and the replica drive the two gates of one differential pair.
let closed_track = v(xsf_track.replica) / v(vcmr)
let closed_hold = v(xsf_hold.replica) / v(vcmr)
let loop_track = closed_track / (1 - closed_track)
let loop_hold = closed_hold / (1 - closed_hold)
let mag_track = abs(loop_track)
let mag_hold = abs(loop_hold)
let phase_track = cph(loop_track) * 180 / pi
let phase_hold = cph(loop_hold) * 180 / pi

* find unity gain and the margin in track
unlet f_track
meas ac f_track when mag_track=1 cross=last
unlet phase_at_track
meas ac phase_at_track find phase_track at=$&f_track
let margin_track = 180 + phase_at_track
let dc_track = mag_track[0]
echo "track: dc loop gain = $&dc_track, unity at $&f_track Hz, margin $&margin_track deg"

* find unity gain and the margin in hold
unlet f_hold
meas ac f_hold when mag_hold=1 cross=last
unlet phase_at_hold
meas ac phase_at_hold find phase_hold at=$&f_hold
let margin_hold = 180 + phase_at_hold
let dc_hold = mag_hold[0]
echo "hold: dc loop gain = $&dc_hold, unity at $&f_hold Hz, margin $&margin_hold deg"
let phase_margin_deg = min(margin_track, margin_hold)
echo "phase_margin_deg = $&phase_margin_deg"

* compare the nbias impedance, closed against open, at 1 kHz
* The bias core is a positive loop, stable while its gain stays below 1.
alter vref acmag = 0
alter iinject acmag = 1
alter idiode acmag = 1
ac dec 10 1k 1meg
let closed_impedance = real(v(nbias)[0])
let open_impedance = real(v(diode)[0])
let bias_loop_gain = 1 - open_impedance / closed_impedance
echo "bias_loop_gain = $&bias_loop_gain"
.endc
.end
