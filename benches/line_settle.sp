Switch matrix line settling after a subrange change

* supplies and reference
vdd vdd 0 {vdd}
vgnd vss 0 0
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5

* trim codes at mid-code
rgain0 gain0 vss 1k
rgain1 gain1 vss 1k
rgain2 gain2 vss 1k
rgain3 gain3 vss 1k
roffset0 offset0 vss 1k
roffset1 offset1 vss 1k
roffset2 offset2 vss 1k
roffset3 offset3 vss 1k

* ladder, gain decoder and VCMR buffer as in the core
xgain gain0 gain1 gain2 gain3 gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 vdd vss trim_decoder
xladder vdd vss refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ vcmr_select offset0 offset1 offset2 offset3 gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 reference_ladder
xvcmr vcmr_select vcmr vcmr_lift nbias vdd vss vcmr_buffer

* Front end for G_fe, fed from VCMR and loaded by both flashes
* The input holds +0.26 V for four cycles and then -0.26 V, as in the trim bench.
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
xbias nbias pbias vdd vss bias
xth inp inn thp thn vb trk trke hld vdd vss track_hold
xsf thp thn vhp vhn vb vcmr nbias vdd vss source_follower
xfe_coarse_p vhp vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
xfe_coarse_n vhn vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
xfe_fine_p vhp vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xfe_fine_n vhn vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
cw_fe_p vhp vss 20f
cw_fe_n vhn vss 20f

xmatrix
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6
+ selb7 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10
+ vdd vss switch_matrix

* coarse comparator input caps
xccoarse1 t8 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse2 t16 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse3 t24 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse4 t32 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse5 t40 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse6 t48 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse7 t56 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* fine array input cap, wire and idle array switch
xcfine0 r0 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire0 r0 vss 25f
xcfine1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire1 r1 vss 25f
xcfine2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire2 r2 vss 25f
xcfine3 r3 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire3 r3 vss 25f
xcfine4 r4 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire4 r4 vss 25f
xcfine5 r5 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire5 r5 vss 25f
xcfine6 r6 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire6 r6 vss 25f
xcfine7 r7 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire7 r7 vss 25f
xcfine8 r8 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire8 r8 vss 25f
xcfine9 r9 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire9 r9 vss 25f
xcfine10 r10 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire10 r10 vss 25f

* subrange select 0 7 0 4 0 5 7 3, 100 ps edges
vsel0 sel0_source 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 80n 0 80.1n {vdd} 150n {vdd} 150.1n 0 220n 0 220.1n {vdd} 290n {vdd} 290.1n 0)
rsel0 sel0_source sel0 100
vselb0 selb0_source 0 pwl(0n 0 10n 0 10.1n {vdd} 80n {vdd} 80.1n 0 150n 0 150.1n {vdd} 220n {vdd} 220.1n 0 290n 0 290.1n {vdd})
rselb0 selb0_source selb0 100
vsel1 sel1_source 0 pwl(0n 0)
rsel1 sel1_source sel1 100
vselb1 selb1_source 0 pwl(0n {vdd})
rselb1 selb1_source selb1 100
vsel2 sel2_source 0 pwl(0n 0)
rsel2 sel2_source sel2 100
vselb2 selb2_source 0 pwl(0n {vdd})
rselb2 selb2_source selb2 100
vsel3 sel3_source 0 pwl(0n 0 430n 0 430.1n {vdd})
rsel3 sel3_source sel3 100
vselb3 selb3_source 0 pwl(0n {vdd} 430n {vdd} 430.1n 0)
rselb3 selb3_source selb3 100
vsel4 sel4_source 0 pwl(0n 0 150n 0 150.1n {vdd} 220n {vdd} 220.1n 0)
rsel4 sel4_source sel4 100
vselb4 selb4_source 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 220n 0 220.1n {vdd})
rselb4 selb4_source selb4 100
vsel5 sel5_source 0 pwl(0n 0 290n 0 290.1n {vdd} 360n {vdd} 360.1n 0)
rsel5 sel5_source sel5 100
vselb5 selb5_source 0 pwl(0n {vdd} 290n {vdd} 290.1n 0 360n 0 360.1n {vdd})
rselb5 selb5_source selb5 100
vsel6 sel6_source 0 pwl(0n 0)
rsel6 sel6_source sel6 100
vselb6 selb6_source 0 pwl(0n {vdd})
rselb6 selb6_source selb6 100
vsel7 sel7_source 0 pwl(0n 0 10n 0 10.1n {vdd} 80n {vdd} 80.1n 0 360n 0 360.1n {vdd} 430n {vdd} 430.1n 0)
rsel7 sel7_source sel7 100
vselb7 selb7_source 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 80n 0 80.1n {vdd} 360n {vdd} 360.1n 0 430n 0 430.1n {vdd})
rselb7 selb7_source selb7 100

.control
set num_threads=1
save v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10)
+ v(inp_source) v(inn_source) v(vhp) v(vhn) v(hld)
tran 20p 500n 0 0.5n
wrdata line_front_end.txt v(inp_source) v(inn_source) v(vhp) v(vhn) v(hld)
wrdata line_settle.txt v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10)
.endc
.end
