Bias and VB start-up from a supply ramp

* ramp the supply from 0 V in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_follower vdd_follower 0 pwl(0 0 1u {vdd})

* feed vcmr as the ladder's divider would
vref vcmr_src 0 0.75
rref vcmr_src vcmr 2.5k
cref vcmr 0 2p

* rest the inputs at their common mode and the track-and-hold in track
vinp inp_src 0 1.0
vinn inn_src 0 1.0
rinp inp_src inp 50
rinn inn_src inn 50

* build the front end
xbias nbias pbias vdd 0 bias
xth inp inn thp thn vb vdd vdd 0 vdd 0 track_hold
xsf thp thn vhp vhn vb vcmr nbias vdd_follower 0 source_follower

* mirror into probe units and a stand-in for the rest of the core
vprobe_n probe_n 0 0.6
xprobe_n probe_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_p probe_p 0 0.9
xprobe_p probe_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcore_n core_n 0 0.6
xcore_n core_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=140
vcore_p core_p 0 0.9
xcore_p core_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
cw_nbias nbias 0 100f
cw_pbias pbias 0 100f

.control
set num_threads=1
save i(vprobe_n) i(vprobe_p) i(vcore_n) i(vcore_p) i(vdd_follower) v(vb)
tran 1n 2u uic

let ramp_end = 1u
let worst = 0
let probe_n = -i(vprobe_n)
let probe_p = i(vprobe_p)
let core_n = -i(vcore_n)
let core_p = i(vcore_p)
let follower = -i(vdd_follower)
let vb = v(vb)

* find the last exit from a 2% band around each final value
foreach name probe_n probe_p core_n core_p follower vb
  let signal = $name
  let final = signal[length(signal) - 1]
  let deviation = abs(signal - final) / abs(final)
  unlet t_last
  meas tran t_last when deviation=0.02 cross=last
  echo "$name final = $&final last outside 2% at $&t_last s"
  unlet settle
  let settle = (t_last - ramp_end) * 1e9
  let worst = max(worst, settle)
end

* count from the end of the ramp, zero when every current settles before it
let settle_ns = max(worst, 0)
echo "settle_ns = $&settle_ns"
.endc
.end
