Fine array residual offset after auto-zero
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
cw_vhp vhp vss 30f
cw_vhn vhn vss 30f

* Subrange select: 4 for the middle level, then 0 and 7 for the ends
vsel0 sel0_source 0 pwl(0 0 600.9n 0 601n {vdd} 1150.9n {vdd} 1151n 0)
rsel0 sel0_source sel0 100
vselb0 selb0_source 0 pwl(0 {vdd} 600.9n {vdd} 601n 0 1150.9n 0 1151n {vdd})
rselb0 selb0_source selb0 100
vsel1 sel1_source 0 pwl(0 0)
rsel1 sel1_source sel1 100
vselb1 selb1_source 0 pwl(0 {vdd})
rselb1 selb1_source selb1 100
vsel2 sel2_source 0 pwl(0 0)
rsel2 sel2_source sel2 100
vselb2 selb2_source 0 pwl(0 {vdd})
rselb2 selb2_source selb2 100
vsel3 sel3_source 0 pwl(0 0)
rsel3 sel3_source sel3 100
vselb3 selb3_source 0 pwl(0 {vdd})
rselb3 selb3_source selb3 100
vsel4 sel4_source 0 pwl(0 {vdd} 600.9n {vdd} 601n 0)
rsel4 sel4_source sel4 100
vselb4 selb4_source 0 pwl(0 0 600.9n 0 601n {vdd})
rselb4 selb4_source selb4 100
vsel5 sel5_source 0 pwl(0 0)
rsel5 sel5_source sel5 100
vselb5 selb5_source 0 pwl(0 {vdd})
rselb5 selb5_source selb5 100
vsel6 sel6_source 0 pwl(0 0)
rsel6 sel6_source sel6 100
vselb6 selb6_source 0 pwl(0 {vdd})
rselb6 selb6_source selb6 100
vsel7 sel7_source 0 pwl(0 0 1150.9n 0 1151n {vdd})
rsel7 sel7_source sel7 100
vselb7 selb7_source 0 pwl(0 {vdd} 1150.9n {vdd} 1151n 0)
rselb7 selb7_source selb7 100

* Held input through the follower output resistance, about 200 ohm at 0.5 mA
* Each conversion holds its input far away for the first half of the reset, as the
* track-and-hold does while it tracks the other array's sample, then steps to a level
* of the sweep. The sweep runs in 2 LSB steps from 6 LSB below the lowest line to 4 LSB
* above the highest, so that every preamplifier sees at least two residues within
* 2 LSB of its threshold even with a few LSB of ladder or VCMR offset.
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
+ 550.2n {cm+(-33)*lsb/2} 562.4n {cm+(-33)*lsb/2} 562.6n {cm+(13)*lsb/2} 599.8n {cm+(13)*lsb/2}
+ 600.2n {cm+(33)*lsb/2} 612.4n {cm+(33)*lsb/2} 612.6n {cm+(-39)*lsb/2} 649.8n {cm+(-39)*lsb/2}
+ 650.2n {cm+(33)*lsb/2} 662.4n {cm+(33)*lsb/2} 662.6n {cm+(-37)*lsb/2} 699.8n {cm+(-37)*lsb/2}
+ 700.2n {cm+(33)*lsb/2} 712.4n {cm+(33)*lsb/2} 712.6n {cm+(-35)*lsb/2} 749.8n {cm+(-35)*lsb/2}
+ 750.2n {cm+(33)*lsb/2} 762.4n {cm+(33)*lsb/2} 762.6n {cm+(-33)*lsb/2} 799.8n {cm+(-33)*lsb/2}
+ 800.2n {cm+(33)*lsb/2} 812.4n {cm+(33)*lsb/2} 812.6n {cm+(-31)*lsb/2} 849.8n {cm+(-31)*lsb/2}
+ 850.2n {cm+(33)*lsb/2} 862.4n {cm+(33)*lsb/2} 862.6n {cm+(-29)*lsb/2} 899.8n {cm+(-29)*lsb/2}
+ 900.2n {cm+(33)*lsb/2} 912.4n {cm+(33)*lsb/2} 912.6n {cm+(-27)*lsb/2} 949.8n {cm+(-27)*lsb/2}
+ 950.2n {cm+(33)*lsb/2} 962.4n {cm+(33)*lsb/2} 962.6n {cm+(-25)*lsb/2} 999.8n {cm+(-25)*lsb/2}
+ 1000.2n {cm+(33)*lsb/2} 1012.4n {cm+(33)*lsb/2} 1012.6n {cm+(-23)*lsb/2} 1049.8n {cm+(-23)*lsb/2}
+ 1050.2n {cm+(33)*lsb/2} 1062.4n {cm+(33)*lsb/2} 1062.6n {cm+(-21)*lsb/2} 1099.8n {cm+(-21)*lsb/2}
+ 1100.2n {cm+(33)*lsb/2} 1112.4n {cm+(33)*lsb/2} 1112.6n {cm+(-19)*lsb/2} 1149.8n {cm+(-19)*lsb/2}
+ 1150.2n {cm+(-33)*lsb/2} 1162.4n {cm+(-33)*lsb/2} 1162.6n {cm+(17)*lsb/2} 1199.8n {cm+(17)*lsb/2}
+ 1200.2n {cm+(-33)*lsb/2} 1212.4n {cm+(-33)*lsb/2} 1212.6n {cm+(19)*lsb/2} 1249.8n {cm+(19)*lsb/2}
+ 1250.2n {cm+(-33)*lsb/2} 1262.4n {cm+(-33)*lsb/2} 1262.6n {cm+(21)*lsb/2} 1299.8n {cm+(21)*lsb/2}
+ 1300.2n {cm+(-33)*lsb/2} 1312.4n {cm+(-33)*lsb/2} 1312.6n {cm+(23)*lsb/2} 1349.8n {cm+(23)*lsb/2}
+ 1350.2n {cm+(-33)*lsb/2} 1362.4n {cm+(-33)*lsb/2} 1362.6n {cm+(25)*lsb/2} 1399.8n {cm+(25)*lsb/2}
+ 1400.2n {cm+(-33)*lsb/2} 1412.4n {cm+(-33)*lsb/2} 1412.6n {cm+(27)*lsb/2} 1449.8n {cm+(27)*lsb/2}
+ 1450.2n {cm+(-33)*lsb/2} 1462.4n {cm+(-33)*lsb/2} 1462.6n {cm+(29)*lsb/2} 1499.8n {cm+(29)*lsb/2}
+ 1500.2n {cm+(-33)*lsb/2} 1512.4n {cm+(-33)*lsb/2} 1512.6n {cm+(31)*lsb/2} 1549.8n {cm+(31)*lsb/2}
+ 1550.2n {cm+(-33)*lsb/2} 1562.4n {cm+(-33)*lsb/2} 1562.6n {cm+(33)*lsb/2} 1599.8n {cm+(33)*lsb/2}
+ 1600.2n {cm+(-33)*lsb/2} 1612.4n {cm+(-33)*lsb/2} 1612.6n {cm+(35)*lsb/2} 1649.8n {cm+(35)*lsb/2}
+ 1650.2n {cm+(-33)*lsb/2} 1662.4n {cm+(-33)*lsb/2} 1662.6n {cm+(37)*lsb/2} 1699.8n {cm+(37)*lsb/2})
rvhp vhp_source vhp 200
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
+ 550.2n {cm-(-33)*lsb/2} 562.4n {cm-(-33)*lsb/2} 562.6n {cm-(13)*lsb/2} 599.8n {cm-(13)*lsb/2}
+ 600.2n {cm-(33)*lsb/2} 612.4n {cm-(33)*lsb/2} 612.6n {cm-(-39)*lsb/2} 649.8n {cm-(-39)*lsb/2}
+ 650.2n {cm-(33)*lsb/2} 662.4n {cm-(33)*lsb/2} 662.6n {cm-(-37)*lsb/2} 699.8n {cm-(-37)*lsb/2}
+ 700.2n {cm-(33)*lsb/2} 712.4n {cm-(33)*lsb/2} 712.6n {cm-(-35)*lsb/2} 749.8n {cm-(-35)*lsb/2}
+ 750.2n {cm-(33)*lsb/2} 762.4n {cm-(33)*lsb/2} 762.6n {cm-(-33)*lsb/2} 799.8n {cm-(-33)*lsb/2}
+ 800.2n {cm-(33)*lsb/2} 812.4n {cm-(33)*lsb/2} 812.6n {cm-(-31)*lsb/2} 849.8n {cm-(-31)*lsb/2}
+ 850.2n {cm-(33)*lsb/2} 862.4n {cm-(33)*lsb/2} 862.6n {cm-(-29)*lsb/2} 899.8n {cm-(-29)*lsb/2}
+ 900.2n {cm-(33)*lsb/2} 912.4n {cm-(33)*lsb/2} 912.6n {cm-(-27)*lsb/2} 949.8n {cm-(-27)*lsb/2}
+ 950.2n {cm-(33)*lsb/2} 962.4n {cm-(33)*lsb/2} 962.6n {cm-(-25)*lsb/2} 999.8n {cm-(-25)*lsb/2}
+ 1000.2n {cm-(33)*lsb/2} 1012.4n {cm-(33)*lsb/2} 1012.6n {cm-(-23)*lsb/2} 1049.8n {cm-(-23)*lsb/2}
+ 1050.2n {cm-(33)*lsb/2} 1062.4n {cm-(33)*lsb/2} 1062.6n {cm-(-21)*lsb/2} 1099.8n {cm-(-21)*lsb/2}
+ 1100.2n {cm-(33)*lsb/2} 1112.4n {cm-(33)*lsb/2} 1112.6n {cm-(-19)*lsb/2} 1149.8n {cm-(-19)*lsb/2}
+ 1150.2n {cm-(-33)*lsb/2} 1162.4n {cm-(-33)*lsb/2} 1162.6n {cm-(17)*lsb/2} 1199.8n {cm-(17)*lsb/2}
+ 1200.2n {cm-(-33)*lsb/2} 1212.4n {cm-(-33)*lsb/2} 1212.6n {cm-(19)*lsb/2} 1249.8n {cm-(19)*lsb/2}
+ 1250.2n {cm-(-33)*lsb/2} 1262.4n {cm-(-33)*lsb/2} 1262.6n {cm-(21)*lsb/2} 1299.8n {cm-(21)*lsb/2}
+ 1300.2n {cm-(-33)*lsb/2} 1312.4n {cm-(-33)*lsb/2} 1312.6n {cm-(23)*lsb/2} 1349.8n {cm-(23)*lsb/2}
+ 1350.2n {cm-(-33)*lsb/2} 1362.4n {cm-(-33)*lsb/2} 1362.6n {cm-(25)*lsb/2} 1399.8n {cm-(25)*lsb/2}
+ 1400.2n {cm-(-33)*lsb/2} 1412.4n {cm-(-33)*lsb/2} 1412.6n {cm-(27)*lsb/2} 1449.8n {cm-(27)*lsb/2}
+ 1450.2n {cm-(-33)*lsb/2} 1462.4n {cm-(-33)*lsb/2} 1462.6n {cm-(29)*lsb/2} 1499.8n {cm-(29)*lsb/2}
+ 1500.2n {cm-(-33)*lsb/2} 1512.4n {cm-(-33)*lsb/2} 1512.6n {cm-(31)*lsb/2} 1549.8n {cm-(31)*lsb/2}
+ 1550.2n {cm-(-33)*lsb/2} 1562.4n {cm-(-33)*lsb/2} 1562.6n {cm-(33)*lsb/2} 1599.8n {cm-(33)*lsb/2}
+ 1600.2n {cm-(-33)*lsb/2} 1612.4n {cm-(-33)*lsb/2} 1612.6n {cm-(35)*lsb/2} 1649.8n {cm-(35)*lsb/2}
+ 1650.2n {cm-(-33)*lsb/2} 1662.4n {cm-(-33)*lsb/2} 1662.6n {cm-(37)*lsb/2} 1699.8n {cm-(37)*lsb/2})
rvhn vhn_source vhn 200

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

* Array under test, its latches and their loads
xarray vhp vhn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcmr op0 op1 op2 op3 op4 op5 op6 op7 op8 op9
+ op10 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 crst az trkh lin nbias vdd vss fine_array
xlatch0 op0 on0 stb q0 qb0 vdd vss latch
xlatch1 op1 on1 stb q1 qb1 vdd vss latch
xlatch2 op2 on2 stb q2 qb2 vdd vss latch
xlatch3 op3 on3 stb q3 qb3 vdd vss latch
xlatch4 op4 on4 stb q4 qb4 vdd vss latch
xlatch5 op5 on5 stb q5 qb5 vdd vss latch
xlatch6 op6 on6 stb q6 qb6 vdd vss latch
xlatch7 op7 on7 stb q7 qb7 vdd vss latch
xlatch8 op8 on8 stb q8 qb8 vdd vss latch
xlatch9 op9 on9 stb q9 qb9 vdd vss latch
xlatch10 op10 on10 stb q10 qb10 vdd vss latch
cload_q0 q0 vss 5f
cload_qb0 qb0 vss 5f
cload_q1 q1 vss 5f
cload_qb1 qb1 vss 5f
cload_q2 q2 vss 5f
cload_qb2 qb2 vss 5f
cload_q3 q3 vss 5f
cload_qb3 qb3 vss 5f
cload_q4 q4 vss 5f
cload_qb4 qb4 vss 5f
cload_q5 q5 vss 5f
cload_qb5 qb5 vss 5f
cload_q6 q6 vss 5f
cload_qb6 qb6 vss 5f
cload_q7 q7 vss 5f
cload_qb7 qb7 vss 5f
cload_q8 q8 vss 5f
cload_qb8 qb8 vss 5f
cload_q9 q9 vss 5f
cload_qb9 qb9 vss 5f
cload_q10 q10 vss 5f
cload_qb10 qb10 vss 5f

.control
set num_threads=1
save stb trkh vhp vhn vcmr r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 op0 op1 op2 op3 op4 op5 op6 op7 op8
+ op9 op10 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10

* show the load sources 0.55 ns before each strobe of the two end levels, for the
* headroom of each against its saturation voltage
let stops = 22
let count = 0
let next = 649.6n
stop when time > $&next
tran 0.1n 1701n 0 0.5n
while count < stops
  let now = time[length(time) - 1]
  echo "loads at $&now"
  show m : vds vdsat
  delete all
  let count = count + 1
  let next = 649.6n + 50n * count
  if count < stops
    stop when time > $&next
  end
  resume
end
echo "loads shown $&count"
wrdata fine_offset.txt v(stb) v(trkh) v(vhp) v(vhn) v(vcmr) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5)
+ v(r6) v(r7) v(r8) v(r9) v(r10) v(op0) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8)
+ v(op9) v(op10) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8) v(on9) v(on10)
echo "record written"
.endc
.end
