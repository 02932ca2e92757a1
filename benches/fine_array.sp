Fine array in its core surroundings
.param lsb=15.625m period=25n port_load=5f

* Supplies, reference and trim at mid-code
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5
vtrim trim 0 0

* Clock, rising edges at 1 ns + k periods
vclk clk_source 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 12.4n {period})
rclk clk_source clk 50

* Input in pairs of samples, so that both arrays convert every level
* Two pairs at -33 LSB and two at +33 LSB, then four levels 0.1 to 0.85 LSB above
* fine threshold 3, for the decision times.
vinp inp_source 0 pwl(0 {1+0.5*(-33)*lsb}
+ 95.8n {1+0.5*(-33)*lsb} 96n {1+0.5*(33)*lsb}
+ 195.8n {1+0.5*(33)*lsb} 196n {1+0.5*(3.1)*lsb}
+ 245.8n {1+0.5*(3.1)*lsb} 246n {1+0.5*(3.35)*lsb}
+ 295.8n {1+0.5*(3.35)*lsb} 296n {1+0.5*(3.6)*lsb}
+ 345.8n {1+0.5*(3.6)*lsb} 346n {1+0.5*(3.85)*lsb})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 {1-0.5*(-33)*lsb}
+ 95.8n {1-0.5*(-33)*lsb} 96n {1-0.5*(33)*lsb}
+ 195.8n {1-0.5*(33)*lsb} 196n {1-0.5*(3.1)*lsb}
+ 245.8n {1-0.5*(3.1)*lsb} 246n {1-0.5*(3.35)*lsb}
+ 295.8n {1-0.5*(3.35)*lsb} 296n {1-0.5*(3.6)*lsb}
+ 345.8n {1-0.5*(3.6)*lsb} 346n {1-0.5*(3.85)*lsb})
rinn inn_source inn 50

* Bias, clocks and front end as in the core
xbias nbias pbias vdd vss bias
xclock clk p strobe_c load_c trk trke hld crst_a az_a trkh_a lin_a stb_a crst_b az_b trkh_b lin_b
+ stb_b vdd vss clock_generator
xth inp inn thp thn vb trk trke hld vdd vss track_hold
xsf thp thn vhp vhn vb vcmr nbias vdd vss source_follower

* Reference ladder, trim and VCMR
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


* Subrange through the coarse register, loaded by the clock generator as in the core
* The thermometer inputs change well inside a cycle, so the register takes subrange 7 at
* the load after 110 ns and subrange 4 at the load after 210 ns, and the lines move at
* the load edge, after the array that samples has opened its held-node switches.
vd1 d1 0 pwl(0 0 109.9n 0 110n {vdd})
vd2 d2 0 pwl(0 0 109.9n 0 110n {vdd})
vd3 d3 0 pwl(0 0 109.9n 0 110n {vdd})
vd4 d4 0 pwl(0 0 109.9n 0 110n {vdd})
vd5 d5 0 pwl(0 0 109.9n 0 110n {vdd} 209.9n {vdd} 210n 0)
vd6 d6 0 pwl(0 0 109.9n 0 110n {vdd} 209.9n {vdd} 210n 0)
vd7 d7 0 pwl(0 0 109.9n 0 110n {vdd} 209.9n {vdd} 210n 0)
xclogic d1 d2 d3 d4 d5 d6 d7 load_c c1 c2 c3 c4 c5 c6 c7 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 vdd vss coarse_logic
xmatrix t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vdd vss
+ switch_matrix

* Coarse flash load on the held nodes and VCMR, seven 72 fF input caps in one
xcload_p vhp vss sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9
xcload_n vhn vss sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9
xcload_cm vcmr vss sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9

* Both fine arrays with their latches; A is measured
xfine_a vhp vhn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcmr pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9
+ pa10 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 crst_a az_a trkh_a lin_a nbias vdd vss
+ fine_array
xfine_b vhp vhn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcmr pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9
+ pb10 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 crst_b az_b trkh_b lin_b nbias vdd vss
+ fine_array
xlatch_a0 pa0 na0 stb_a fa0 fab0 vdd vss fine_latch
xlatch_a1 pa1 na1 stb_a fa1 fab1 vdd vss fine_latch
xlatch_a2 pa2 na2 stb_a fa2 fab2 vdd vss fine_latch
xlatch_a3 pa3 na3 stb_a fa3 fab3 vdd vss fine_latch
xlatch_a4 pa4 na4 stb_a fa4 fab4 vdd vss fine_latch
xlatch_a5 pa5 na5 stb_a fa5 fab5 vdd vss fine_latch
xlatch_a6 pa6 na6 stb_a fa6 fab6 vdd vss fine_latch
xlatch_a7 pa7 na7 stb_a fa7 fab7 vdd vss fine_latch
xlatch_a8 pa8 na8 stb_a fa8 fab8 vdd vss fine_latch
xlatch_a9 pa9 na9 stb_a fa9 fab9 vdd vss fine_latch
xlatch_a10 pa10 na10 stb_a fa10 fab10 vdd vss fine_latch
xlatch_b0 pb0 nb0 stb_b fb0 fbb0 vdd vss fine_latch
xlatch_b1 pb1 nb1 stb_b fb1 fbb1 vdd vss fine_latch
xlatch_b2 pb2 nb2 stb_b fb2 fbb2 vdd vss fine_latch
xlatch_b3 pb3 nb3 stb_b fb3 fbb3 vdd vss fine_latch
xlatch_b4 pb4 nb4 stb_b fb4 fbb4 vdd vss fine_latch
xlatch_b5 pb5 nb5 stb_b fb5 fbb5 vdd vss fine_latch
xlatch_b6 pb6 nb6 stb_b fb6 fbb6 vdd vss fine_latch
xlatch_b7 pb7 nb7 stb_b fb7 fbb7 vdd vss fine_latch
xlatch_b8 pb8 nb8 stb_b fb8 fbb8 vdd vss fine_latch
xlatch_b9 pb9 nb9 stb_b fb9 fbb9 vdd vss fine_latch
xlatch_b10 pb10 nb10 stb_b fb10 fbb10 vdd vss fine_latch

* Encoder input loads on the latch outputs that leave the core
cload_fa0 fa0 vss {port_load}
cload_fa1 fa1 vss {port_load}
cload_fa2 fa2 vss {port_load}
cload_fa3 fa3 vss {port_load}
cload_fa4 fa4 vss {port_load}
cload_fa5 fa5 vss {port_load}
cload_fa6 fa6 vss {port_load}
cload_fa7 fa7 vss {port_load}
cload_fa8 fa8 vss {port_load}
cload_fa9 fa9 vss {port_load}
cload_fa10 fa10 vss {port_load}
cload_fb0 fb0 vss {port_load}
cload_fb1 fb1 vss {port_load}
cload_fb2 fb2 vss {port_load}
cload_fb3 fb3 vss {port_load}
cload_fb4 fb4 vss {port_load}
cload_fb5 fb5 vss {port_load}
cload_fb6 fb6 vss {port_load}
cload_fb7 fb7 vss {port_load}
cload_fb8 fb8 vss {port_load}
cload_fb9 fb9 vss {port_load}
cload_fb10 fb10 vss {port_load}

* Wire estimates as in the core
cw_vhp vhp vss 30f
cw_vhn vhn vss 30f
cw_vcmr vcmr vss 30f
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
cw_trk trk vss 15f
cw_trke trke vss 15f
cw_hld hld vss 15f
cw_crst_a crst_a vss 15f
cw_az_a az_a vss 15f
cw_trkh_a trkh_a vss 15f
cw_lin_a lin_a vss 15f
cw_stb_a stb_a vss 15f
cw_crst_b crst_b vss 15f
cw_az_b az_b vss 15f
cw_trkh_b trkh_b vss 15f
cw_lin_b lin_b vss 15f
cw_stb_b stb_b vss 15f

.control
set num_threads=1
save clk stb_a lin_a az_a inp_source inn_source xfine_a.crst_hold xfine_a.az_b xfine_a.trkh_b
+ xfine_a.vbias xfine_a.vlatch r5 vhp vhn vcmr xfine_a.ap0 xfine_a.ap1 xfine_a.ap2 xfine_a.ap3
+ xfine_a.ap4 xfine_a.ap5 xfine_a.ap6 xfine_a.ap7 xfine_a.ap8 xfine_a.ap9 xfine_a.ap10
+ xfine_a.an0 xfine_a.an1 xfine_a.an2 xfine_a.an3 xfine_a.an4 xfine_a.an5 xfine_a.an6
+ xfine_a.an7 xfine_a.an8 xfine_a.an9 xfine_a.an10 pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10
+ na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fab0
+ fab1 fab2 fab3 fab4 fab5 fab6 fab7 fab8 fab9 fab10
tran 0.1n 440n 0 0.5n
wrdata fine_array.txt v(clk) v(stb_a) v(lin_a) v(az_a) v(inp_source) v(inn_source)
+ v(xfine_a.crst_hold) v(xfine_a.az_b) v(xfine_a.trkh_b) v(xfine_a.vbias) v(xfine_a.vlatch)
+ v(r5) v(vhp) v(vhn) v(vcmr) v(xfine_a.ap0) v(xfine_a.ap1) v(xfine_a.ap2) v(xfine_a.ap3)
+ v(xfine_a.ap4) v(xfine_a.ap5) v(xfine_a.ap6) v(xfine_a.ap7) v(xfine_a.ap8) v(xfine_a.ap9)
+ v(xfine_a.ap10) v(xfine_a.an0) v(xfine_a.an1) v(xfine_a.an2) v(xfine_a.an3) v(xfine_a.an4)
+ v(xfine_a.an5) v(xfine_a.an6) v(xfine_a.an7) v(xfine_a.an8) v(xfine_a.an9) v(xfine_a.an10)
+ v(pa0) v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(pa7) v(pa8) v(pa9) v(pa10) v(na0) v(na1)
+ v(na2) v(na3) v(na4) v(na5) v(na6) v(na7) v(na8) v(na9) v(na10) v(fa0) v(fa1) v(fa2) v(fa3)
+ v(fa4) v(fa5) v(fa6) v(fa7) v(fa8) v(fa9) v(fa10) v(fab0) v(fab1) v(fab2) v(fab3) v(fab4)
+ v(fab5) v(fab6) v(fab7) v(fab8) v(fab9) v(fab10)
echo "record written"
.endc
.end
