Bias start-up from a supply ramp

* ramp the supply and the reference from 0 V in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vrefp refp_source 0 pwl(0 0 1u 1.25)
rrefp refp_source refp 5
vrefn refn_source 0 pwl(0 0 1u 0.25)
rrefn refn_source refn 5
vtrim trim 0 0

* rest the inputs at their common mode and the track-and-hold in track
vinp inp_source 0 pwl(0 0 1u 1.0)
vinn inn_source 0 pwl(0 0 1u 1.0)
rinp inp_source inp 50
rinn inn_source inn 50

* build the bias chain: core bias, front end, reference and VCMR buffer
xbias nbias pbias vdd 0 bias
xth inp inn thp thn vb vdd vdd 0 vdd 0 track_hold
xsf thp thn vhp vhn vb vcmr nbias vdd 0 source_follower
xladder vdd 0 refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 vcmr_select
+ trim trim trim trim gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14
+ gs15 gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15
+ reference_ladder
xgain trim trim trim trim gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 vdd 0
+ trim_decoder
xvcmr vcmr_select vcmr vcmr_lift nbias vdd 0 vcmr_buffer

* hold one fine array in compare on the lines of subrange 4, with its local bias
xfine vhp vhn t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 vcmr op0 op1 op2 op3 op4 op5 op6 op7
+ op8 op9 op10 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 0 0 0 vdd nbias vdd 0 fine_array

* mirror into probe units, and load nbias with the gates of the coarse tails left out
vprobe_n probe_n 0 0.6
xprobe_n probe_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_p probe_p 0 0.9
xprobe_p probe_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcore_n core_n 0 0.6
xcore_n core_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=57 mult=57
cw_nbias nbias 0 100f

.control
set num_threads=1
save i(vprobe_n) i(vprobe_p) i(vcore_n) i(vdd) v(vb) v(vcmr) v(xfine.vbias) v(xfine.vlatch) v(nbias)
tran 1n 2u uic

let ramp_end = 1u
let worst = 0
let probe_n = -i(vprobe_n)
let probe_p = i(vprobe_p)
let core_n = -i(vcore_n)
let supply = -i(vdd)
let vb = v(vb)
let vcmr = v(vcmr)
let vbias = v(xfine.vbias)
let vlatch = v(xfine.vlatch)
let nbias = v(nbias)

* find the last exit from a 2% band around each final value
foreach name probe_n probe_p core_n supply nbias vb vcmr vbias vlatch
  let signal = $name
  let final = signal[length(signal) - 1]
  let deviation = abs(signal - final) / abs(final)
  let settle = 0
  if vecmax(deviation) > 0.02
    let t_last = -1
    meas tran t_last when deviation=0.02 cross=last
    if t_last < 0
      echo "startup: no crossing found for $name"
      quit 1
    end
    let settle = (t_last - ramp_end) * 1e9
  end
  echo "$name final = $&final, settles $&settle ns after the ramp"
  let worst = max(worst, settle)
end

* count from the end of the ramp, zero when every node settles before it
let settle_ns = max(worst, 0)
echo "settle_ns = $&settle_ns"
.endc
.end
