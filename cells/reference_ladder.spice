* Reference ladder with gain and offset trim
.subckt reference_ladder vdd vss refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37
+ t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60
+ t61 t62 t63 t64 vcmr_select offset0 offset1 offset2 offset3 gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7
+ gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15 gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10
+ gsb11 gsb12 gsb13 gsb14 gsb15

* The supplies come first. With vdd as the 105th port of this long .subckt line, ngspice
* replaced the node inside by the parameter {vdd}, and the OFFSET inverters floated.

* Unit resistor is 265 ohm (w=5.73, l=3.4). A parallel group uses m with a matching mult,
* so its one mismatch draw carries the reduced sigma of the group.

* Main segment is eight units in parallel (33 ohm, 2.5 kohm string, 0.4 mA). Eleven lines draw
* their charge from one region of the ladder at once, and a 20 kohm string leaves
* several LSB of error 20 ns after a subrange change at ss_cold.
* main ladder
xrm0 t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm1 t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm2 t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm3 t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm4 t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm5 t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm6 t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm7 t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm8 t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm9 t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm10 t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm11 t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm12 t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm13 t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm14 t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm15 t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm16 t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm17 t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm18 t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm19 t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm20 t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm21 t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm22 t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm23 t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm24 t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm25 t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm26 t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm27 t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm28 t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm29 t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm30 t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm31 t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm32 t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm33 t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm34 t34 t35 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm35 t35 t36 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm36 t36 t37 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm37 t37 t38 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm38 t38 t39 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm39 t39 t40 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm40 t40 t41 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm41 t41 t42 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm42 t42 t43 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm43 t43 t44 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm44 t44 t45 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm45 t45 t46 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm46 t46 t47 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm47 t47 t48 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm48 t48 t49 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm49 t49 t50 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm50 t50 t51 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm51 t51 t52 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm52 t52 t53 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm53 t53 t54 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm54 t54 t55 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm55 t55 t56 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm56 t56 t57 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm57 t57 t58 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm58 t58 t59 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm59 t59 t60 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm60 t60 t61 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm61 t61 t62 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm62 t62 t63 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8
xrm63 t63 t64 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=8 m=8

* top gain string
* Two groups of four units (four main segments) are fixed. Graded segments follow,
* in main segments:
* 2/7 for steps 1-5, 1/6+1/7 for 6-10, 1/3 for 11-15, so each step moves T63-T1 by
* 0.5 LSB within 5% over the whole code range.
xgtfixed0 t64 gtf vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xgtfixed1 gtf gt0 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrgt1a gt0 rgt1m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt1b rgt1m gt1 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt2a gt1 rgt2m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt2b rgt2m gt2 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt3a gt2 rgt3m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt3b rgt3m gt3 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt4a gt3 rgt4m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt4b rgt4m gt4 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt5a gt4 rgt5m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt5b rgt5m gt5 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt6a gt5 rgt6m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=48 m=48
xrgt6b rgt6m gt6 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt7a gt6 rgt7m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=48 m=48
xrgt7b rgt7m gt7 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt8a gt7 rgt8m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=48 m=48
xrgt8b rgt8m gt8 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt9a gt8 rgt9m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=48 m=48
xrgt9b rgt9m gt9 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt10a gt9 rgt10m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=48 m=48
xrgt10b rgt10m gt10 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgt11 gt10 gt11 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=24 m=24
xrgt12 gt11 gt12 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=24 m=24
xrgt13 gt12 gt13 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=24 m=24
xrgt14 gt13 gt14 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=24 m=24
xrgt15 gt14 gt15 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=24 m=24

* bottom gain string
xgbfixed0 t0 gbf vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xgbfixed1 gbf gb0 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrgb1a gb0 rgb1m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb1b rgb1m gb1 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb2a gb1 rgb2m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb2b rgb2m gb2 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb3a gb2 rgb3m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb3b rgb3m gb3 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb4a gb3 rgb4m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb4b rgb4m gb4 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb5a gb4 rgb5m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb5b rgb5m gb5 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb6a gb5 rgb6m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=48 m=48
xrgb6b rgb6m gb6 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb7a gb6 rgb7m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=48 m=48
xrgb7b rgb7m gb7 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb8a gb7 rgb8m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=48 m=48
xrgb8b rgb8m gb8 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb9a gb8 rgb9m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=48 m=48
xrgb9b rgb9m gb9 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb10a gb9 rgb10m vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=48 m=48
xrgb10b rgb10m gb10 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=56 m=56
xrgb11 gb10 gb11 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=24 m=24
xrgb12 gb11 gb12 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=24 m=24
xrgb13 gb12 gb13 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=24 m=24
xrgb14 gb13 gb14 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=24 m=24
xrgb15 gb14 gb15 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=24 m=24

* gain switches
* Each switch stays under 0.1% of the string at every corner, the crossed ones included.
* PMOS 4830 um is about 2.2 ohm at ss_cold, NMOS 620 um about 1.7 ohm at ff_hot.
* The common node of each group is REFP or REFN, so the large drain capacitance sits on
* the reference and not on a ladder node.
xpg0 gt15 gsb0 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng0 gb15 gs0 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg1 gt14 gsb1 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng1 gb14 gs1 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg2 gt13 gsb2 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng2 gb13 gs2 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg3 gt12 gsb3 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng3 gb12 gs3 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg4 gt11 gsb4 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng4 gb11 gs4 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg5 gt10 gsb5 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng5 gb10 gs5 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg6 gt9 gsb6 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng6 gb9 gs6 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg7 gt8 gsb7 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng7 gb8 gs7 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg8 gt7 gsb8 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng8 gb7 gs8 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg9 gt6 gsb9 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng9 gb6 gs9 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg10 gt5 gsb10 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng10 gb5 gs10 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg11 gt4 gsb11 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng11 gb4 gs11 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg12 gt3 gsb12 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng12 gb3 gs12 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg13 gt2 gsb13 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng13 gb2 gs13 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg14 gt1 gsb14 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng14 gb1 gs14 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62
xpg15 gt0 gsb15 refp refp sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=322
xng15 gb0 gs15 refn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=62

* Offset trim moves VCMR instead of the ladder. Every threshold is V(tap) - VCMR, so the
* effect is the same, and no offset switch carries the ladder current. The divider is
* 38 units (0.1 mA) with taps every quarter unit, 1/152 of the reference, which is half
* a main segment (0.5 LSB).
* common-mode divider with offset taps
xrvu0 refp vu1 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu1 vu1 vu2 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu2 vu2 vu3 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu3 vu3 vu4 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu4 vu4 vu5 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu5 vu5 vu6 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu6 vu6 vu7 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu7 vu7 vu8 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu8 vu8 vu9 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu9 vu9 vu10 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu10 vu10 vu11 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu11 vu11 vu12 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu12 vu12 vu13 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu13 vu13 vu14 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu14 vu14 vu15 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu15 vu15 vu16 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvu16 vu16 v15 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrv15 v15 v14 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv14 v14 v13 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv13 v13 v12 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv12 v12 v11 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv11 v11 v10 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv10 v10 v9 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv9 v9 v8 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv8 v8 v7 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv7 v7 v6 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv6 v6 v5 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv5 v5 v4 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv4 v4 v3 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv3 v3 v2 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv2 v2 v1 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv1 v1 v0 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrv0 v0 vl0 vss sky130_fd_pr__res_high_po w=5.73 l=3.4 mult=4 m=4
xrvl0 vl0 vl1 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl1 vl1 vl2 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl2 vl2 vl3 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl3 vl3 vl4 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl4 vl4 vl5 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl5 vl5 vl6 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl6 vl6 vl7 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl7 vl7 vl8 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl8 vl8 vl9 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl9 vl9 vl10 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl10 vl10 vl11 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl11 vl11 vl12 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl12 vl12 vl13 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl13 vl13 vl14 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl14 vl14 vl15 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl15 vl15 vl16 vss sky130_fd_pr__res_high_po w=5.73 l=3.4
xrvl16 vl16 refn vss sky130_fd_pr__res_high_po w=5.73 l=3.4

* OFFSET select tree into the buffer input
* Index {~b3, b2, b1, b0} selects tap v(15 - index). The tree carries no current,
* because the buffer input is a gate, so four lvt switches in series are enough.

* bit complements
xmn_offset0 offset0_b offset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_offset0 offset0_b offset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_offset1 offset1_b offset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_offset1 offset1_b offset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_offset2 offset2_b offset2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_offset2 offset2_b offset2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_offset3 offset3_b offset3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_offset3 offset3_b offset3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select by bit 0
xmo0_0 oa0 offset0_b v15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_1 oa0 offset0 v14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_2 oa1 offset0_b v13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_3 oa1 offset0 v12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_4 oa2 offset0_b v11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_5 oa2 offset0 v10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_6 oa3 offset0_b v9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_7 oa3 offset0 v8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_8 oa4 offset0_b v7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_9 oa4 offset0 v6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_10 oa5 offset0_b v5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_11 oa5 offset0 v4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_12 oa6 offset0_b v3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_13 oa6 offset0 v2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_14 oa7 offset0_b v1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo0_15 oa7 offset0 v0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select by bit 1
xmo1_0 ob0 offset1_b oa0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1_1 ob0 offset1 oa1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1_2 ob1 offset1_b oa2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1_3 ob1 offset1 oa3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1_4 ob2 offset1_b oa4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1_5 ob2 offset1 oa5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1_6 ob3 offset1_b oa6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1_7 ob3 offset1 oa7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select by bit 2
xmo2_0 oc0 offset2_b ob0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2_1 oc0 offset2 ob1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2_2 oc1 offset2_b ob2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2_3 oc1 offset2 ob3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select by the sign bit, which enters inverted
xmo3_0 vcmr_select offset3 oc0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo3_1 vcmr_select offset3_b oc1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap wiring to the matrix and coarse comparators
cw_t0 t0 vss 10f
cw_t1 t1 vss 10f
cw_t2 t2 vss 10f
cw_t3 t3 vss 10f
cw_t4 t4 vss 10f
cw_t5 t5 vss 10f
cw_t6 t6 vss 10f
cw_t7 t7 vss 10f
cw_t8 t8 vss 10f
cw_t9 t9 vss 10f
cw_t10 t10 vss 10f
cw_t11 t11 vss 10f
cw_t12 t12 vss 10f
cw_t13 t13 vss 10f
cw_t14 t14 vss 10f
cw_t15 t15 vss 10f
cw_t16 t16 vss 10f
cw_t17 t17 vss 10f
cw_t18 t18 vss 10f
cw_t19 t19 vss 10f
cw_t20 t20 vss 10f
cw_t21 t21 vss 10f
cw_t22 t22 vss 10f
cw_t23 t23 vss 10f
cw_t24 t24 vss 10f
cw_t25 t25 vss 10f
cw_t26 t26 vss 10f
cw_t27 t27 vss 10f
cw_t28 t28 vss 10f
cw_t29 t29 vss 10f
cw_t30 t30 vss 10f
cw_t31 t31 vss 10f
cw_t32 t32 vss 10f
cw_t33 t33 vss 10f
cw_t34 t34 vss 10f
cw_t35 t35 vss 10f
cw_t36 t36 vss 10f
cw_t37 t37 vss 10f
cw_t38 t38 vss 10f
cw_t39 t39 vss 10f
cw_t40 t40 vss 10f
cw_t41 t41 vss 10f
cw_t42 t42 vss 10f
cw_t43 t43 vss 10f
cw_t44 t44 vss 10f
cw_t45 t45 vss 10f
cw_t46 t46 vss 10f
cw_t47 t47 vss 10f
cw_t48 t48 vss 10f
cw_t49 t49 vss 10f
cw_t50 t50 vss 10f
cw_t51 t51 vss 10f
cw_t52 t52 vss 10f
cw_t53 t53 vss 10f
cw_t54 t54 vss 10f
cw_t55 t55 vss 10f
cw_t56 t56 vss 10f
cw_t57 t57 vss 10f
cw_t58 t58 vss 10f
cw_t59 t59 vss 10f
cw_t60 t60 vss 10f
cw_t61 t61 vss 10f
cw_t62 t62 vss 10f
cw_t63 t63 vss 10f
cw_t64 t64 vss 10f
.ends reference_ladder
