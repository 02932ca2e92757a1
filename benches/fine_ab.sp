Fine arrays A and B, threshold difference at mid-scale
.param lsb=0.0131 cm=0.75

* Supplies, reference and trim at mid-code
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5
vtrim trim 0 0

* Bias, ladder, VCMR and switch matrix as in the core
xbias nbias pbias vdd vss bias
xladder vdd vss refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 vcmr_select
+ trim trim trim trim gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14
+ gs15 gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15
+ reference_ladder
xgain trim trim trim trim gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 vdd vss
+ trim_decoder
xvcmr vcmr_select vcmr vcmr_lift nbias vdd vss vcmr_buffer

xmatrix t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vdd vss
+ switch_matrix

* Coarse flash input caps on its taps, and wire estimates
xccoarse1 t8 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse2 t16 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse3 t24 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse4 t32 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse5 t40 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse6 t48 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccoarse7 t56 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_r0 r0 vss 10f
cw_r1 r1 vss 10f
cw_r2 r2 vss 10f
cw_r3 r3 vss 10f
cw_r4 r4 vss 10f
cw_r5 r5 vss 10f
cw_r6 r6 vss 10f
cw_r7 r7 vss 10f
cw_r8 r8 vss 10f
cw_r9 r9 vss 10f
cw_r10 r10 vss 10f
cw_vcmr vcmr vss 30f
cw_vhp_a vhp_a vss 30f
cw_vhn_a vhn_a vss 30f
cw_vhp_b vhp_b vss 30f
cw_vhn_b vhn_b vss 30f

* Subrange select 4, the middle level
vsel0 sel0_source 0 0
rsel0 sel0_source sel0 100
vselb0 selb0_source 0 {vdd}
rselb0 selb0_source selb0 100
vsel1 sel1_source 0 0
rsel1 sel1_source sel1 100
vselb1 selb1_source 0 {vdd}
rselb1 selb1_source selb1 100
vsel2 sel2_source 0 0
rsel2 sel2_source sel2 100
vselb2 selb2_source 0 {vdd}
rselb2 selb2_source selb2 100
vsel3 sel3_source 0 0
rsel3 sel3_source sel3 100
vselb3 selb3_source 0 {vdd}
rselb3 selb3_source selb3 100
vsel4 sel4_source 0 {vdd}
rsel4 sel4_source sel4 100
vselb4 selb4_source 0 0
rselb4 selb4_source selb4 100
vsel5 sel5_source 0 0
rsel5 sel5_source sel5 100
vselb5 selb5_source 0 {vdd}
rselb5 selb5_source selb5 100
vsel6 sel6_source 0 0
rsel6 sel6_source sel6 100
vselb6 selb6_source 0 {vdd}
rselb6 selb6_source selb6 100
vsel7 sel7_source 0 0
rsel7 sel7_source sel7 100
vselb7 selb7_source 0 {vdd}
rselb7 selb7_source selb7 100

* Held input, each array through its own 200 ohm
* In the core the follower drives both arrays. Each array is given its own copy of the
* follower's output resistance, because one resistor shared by both would halve it.
* Each conversion holds its input far away for the first half of the reset, then steps
* to a level of the sweep, in 2 LSB steps from 6 LSB below the lowest line to 4 LSB
* above the highest, as in the fine_offset testbench.
vvhp vhp_source 0 pwl(0 {cm+(33)*lsb/2}
+ 0.2n {cm+(33)*lsb/2} 12.4n {cm+(33)*lsb/2} 12.6n {cm+(-7)*lsb/2} 49.8n {cm+(-7)*lsb/2}
+ 50.2n {cm+(33)*lsb/2} 62.4n {cm+(33)*lsb/2} 62.6n {cm+(-7)*lsb/2} 99.8n {cm+(-7)*lsb/2}
+ 100.2n {cm+(33)*lsb/2} 112.4n {cm+(33)*lsb/2} 112.6n {cm+(-5)*lsb/2} 149.8n {cm+(-5)*lsb/2}
+ 150.2n {cm+(33)*lsb/2} 162.4n {cm+(33)*lsb/2} 162.6n {cm+(-3)*lsb/2} 199.8n {cm+(-3)*lsb/2}
+ 200.2n {cm+(33)*lsb/2} 212.4n {cm+(33)*lsb/2} 212.6n {cm+(-1)*lsb/2} 249.8n {cm+(-1)*lsb/2}
+ 250.2n {cm+(-33)*lsb/2} 262.4n {cm+(-33)*lsb/2} 262.6n {cm+(1)*lsb/2} 299.8n {cm+(1)*lsb/2}
+ 300.2n {cm+(-33)*lsb/2} 312.4n {cm+(-33)*lsb/2} 312.6n {cm+(3)*lsb/2} 349.8n {cm+(3)*lsb/2}
+ 350.2n {cm+(-33)*lsb/2} 362.4n {cm+(-33)*lsb/2} 362.6n {cm+(5)*lsb/2} 399.8n {cm+(5)*lsb/2}
+ 400.2n {cm+(-33)*lsb/2} 412.4n {cm+(-33)*lsb/2} 412.6n {cm+(7)*lsb/2} 449.8n {cm+(7)*lsb/2}
+ 450.2n {cm+(-33)*lsb/2} 462.4n {cm+(-33)*lsb/2} 462.6n {cm+(9)*lsb/2} 499.8n {cm+(9)*lsb/2}
+ 500.2n {cm+(-33)*lsb/2} 512.4n {cm+(-33)*lsb/2} 512.6n {cm+(11)*lsb/2} 549.8n {cm+(11)*lsb/2}
+ 550.2n {cm+(-33)*lsb/2} 562.4n {cm+(-33)*lsb/2} 562.6n {cm+(13)*lsb/2} 599.8n {cm+(13)*lsb/2})
rvhp_a vhp_source vhp_a 200
rvhp_b vhp_source vhp_b 200
vvhn vhn_source 0 pwl(0 {cm-(33)*lsb/2}
+ 0.2n {cm-(33)*lsb/2} 12.4n {cm-(33)*lsb/2} 12.6n {cm-(-7)*lsb/2} 49.8n {cm-(-7)*lsb/2}
+ 50.2n {cm-(33)*lsb/2} 62.4n {cm-(33)*lsb/2} 62.6n {cm-(-7)*lsb/2} 99.8n {cm-(-7)*lsb/2}
+ 100.2n {cm-(33)*lsb/2} 112.4n {cm-(33)*lsb/2} 112.6n {cm-(-5)*lsb/2} 149.8n {cm-(-5)*lsb/2}
+ 150.2n {cm-(33)*lsb/2} 162.4n {cm-(33)*lsb/2} 162.6n {cm-(-3)*lsb/2} 199.8n {cm-(-3)*lsb/2}
+ 200.2n {cm-(33)*lsb/2} 212.4n {cm-(33)*lsb/2} 212.6n {cm-(-1)*lsb/2} 249.8n {cm-(-1)*lsb/2}
+ 250.2n {cm-(-33)*lsb/2} 262.4n {cm-(-33)*lsb/2} 262.6n {cm-(1)*lsb/2} 299.8n {cm-(1)*lsb/2}
+ 300.2n {cm-(-33)*lsb/2} 312.4n {cm-(-33)*lsb/2} 312.6n {cm-(3)*lsb/2} 349.8n {cm-(3)*lsb/2}
+ 350.2n {cm-(-33)*lsb/2} 362.4n {cm-(-33)*lsb/2} 362.6n {cm-(5)*lsb/2} 399.8n {cm-(5)*lsb/2}
+ 400.2n {cm-(-33)*lsb/2} 412.4n {cm-(-33)*lsb/2} 412.6n {cm-(7)*lsb/2} 449.8n {cm-(7)*lsb/2}
+ 450.2n {cm-(-33)*lsb/2} 462.4n {cm-(-33)*lsb/2} 462.6n {cm-(9)*lsb/2} 499.8n {cm-(9)*lsb/2}
+ 500.2n {cm-(-33)*lsb/2} 512.4n {cm-(-33)*lsb/2} 512.6n {cm-(11)*lsb/2} 549.8n {cm-(11)*lsb/2}
+ 550.2n {cm-(-33)*lsb/2} 562.4n {cm-(-33)*lsb/2} 562.6n {cm-(13)*lsb/2} 599.8n {cm-(13)*lsb/2})
rvhn_a vhn_source vhn_a 200
rvhn_b vhn_source vhn_b 200

* Array phases, 100 ps edges through 50 ohm
* Every conversion takes 50 ns: reset, amplify, then the strobe at 50.15 ns.
vcrst crst_s 0 pulse({vdd} 0 25.05n 0.1n 0.1n 25.5n 50n)
rcrst crst_s crst 50
vaz az_s 0 pulse({vdd} 0 25.15n 0.1n 0.1n 25.4n 50n)
raz az_s az 50
vtrkh trkh_s 0 pulse({vdd} 0 25.35n 0.1n 0.1n 25.2n 50n)
rtrkh trkh_s trkh 50
vlin lin_s 0 pulse(0 {vdd} 25.65n 0.1n 0.1n 24.65n 50n)
rlin lin_s lin 50
vstb stb_s 0 pulse(0 {vdd} 50.15n 0.1n 0.1n 12.5n 50n)
rstb stb_s stb 50

* Arrays A and B on the same phases, their latches and loads
xarray_a vhp_a vhn_a r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcmr ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9
+ ap10 an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 crst az trkh lin nbias vdd vss fine_array
xlatch_a0 ap0 an0 stb fa0 fab0 vdd vss latch
xlatch_a1 ap1 an1 stb fa1 fab1 vdd vss latch
xlatch_a2 ap2 an2 stb fa2 fab2 vdd vss latch
xlatch_a3 ap3 an3 stb fa3 fab3 vdd vss latch
xlatch_a4 ap4 an4 stb fa4 fab4 vdd vss latch
xlatch_a5 ap5 an5 stb fa5 fab5 vdd vss latch
xlatch_a6 ap6 an6 stb fa6 fab6 vdd vss latch
xlatch_a7 ap7 an7 stb fa7 fab7 vdd vss latch
xlatch_a8 ap8 an8 stb fa8 fab8 vdd vss latch
xlatch_a9 ap9 an9 stb fa9 fab9 vdd vss latch
xlatch_a10 ap10 an10 stb fa10 fab10 vdd vss latch
cload_fa0 fa0 vss 5f
cload_fab0 fab0 vss 5f
cload_fa1 fa1 vss 5f
cload_fab1 fab1 vss 5f
cload_fa2 fa2 vss 5f
cload_fab2 fab2 vss 5f
cload_fa3 fa3 vss 5f
cload_fab3 fab3 vss 5f
cload_fa4 fa4 vss 5f
cload_fab4 fab4 vss 5f
cload_fa5 fa5 vss 5f
cload_fab5 fab5 vss 5f
cload_fa6 fa6 vss 5f
cload_fab6 fab6 vss 5f
cload_fa7 fa7 vss 5f
cload_fab7 fab7 vss 5f
cload_fa8 fa8 vss 5f
cload_fab8 fab8 vss 5f
cload_fa9 fa9 vss 5f
cload_fab9 fab9 vss 5f
cload_fa10 fa10 vss 5f
cload_fab10 fab10 vss 5f
xarray_b vhp_b vhn_b r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcmr bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bp10 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 crst az trkh lin nbias vdd vss fine_array
xlatch_b0 bp0 bn0 stb fb0 fbb0 vdd vss latch
xlatch_b1 bp1 bn1 stb fb1 fbb1 vdd vss latch
xlatch_b2 bp2 bn2 stb fb2 fbb2 vdd vss latch
xlatch_b3 bp3 bn3 stb fb3 fbb3 vdd vss latch
xlatch_b4 bp4 bn4 stb fb4 fbb4 vdd vss latch
xlatch_b5 bp5 bn5 stb fb5 fbb5 vdd vss latch
xlatch_b6 bp6 bn6 stb fb6 fbb6 vdd vss latch
xlatch_b7 bp7 bn7 stb fb7 fbb7 vdd vss latch
xlatch_b8 bp8 bn8 stb fb8 fbb8 vdd vss latch
xlatch_b9 bp9 bn9 stb fb9 fbb9 vdd vss latch
xlatch_b10 bp10 bn10 stb fb10 fbb10 vdd vss latch
cload_fb0 fb0 vss 5f
cload_fbb0 fbb0 vss 5f
cload_fb1 fb1 vss 5f
cload_fbb1 fbb1 vss 5f
cload_fb2 fb2 vss 5f
cload_fbb2 fbb2 vss 5f
cload_fb3 fb3 vss 5f
cload_fbb3 fbb3 vss 5f
cload_fb4 fb4 vss 5f
cload_fbb4 fbb4 vss 5f
cload_fb5 fb5 vss 5f
cload_fbb5 fbb5 vss 5f
cload_fb6 fb6 vss 5f
cload_fbb6 fbb6 vss 5f
cload_fb7 fb7 vss 5f
cload_fbb7 fbb7 vss 5f
cload_fb8 fb8 vss 5f
cload_fbb8 fbb8 vss 5f
cload_fb9 fb9 vss 5f
cload_fbb9 fbb9 vss 5f
cload_fb10 fb10 vss 5f
cload_fbb10 fbb10 vss 5f

.control
set num_threads=1
save stb trkh vhp_a vhn_a vhp_b vhn_b vcmr r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 ap0 ap1 ap2 ap3 ap4 ap5
+ ap6 ap7 ap8 ap9 ap10 an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7
+ bp8 bp9 bp10 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10
tran 0.1n 601n 0 0.5n
wrdata fine_ab.txt v(stb) v(trkh) v(vhp_a) v(vhn_a) v(vhp_b) v(vhn_b) v(vcmr) v(r0) v(r1) v(r2)
+ v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(ap0) v(ap1) v(ap2) v(ap3) v(ap4) v(ap5) v(ap6)
+ v(ap7) v(ap8) v(ap9) v(ap10) v(an0) v(an1) v(an2) v(an3) v(an4) v(an5) v(an6) v(an7) v(an8) v(an9)
+ v(an10) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bp8) v(bp9) v(bp10) v(bn0)
+ v(bn1) v(bn2) v(bn3) v(bn4) v(bn5) v(bn6) v(bn7) v(bn8) v(bn9) v(bn10)
echo "record written"
.endc
.end
