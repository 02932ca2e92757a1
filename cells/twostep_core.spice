* Two-step ADC core

.subckt twostep_core inp inn refp refn clk gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3
+ c1 c2 c3 c4 c5 c6 c7 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7
+ fb8 fb9 fb10 p vdd vss

* Bias and clocks
xbias nbias pbias vdd vss bias
xclock clk p strobe_c load_c trk trke hld crst_a az_a trkh_a lin_a stb_a crst_b az_b trkh_b lin_b
+ stb_b vdd vss clock_generator

* Front end
xth inp inn thp thn vb trk trke hld vdd vss track_hold
xsf thp thn vhp vhn vb vcmr nbias vdd vss source_follower

* Reference ladder, trim and VCMR
xladder vdd vss refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 vcmr_select
+ offset0 offset1 offset2 offset3 gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14
+ gs15 gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15
+ reference_ladder
xgain gain0 gain1 gain2 gain3 gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 vdd vss
+ trim_decoder
xvcmr vcmr_select vcmr vcmr_lift nbias vdd vss vcmr_buffer

* Coarse flash, thresholds on taps 8, 16 .. 56
xcoarse_driver vhp vhn vcmr_lift trke trk hld caz_b ctrk_b cgate_cm cgate_p cgate_n vdd vss coarse_driver
xcoarse1 vhp vhn t8 vcmr cp1 cn1 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd vss
+ coarse_comparator
xcoarse2 vhp vhn t16 vcmr cp2 cn2 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd vss
+ coarse_comparator
xcoarse3 vhp vhn t24 vcmr cp3 cn3 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd vss
+ coarse_comparator
xcoarse4 vhp vhn t32 vcmr cp4 cn4 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd vss
+ coarse_comparator
xcoarse5 vhp vhn t40 vcmr cp5 cn5 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd vss
+ coarse_comparator
xcoarse6 vhp vhn t48 vcmr cp6 cn6 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd vss
+ coarse_comparator
xcoarse7 vhp vhn t56 vcmr cp7 cn7 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd vss
+ coarse_comparator
xclatch1 cp1 cn1 strobe_c cd1 cdn1 vdd vss latch
xclatch2 cp2 cn2 strobe_c cd2 cdn2 vdd vss latch
xclatch3 cp3 cn3 strobe_c cd3 cdn3 vdd vss latch
xclatch4 cp4 cn4 strobe_c cd4 cdn4 vdd vss latch
xclatch5 cp5 cn5 strobe_c cd5 cdn5 vdd vss latch
xclatch6 cp6 cn6 strobe_c cd6 cdn6 vdd vss latch
xclatch7 cp7 cn7 strobe_c cd7 cdn7 vdd vss latch
xclogic cd1 cd2 cd3 cd4 cd5 cd6 cd7 load_c c1 c2 c3 c4 c5 c6 c7 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 vdd vss coarse_logic

* Switch matrix
xmatrix t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vdd vss
+ switch_matrix

* Fine arrays in ping-pong
xfine_a vhp vhn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcmr ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9 ap10
+ an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 crst_a az_a trkh_a lin_a nbias vdd vss fine_array
xfine_b vhp vhn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcmr bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 crst_b az_b trkh_b lin_b nbias vdd vss fine_array
xflatch_a0 ap0 an0 stb_a fa0 fab0 vdd vss fine_latch
xflatch_a1 ap1 an1 stb_a fa1 fab1 vdd vss fine_latch
xflatch_a2 ap2 an2 stb_a fa2 fab2 vdd vss fine_latch
xflatch_a3 ap3 an3 stb_a fa3 fab3 vdd vss fine_latch
xflatch_a4 ap4 an4 stb_a fa4 fab4 vdd vss fine_latch
xflatch_a5 ap5 an5 stb_a fa5 fab5 vdd vss fine_latch
xflatch_a6 ap6 an6 stb_a fa6 fab6 vdd vss fine_latch
xflatch_a7 ap7 an7 stb_a fa7 fab7 vdd vss fine_latch
xflatch_a8 ap8 an8 stb_a fa8 fab8 vdd vss fine_latch
xflatch_a9 ap9 an9 stb_a fa9 fab9 vdd vss fine_latch
xflatch_a10 ap10 an10 stb_a fa10 fab10 vdd vss fine_latch
xflatch_b0 bp0 bn0 stb_b fb0 fbb0 vdd vss fine_latch
xflatch_b1 bp1 bn1 stb_b fb1 fbb1 vdd vss fine_latch
xflatch_b2 bp2 bn2 stb_b fb2 fbb2 vdd vss fine_latch
xflatch_b3 bp3 bn3 stb_b fb3 fbb3 vdd vss fine_latch
xflatch_b4 bp4 bn4 stb_b fb4 fbb4 vdd vss fine_latch
xflatch_b5 bp5 bn5 stb_b fb5 fbb5 vdd vss fine_latch
xflatch_b6 bp6 bn6 stb_b fb6 fbb6 vdd vss fine_latch
xflatch_b7 bp7 bn7 stb_b fb7 fbb7 vdd vss fine_latch
xflatch_b8 bp8 bn8 stb_b fb8 fbb8 vdd vss fine_latch
xflatch_b9 bp9 bn9 stb_b fb9 fbb9 vdd vss fine_latch
xflatch_b10 bp10 bn10 stb_b fb10 fbb10 vdd vss fine_latch

* Balance the coarse latches' unused outputs
* A latch reads its load difference as offset, so each unused output carries what its
* used side drives, a register input (about 2.6 fF). The fine latches buffer both sides.
xbalance_c1 cdn1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xbalance_c2 cdn2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xbalance_c3 cdn3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xbalance_c4 cdn4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xbalance_c5 cdn5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xbalance_c6 cdn6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xbalance_c7 cdn7 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Wire estimates: held signal across both flashes, lines, VCMR, and the long control nets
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
cw_strobe_c strobe_c vss 15f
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

.ends twostep_core
