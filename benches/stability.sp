Loop gain of every feedback loop of the core
vdd vdd 0 {vdd}

* Reference, ladder and VCMR buffer at mid-code trim
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5
vtrim trim 0 0
xgain trim trim trim trim gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 vdd 0 trim_decoder
xladder vdd 0 refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ select_ladder trim trim trim trim gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 reference_ladder

* Inject in series with the buffer input: the buffer loop and the VB loops see it
vinject_select select select_ladder dc 0 ac 1
xvcmr select vcmr vcmr_lift nbias vdd 0 vcmr_buffer

* VCMR load other than the fine arrays: wiring
cw_vcmr vcmr 0 30f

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

* Coarse preamplifier in auto-zero on tap 32, held signal at mid-scale from the followers
* The switch gates rest at their track levels: az_b and trk_b low, the track generator's
* gate lifted by 0.75 VDD above VCMR, and the hold generators off.
vaz_b az_b 0 0
vtrk_b trk_b 0 0
vgate_cm gate_cm 0 {0.75 + 0.75*vdd}
vgate_p gate_p 0 0
vgate_n gate_n 0 0
xcoarse vhp_track vhn_track t32 vcmr outp outn az_b trk_b gate_cm gate_p gate_n nbias vdd 0
+ coarse_comparator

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
save v(select) v(vcmr) v(xsf_track.replica) v(xsf_hold.replica) v(nbias) v(diode) i(vprobe)
+ v(return_p) v(xcoarse.gp)

* set the open-loop copy's current to the bias core's own
op
let unit_current = -i(vprobe)
let diode_current = 4 * unit_current
alter idiode dc = $&diode_current

* buffer and VB loops, every other injection silent
alter iinject acmag = 0
alter idiode acmag = 0
alter vinject_p acmag = 0
alter vinject_n acmag = 0
ac dec 40 1k 10g
let select_re = real(v(select))
let select_im = imag(v(select))
let vcmr_re = real(v(vcmr))
let vcmr_im = imag(v(vcmr))
let replica_track_re = real(v(xsf_track.replica))
let replica_track_im = imag(v(xsf_track.replica))
let replica_hold_re = real(v(xsf_hold.replica))
let replica_hold_im = imag(v(xsf_hold.replica))
wrdata stability_common.txt select_re select_im vcmr_re vcmr_im replica_track_re replica_track_im
+ replica_hold_re replica_hold_im

* coarse auto-zero loop, differential
alter vinject_select acmag = 0
alter vinject_p acmag = 1
alter vinject_n acmag = -1
ac dec 20 1e5 1e11
let returned_re = real(v(return_p))
let returned_im = imag(v(return_p))
let injected_re = real(v(xcoarse.gp))
let injected_im = imag(v(xcoarse.gp))
wrdata stability_autozero.txt returned_re returned_im injected_re injected_im

* bias core impedance at 1 kHz, closed against open
alter vinject_p acmag = 0
alter vinject_n acmag = 0
alter iinject acmag = 1
alter idiode acmag = 1
ac dec 10 1k 1meg
let closed_re = real(v(nbias))
let closed_im = imag(v(nbias))
let open_re = real(v(diode))
let open_im = imag(v(diode))
wrdata stability_bias.txt closed_re closed_im open_re open_im
.endc
.end
