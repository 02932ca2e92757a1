* Coarse comparator decisions half an LSB around a tap

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 10u
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taps at the top and bottom coarse thresholds and the midpoint, 50 ohm sources
vtop top_s 0 1.065000
rtop top_s top 50
vbottom bottom_s 0 0.435000
rbottom bottom_s bottom 50
vvcmr vcmr_s 0 0.75
rvcmr vcmr_s vcmr 50

* held signal alternates half an LSB above and below each threshold
vvhp_top vhpt_s 0 pwl(0n 0.910781 25.75n 0.910781 25.8n 0.904219 50.75n 0.904219 50.8n 0.910781 75.75n 0.910781 75.8n 0.904219 100.75n 0.904219 100.8n 0.910781 125.75n 0.910781 125.8n 0.904219 150.75n 0.904219)
rvhpt vhpt_s vhpt 50
vvhn_top vhnt_s 0 pwl(0n 0.589219 25.75n 0.589219 25.8n 0.595781 50.75n 0.595781 50.8n 0.589219 75.75n 0.589219 75.8n 0.595781 100.75n 0.595781 100.8n 0.589219 125.75n 0.589219 125.8n 0.595781 150.75n 0.595781)
rvhnt vhnt_s vhnt 50
vvhp_bottom vhpb_s 0 pwl(0n 0.595781 25.75n 0.595781 25.8n 0.589219 50.75n 0.589219 50.8n 0.595781 75.75n 0.595781 75.8n 0.589219 100.75n 0.589219 100.8n 0.595781 125.75n 0.595781 125.8n 0.589219 150.75n 0.589219)
rvhpb vhpb_s vhpb 50
vvhn_bottom vhnb_s 0 pwl(0n 0.904219 25.75n 0.904219 25.8n 0.910781 50.75n 0.910781 50.8n 0.904219 75.75n 0.904219 75.8n 0.910781 100.75n 0.910781 100.8n 0.904219 125.75n 0.904219 125.8n 0.910781 150.75n 0.910781)
rvhnb vhnb_s vhnb 50

* coarse phases and strobe, 100 ps edges through 50 ohm
* The held signal changes at e4, when the track-and-hold starts tracking again.
vaz az_s 0 pulse(0 {vdd} 0.65n 0.1n 0.1n 11.85n 25n)
raz az_s az 50
vtrk trk_s 0 pulse(0 {vdd} 0.65n 0.1n 0.1n 12.05n 25n)
rtrk trk_s trk 50
vhld hld_s 0 pulse(0 {vdd} 13.05n 0.1n 0.1n 12.25n 25n)
rhld hld_s hld 50
vstb stb_s 0 pulse(0 {vdd} 0.15n 0.1n 0.1n 12.25n 25n)
rstb stb_s stb 50

xtop vhpt vhnt top vcmr pt nt az trk hld nbias vdd vss coarse_comparator
xbottom vhpb vhnb bottom vcmr pb nb az trk hld nbias vdd vss coarse_comparator
xlatch_top pt nt stb qt qbt vdd vss latch
xlatch_bottom pb nb stb qb qbb vdd vss latch

.control
set num_threads=1
save qt qb pt nt pb nb
tran 100p 150.3n
let preamp_diff = v(pt) - v(nt)
let errors = 0
foreach k 1 2 3 4 5
  let sample = 25e-9 * $k + 5e-9
  let expected = 1
  if $k = 2
    let expected = 0
  end
  if $k = 4
    let expected = 0
  end
  unlet top_out
  meas tran top_out find v(qt) at=$&sample
  unlet bottom_out
  meas tran bottom_out find v(qb) at=$&sample
  let errors = errors + abs((top_out gt 0.9) - expected) + abs((bottom_out gt 0.9) - expected)
end
unlet preamp_top
meas tran preamp_top find preamp_diff at=24.9e-9
unlet preamp_step
meas tran preamp_step find preamp_diff at=49.9e-9
let preamp_top_mv = 1000 * preamp_top
echo "preamp_top_mv = $&preamp_top_mv"
let preamp_step_mv = 1000 * preamp_step
echo "preamp_step_mv = $&preamp_step_mv"
echo "decision_errors = $&errors"
.endc

.end
