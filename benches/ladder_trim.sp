Reference ladder trim steps and ranges
.param g0=0 g1=0 g2=0 g3=0 o0=0 o1=0 o2=0 o3=0

* supplies and reference
vdd vdd 0 {vdd}
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5

* static trim codes
vgain0 gain0 0 {g0*vdd}
vgain1 gain1 0 {g1*vdd}
vgain2 gain2 0 {g2*vdd}
vgain3 gain3 0 {g3*vdd}
voffset0 offset0 0 {o0*vdd}
voffset1 offset1 0 {o1*vdd}
voffset2 offset2 0 {o2*vdd}
voffset3 offset3 0 {o3*vdd}

* ladder, gain decoder and VCMR buffer as in the core
xgain gain0 gain1 gain2 gain3 gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 vdd 0 trim_decoder
xladder vdd 0 refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ vcmr_select offset0 offset1 offset2 offset3 gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 reference_ladder
xvcmr vcmr_select vcmr vcmr_lift nbias vdd 0 vcmr_buffer

* Front end for G_fe, fed from VCMR and loaded by both flashes
* The input holds +0.26 V for four cycles and then -0.26 V, so that the bias has settled.
vinp inp_source 0 pwl(0 1.13 108.5n 1.13 108.6n 0.87)
vinn inn_source 0 pwl(0 0.87 108.5n 0.87 108.6n 1.13)
rinp inp_source inp 50
rinn inn_source inn 50
vtrk trk_source 0 pulse({vdd} 0 7.7n 100p 100p 12.9n 25n)
vtrke trke_source 0 pulse({vdd} 0 7.5n 100p 100p 13.1n 25n)
vhld hld_source 0 pulse(0 {vdd} 8.0n 100p 100p 12.3n 25n)
rtrk trk_source trk 50
rtrke trke_source trke 50
rhld hld_source hld 50
xbias nbias pbias vdd 0 bias
xth inp inn thp thn vb trk trke hld vdd 0 track_hold
xsf thp thn vhp vhn vb vcmr nbias vdd 0 source_follower
xcoarse_p vhp 0 sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
xcoarse_n vhn 0 sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
xfine_p vhp 0 sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xfine_n vhn 0 sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
cw_load_p vhp 0 20f
cw_load_n vhn 0 20f

.control
set num_threads=1
save v(inp_source) v(inn_source) v(vhp) v(vhn) v(hld) v(t1) v(t63) v(vcmr) v(refp) v(refn)
+ v(xladder.gt0) v(xladder.gt1) v(xladder.gt2) v(xladder.gt3) v(xladder.gt4) v(xladder.gt5)
+ v(xladder.gt6) v(xladder.gt7) v(xladder.gt8) v(xladder.gt9) v(xladder.gt10) v(xladder.gt11)
+ v(xladder.gt12) v(xladder.gt13) v(xladder.gt14) v(xladder.gt15)
+ v(xladder.gb0) v(xladder.gb1) v(xladder.gb2) v(xladder.gb3) v(xladder.gb4) v(xladder.gb5)
+ v(xladder.gb6) v(xladder.gb7) v(xladder.gb8) v(xladder.gb9) v(xladder.gb10) v(xladder.gb11)
+ v(xladder.gb12) v(xladder.gb13) v(xladder.gb14) v(xladder.gb15)

* front-end gain at mid-code trim
tran 20p 147n 0 0.2n
wrdata trim_front_end.txt v(inp_source) v(inn_source) v(vhp) v(vhn) v(hld)
destroy all
setplot const

* offset sweep at mid gain, then gain sweep at mid offset, index = code + 8
echo "sweep index t1 t63 vcmr refp refn top_switch bottom_switch" > trim_points.txt
let sweep = 0
while sweep < 2
  let index = 0
  while index < 16
    let bit3 = 1 - floor(index/8)
    let bit2 = floor(index/4) - 2*floor(index/8)
    let bit1 = floor(index/2) - 2*floor(index/4)
    let bit0 = index - 2*floor(index/2)
    if sweep = 0
      alterparam o0 = $&bit0
      alterparam o1 = $&bit1
      alterparam o2 = $&bit2
      alterparam o3 = $&bit3
      let gain_index = 8
    else
      alterparam g0 = $&bit0
      alterparam g1 = $&bit1
      alterparam g2 = $&bit2
      alterparam g3 = $&bit3
      alterparam o0 = 0
      alterparam o1 = 0
      alterparam o2 = 0
      alterparam o3 = 0
      let gain_index = index
    end
    reset
    op

    * nodes beside the selected gain switches
    let gain_taps = 15 - gain_index
    set top_gain_node = xladder.gt$&gain_taps
    set bottom_gain_node = xladder.gb$&gain_taps
    let t1_v = v(t1)
    let t63_v = v(t63)
    let vcmr_v = v(vcmr)
    let refp_v = v(refp)
    let refn_v = v(refn)
    let top_v = v($top_gain_node)
    let bottom_v = v($bottom_gain_node)
    echo "$&sweep $&index $&t1_v $&t63_v $&vcmr_v $&refp_v $&refn_v $&top_v $&bottom_v" >> trim_points.txt
    set result_plot = $curplot
    setplot const
    destroy $result_plot
    let index = index + 1
  end
  let sweep = sweep + 1
end
.endc
.end
