Track-and-hold settling and front-end gain

vdd vdd 0 {vdd}

* feed vcmr as the ladder's divider would
vref vcmr_src 0 0.75
rref vcmr_src vcmr 2.5k
cref vcmr 0 2p

* step the input once a cycle, while the input switches are open
* Cycle 1 only warms up the replica loop and leaves a full-scale charge on the top plates.
vinp inp_src 0 pwl(0 1.0 8.5n 1 8.6n 1.26 33.5n 1.26 33.6n 0.74 58.5n 0.74 58.6n 0.78
+ 83.5n 0.78 83.6n 1 108.5n 1 108.6n 1.26 133.5n 1.26 133.6n 0.74 158.5n 0.74 158.6n 1.26)
vinn inn_src 0 pwl(0 1.0 8.5n 1 8.6n 0.74 33.5n 0.74 33.6n 1.26 58.5n 1.26 58.6n 1.22
+ 83.5n 1.22 83.6n 1 108.5n 1 108.6n 0.74 133.5n 0.74 133.6n 1.26 158.5n 1.26 158.6n 0.74)
rinp inp_src inp 50
rinn inn_src inn 50

* drive trk from e4 to f2, trke from e4 to f1, hld from f3 to e3
* Cycle k starts at 25k - 5 ns, so the operating point is taken in a track phase.
vtrk trk_src 0 pulse({vdd} 0 7.7n 100p 100p 12.9n 25n)
vtrke trke_src 0 pulse({vdd} 0 7.5n 100p 100p 13.1n 25n)
vhld hld_src 0 pulse(0 {vdd} 8.0n 100p 100p 12.3n 25n)
rtrk trk_src trk 50
rtrke trke_src trke 50
rhld hld_src hld 50

* build the front end
xbias nbias pbias vdd 0 bias
xth inp inn thp thn vb trk trke hld vdd 0 track_hold
xsf thp thn vhp vhn vb vcmr nbias vdd 0 source_follower

* load each side with seven coarse and eleven fine input capacitors, 100 fF each
xcoarse_p vhp 0 sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
xcoarse_n vhn 0 sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
xfine_p vhp 0 sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xfine_n vhn 0 sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
cw_load_p vhp 0 20f
cw_load_n vhn 0 20f

.control
set num_threads=1
save v(inp) v(inn) v(thp) v(thn) v(vb) v(vhp) v(vhn) v(vcmr) v(xth.bottom_p) v(xth.bottom_n)
tran 20p 196n

* list the levels of cycles 2 to 7
compose level values 0.74 0.78 1.0 1.26 0.74 1.26
let cap_p = v(xth.bottom_p) - v(thn) + v(vb)
let cap_n = v(xth.bottom_n) - v(thp) + v(vb)
let vh_diff = v(vhp) - v(vhn)
let vh_cm = (v(vhp) + v(vhn)) / 2 - v(vcmr)
let settle_worst = 0
let cm_worst = 0
let held = vector(6)

foreach k 2 3 4 5 6 7
  let index = $k - 2
  let inp_level = level[index]
  let inn_level = 2 - inp_level
  let t_settle = 25n * $k + 7.2n
  let t_track_end = 25n * $k + 7.4n
  let t_hold_end = 25n * $k + 20.15n

  * compare each hold capacitor with its final voltage 11.5 ns into the track phase
  unlet e_p
  meas tran e_p find cap_p at=$&t_settle
  unlet e_n
  meas tran e_n find cap_n at=$&t_settle
  unlet error_p error_n
  let error_p = abs(e_p - inp_level) * 1000
  let error_n = abs(e_n - inn_level) * 1000
  echo "cycle $k inp = $&inp_level settle error p = $&error_p mV n = $&error_n mV"
  let settle_worst = max(settle_worst, max(error_p, error_n))

  * read the held output just before the strobe, and the common mode in both phases
  unlet vd
  meas tran vd find vh_diff at=$&t_hold_end
  let held[index] = vd
  unlet cm_hold
  meas tran cm_hold find vh_cm at=$&t_hold_end
  unlet cm_track
  meas tran cm_track find vh_cm at=$&t_track_end
  unlet cm_error
  let cm_error = max(abs(cm_hold), abs(cm_track)) * 1000
  echo "cycle $k held diff = $&vd V cm hold = $&cm_hold cm track = $&cm_track"
  let cm_worst = max(cm_worst, cm_error)
end

* take the gain from the full-scale levels of each sign
let th_gain = ((held[3] - held[0]) + (held[5] - held[4])) / (2 * 1.04)
let th_settle_error_mv = settle_worst
let vh_cm_error_mv = cm_worst
echo "th_settle_error_mv = $&th_settle_error_mv"
echo "th_gain = $&th_gain"
echo "vh_cm_error_mv = $&vh_cm_error_mv"
.endc
.end
