* Fine preamplifier array

.subckt fine_array vhp vhn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcmr op0 op1 op2 op3 op4 op5 op6
+ op7 op8 op9 op10 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 crst az trkh lin nbias vdd vss

* make control complements, sized for 44 switch gates, the boost and hold gates, and 11
* switch gates
xminv_az_n az_b az vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xminv_az_p az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xminv_trkh_n trkh_b trkh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminv_trkh_p trkh_b trkh vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminv_lin_n lin_b lin vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminv_lin_p lin_b lin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the coupling-cap reset until trkh falls
* crst_hold is pulled high while trkh is high and passes crst otherwise. The pass
* device only has to pull low, because crst ends before trkh. Holding the reset past
* az stores the az charge injection with the offset.
xmhold_up crst_hold trkh_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhold_pass crst_hold trkh_b crst vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the coupling resets are PMOS, so they take the complement
xminv_crst_n crst_hold_b crst_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv_crst_p crst_hold_b crst_hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror nbias into a local PMOS reference, four units each
* Every preamplifier's tail, load and input bias copies these two mirrors, so their
* mismatch moves all eleven together: with one unit each, one ff_hot draw put vbias
* 95 mV high and the load currents out of balance, and the pairs of the upper lines
* fell into triode (gain 5.1). Four units halve that spread.
xmref_sink pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmref_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* local tail bias at half the nbias density, to save tail headroom at the low level,
* four units each for the same reason
xmtail_source ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmtail_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* input bias, eight copies of one side of a pair (sixteen 6/0.4 fingers) at 20 uA each
* over about 0.5 V of tail headroom, a quarter of the foot resistor
* Each reset joins the 22 plates to vbias, and their common-mode charge follows the
* line levels of the sample before, so the node must settle within the reset. With
* two copies over 13 kohm it took about 50 ns (vbias 11% off one cycle after a reset
* at tt); eight copies over 3.3 kohm give 4 kohm and about 12 ns.
xmbias_source vbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xmbias_vgs vbias vbias bias_foot vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16 mult=16
* the 3.2 kohm foot is two 2.85 um wide segments in series
xrbias_a bias_foot bias_mid vss sky130_fd_pr__res_high_po_2p85 l=12.815
xrbias_b bias_mid vss vss sky130_fd_pr__res_high_po_2p85 l=12.815
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* latch common mode about 0.87 to 0.92 V over the corners, from a follower in its own
* p-well in deep n-well (the extraction carries no well junctions, so that p-well's
* junction to the deep n-well is not simulated)
* The latch inputs take a 0.1 to 0.2 V kick down from their own pair when the strobe
* rises, and a latch whose inputs then sit near 0.5 V takes over 2 ns to decide. At
* 0.87 V the latch decides a 0.1 LSB input within about 0.5 ns at ss, -40 C, 1.62 V.
* The reference stack is two LVT gate-source voltages (1.37 V at tt, 1.43 V at ss,
* -40 C, which leaves the source PMOS just saturated at 1.62 V). The follower is wide,
* so it runs near threshold, and its body sits on its source in deep n-well, so it
* drops about 0.5 V instead of 0.7 V. The load diode is narrow and long, so it sits
* high on its curve at about 35 uA; it sinks the kicks of the latch resets.
xmlatch_source latch_ref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlatch_ref latch_ref latch_ref latch_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlatch_mid latch_mid latch_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclatch_ref latch_ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmlatch_follow vdd latch_ref vlatch vlatch sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
xmlatch_vgs vlatch vlatch vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xclatch vlatch vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* bootstrap the trkh gate lines, one per held node
* A transmission gate has no overdrive near 0.9 V at ss, -40 C, 1.62 V, so each held
* node gets a gate line that rides about 0.8 VDD above it while trkh is high.
* The 300 fF capacitor sets that share against about 60 fF of gate line.
* The connect PMOS takes its gate from a turn node that follows the bottom plate, as in
* the track-and-hold. With its gate on trkh_b it saw the held level plus 0.8 VDD, up to
* 2.8 V at ff_hot.
* The discharge NMOS lets go of the bottom plate about 0.5 ns after trkh rises. If it
* lets go as the connect PMOS turns on, the top plate shares its charge with the gate
* line, drags the floating bottom plate to -0.4 V and the turn node with it, and the
* turn devices see 2.4 V for 60 ps at ff_hot. Wider turn NMOS open the connect PMOS
* faster, and the larger sharing current drags the plate further below ground.
xrboost_delay_a trkh_b trkh_late_mid vss sky130_fd_pr__res_high_po_0p35 l=12
xrboost_delay_b trkh_late_mid trkh_late_b vss sky130_fd_pr__res_high_po_0p35 l=12
xmboost_p_discharge boost_p_bottom trkh_late_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmboost_p_charge boost_p_top boost_p vdd boost_p_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_p_connect boost_p boost_p_turn boost_p_top boost_p_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost_p_follow boost_p_bottom boost_p vhp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost_p_off boost_p_mid trkh_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost_p_guard boost_p vdd boost_p_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcboost_p boost_p_top boost_p_bottom sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xmboost_p_turn_clock boost_p_turn trkh boost_p_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_p_turn_hold boost_p_turn boost_p boost_p_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_p_turn_up boost_p_turn trkh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_n_discharge boost_n_bottom trkh_late_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmboost_n_charge boost_n_top boost_n vdd boost_n_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_n_connect boost_n boost_n_turn boost_n_top boost_n_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost_n_follow boost_n_bottom boost_n vhn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost_n_off boost_n_mid trkh_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost_n_guard boost_n vdd boost_n_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcboost_n boost_n_top boost_n_bottom sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xmboost_n_turn_clock boost_n_turn trkh boost_n_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_n_turn_hold boost_n_turn boost_n boost_n_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_n_turn_up boost_n_turn trkh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier 0
* held-node switches on the bootstrapped lines, the line switch as a transmission gate
* for 0.33 to 1.17 V, and one LVT NMOS for vcmr
* The gate's PMOS is LVT: with pfet_01v8 2/0.15 and an LVT NMOS 1/0.15 it measured
* 340 kohm at 0.9 V at ss, -40 C, 1.62 V, and the upper lines reached the plates only
* 20 to 30 mV short after 20 ns. LVT NMOS 2/0.15 with LVT PMOS 4/0.35 stays under 6.1
* kohm from 0.33 to 1.17 V there.
xmtp0 cp0 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn0 cn0 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp0_n cp0 lin r0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp0_p cp0 lin_b r0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc0 cn0 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input caps, 100 fF, the load each line is settled for
* The bottom plate, with its parasitic to the substrate, is on the driven side.
xcinp0 ap0 cp0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn0 an0 cn0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* cross-coupled reset on LVT PMOS, n-well on vbias
* A standard PMOS is over 300 kohm near 0.94 V at ss, -40 C and leaves the hold kick on
* the plates. The well on vbias removes the body effect at 1.98 V, and its junctions hold
* idle plates at vbias instead of near VDD, where the first reset would dump them on vbias.
* The straight branches never open, so they are poly resistors matched to the cross
* switches at vbias (about 4.7 kohm at tt), and in reset the four branches balance. The
* bias switches only set the common mode, so they are a third as wide, which cuts the
* charge that they leave on vbias when auto-zero ends.
xrsp0 ap0 gp0 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn0 an0 gn0 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp0 gn0 az_b ap0 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn0 gp0 az_b an0 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp0 ap0 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn0 an0 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair, moderate inversion at 20 uA with a small gate load, four 3/0.4 fingers a side
* drawn A A B B B B A A with sources at both ends
xmip0 kp0 gp0 s0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin0 kn0 gn0 s0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4

* cascodes at VDD hold the pair drains still across the common-mode step, drawn as four
* islands A B B A
* They are standard-threshold devices, so their sources sit about 0.15 V lower than with
* LVT and leave the outputs room at ff_hot, where the loads drop 0.7 V. LVT cascodes went
* into triode there at the +33 LSB level (gain 7.3).
xmkp0 xp0 vdd kp0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn0 xn0 vdd kn0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* tail, four units of the local tail bias
xmtail0 s0 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* loads, 12.5 uA from a PMOS source and 50 kohm for the other 7.5 uA
* Each load is three 16.685 um segments in series, which with their two extra
* pairs of heads equal one 52 um resistor (52.7 kohm at tt).
* The resistor carries the difference between the half tail and the source, so its
* share sets the source's headroom, and with the bias current it grows 2.5 times from
* ss_cold to ff_hot. With 6/1 sources it carried a quarter, and at ss_cold the sources
* sat in triode at both ends of the common-mode step (gain 5.4 in one draw). With 4/1
* sources it carried half and dropped 0.7 to 0.8 V at ff_hot, where cascode and pair
* ran out of room at +33 LSB and one draw's gain fell to 2.9.
xrlp0a vdd xpu0 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp0b xpu0 xpm0 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp0c xpm0 xp0 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln0a vdd xnu0 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln0b xnu0 xnm0 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln0c xnm0 xn0 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp0 xp0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln0 xn0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* coupling caps, 200 fF against about 60 fF of latch input, and LVT PMOS resets: an
* NMOS passes vlatch (0.87 V) with about 190 kohm at ss, -40 C, a 2/0.35 LVT PMOS with
* 12.5 kohm, which settles the latch inputs within the reset
xccp0 op0 xp0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn0 on0 xn0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp0 op0 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn0 on0 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier 1, as preamplifier 0
xmtp1 cp1 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn1 cn1 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp1_n cp1 lin r1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp1_p cp1 lin_b r1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc1 cn1 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcinp1 ap1 cp1 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn1 an1 cn1 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrsp1 ap1 gp1 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn1 an1 gn1 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp1 gn1 az_b ap1 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn1 gp1 az_b an1 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp1 ap1 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn1 an1 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip1 kp1 gp1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin1 kn1 gn1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmkp1 xp1 vdd kp1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn1 xn1 vdd kn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtail1 s1 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrlp1a vdd xpu1 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp1b xpu1 xpm1 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp1c xpm1 xp1 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln1a vdd xnu1 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln1b xnu1 xnm1 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln1c xnm1 xn1 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp1 xp1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln1 xn1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccp1 op1 xp1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn1 on1 xn1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp1 op1 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn1 on1 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier 2, as preamplifier 0
xmtp2 cp2 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn2 cn2 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp2_n cp2 lin r2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp2_p cp2 lin_b r2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc2 cn2 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcinp2 ap2 cp2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn2 an2 cn2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrsp2 ap2 gp2 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn2 an2 gn2 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp2 gn2 az_b ap2 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn2 gp2 az_b an2 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp2 ap2 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn2 an2 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip2 kp2 gp2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin2 kn2 gn2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmkp2 xp2 vdd kp2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn2 xn2 vdd kn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtail2 s2 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrlp2a vdd xpu2 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp2b xpu2 xpm2 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp2c xpm2 xp2 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln2a vdd xnu2 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln2b xnu2 xnm2 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln2c xnm2 xn2 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp2 xp2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln2 xn2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccp2 op2 xp2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn2 on2 xn2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp2 op2 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn2 on2 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier 3, as preamplifier 0
xmtp3 cp3 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn3 cn3 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp3_n cp3 lin r3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp3_p cp3 lin_b r3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc3 cn3 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcinp3 ap3 cp3 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn3 an3 cn3 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrsp3 ap3 gp3 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn3 an3 gn3 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp3 gn3 az_b ap3 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn3 gp3 az_b an3 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp3 ap3 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn3 an3 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip3 kp3 gp3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin3 kn3 gn3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmkp3 xp3 vdd kp3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn3 xn3 vdd kn3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtail3 s3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrlp3a vdd xpu3 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp3b xpu3 xpm3 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp3c xpm3 xp3 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln3a vdd xnu3 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln3b xnu3 xnm3 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln3c xnm3 xn3 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp3 xp3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln3 xn3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccp3 op3 xp3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn3 on3 xn3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp3 op3 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn3 on3 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier 4, as preamplifier 0
xmtp4 cp4 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn4 cn4 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp4_n cp4 lin r4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp4_p cp4 lin_b r4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc4 cn4 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcinp4 ap4 cp4 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn4 an4 cn4 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrsp4 ap4 gp4 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn4 an4 gn4 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp4 gn4 az_b ap4 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn4 gp4 az_b an4 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp4 ap4 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn4 an4 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip4 kp4 gp4 s4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin4 kn4 gn4 s4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmkp4 xp4 vdd kp4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn4 xn4 vdd kn4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtail4 s4 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrlp4a vdd xpu4 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp4b xpu4 xpm4 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp4c xpm4 xp4 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln4a vdd xnu4 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln4b xnu4 xnm4 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln4c xnm4 xn4 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp4 xp4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln4 xn4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccp4 op4 xp4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn4 on4 xn4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp4 op4 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn4 on4 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier 5, as preamplifier 0
xmtp5 cp5 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn5 cn5 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp5_n cp5 lin r5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp5_p cp5 lin_b r5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc5 cn5 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcinp5 ap5 cp5 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn5 an5 cn5 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrsp5 ap5 gp5 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn5 an5 gn5 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp5 gn5 az_b ap5 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn5 gp5 az_b an5 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp5 ap5 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn5 an5 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip5 kp5 gp5 s5 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin5 kn5 gn5 s5 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmkp5 xp5 vdd kp5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn5 xn5 vdd kn5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtail5 s5 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrlp5a vdd xpu5 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp5b xpu5 xpm5 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp5c xpm5 xp5 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln5a vdd xnu5 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln5b xnu5 xnm5 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln5c xnm5 xn5 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp5 xp5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln5 xn5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccp5 op5 xp5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn5 on5 xn5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp5 op5 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn5 on5 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier 6, as preamplifier 0
xmtp6 cp6 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn6 cn6 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp6_n cp6 lin r6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp6_p cp6 lin_b r6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc6 cn6 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcinp6 ap6 cp6 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn6 an6 cn6 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrsp6 ap6 gp6 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn6 an6 gn6 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp6 gn6 az_b ap6 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn6 gp6 az_b an6 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp6 ap6 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn6 an6 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip6 kp6 gp6 s6 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin6 kn6 gn6 s6 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmkp6 xp6 vdd kp6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn6 xn6 vdd kn6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtail6 s6 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrlp6a vdd xpu6 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp6b xpu6 xpm6 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp6c xpm6 xp6 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln6a vdd xnu6 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln6b xnu6 xnm6 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln6c xnm6 xn6 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp6 xp6 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln6 xn6 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccp6 op6 xp6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn6 on6 xn6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp6 op6 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn6 on6 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier 7, as preamplifier 0
xmtp7 cp7 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn7 cn7 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp7_n cp7 lin r7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp7_p cp7 lin_b r7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc7 cn7 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcinp7 ap7 cp7 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn7 an7 cn7 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrsp7 ap7 gp7 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn7 an7 gn7 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp7 gn7 az_b ap7 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn7 gp7 az_b an7 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp7 ap7 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn7 an7 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip7 kp7 gp7 s7 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin7 kn7 gn7 s7 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmkp7 xp7 vdd kp7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn7 xn7 vdd kn7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtail7 s7 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrlp7a vdd xpu7 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp7b xpu7 xpm7 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp7c xpm7 xp7 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln7a vdd xnu7 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln7b xnu7 xnm7 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln7c xnm7 xn7 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp7 xp7 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln7 xn7 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccp7 op7 xp7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn7 on7 xn7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp7 op7 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn7 on7 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier 8, as preamplifier 0
xmtp8 cp8 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn8 cn8 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp8_n cp8 lin r8 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp8_p cp8 lin_b r8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc8 cn8 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcinp8 ap8 cp8 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn8 an8 cn8 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrsp8 ap8 gp8 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn8 an8 gn8 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp8 gn8 az_b ap8 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn8 gp8 az_b an8 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp8 ap8 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn8 an8 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip8 kp8 gp8 s8 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin8 kn8 gn8 s8 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmkp8 xp8 vdd kp8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn8 xn8 vdd kn8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtail8 s8 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrlp8a vdd xpu8 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp8b xpu8 xpm8 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp8c xpm8 xp8 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln8a vdd xnu8 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln8b xnu8 xnm8 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln8c xnm8 xn8 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp8 xp8 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln8 xn8 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccp8 op8 xp8 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn8 on8 xn8 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp8 op8 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn8 on8 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier 9, as preamplifier 0
xmtp9 cp9 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn9 cn9 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp9_n cp9 lin r9 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp9_p cp9 lin_b r9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc9 cn9 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcinp9 ap9 cp9 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn9 an9 cn9 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrsp9 ap9 gp9 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn9 an9 gn9 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp9 gn9 az_b ap9 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn9 gp9 az_b an9 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp9 ap9 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn9 an9 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip9 kp9 gp9 s9 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin9 kn9 gn9 s9 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmkp9 xp9 vdd kp9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn9 xn9 vdd kn9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtail9 s9 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrlp9a vdd xpu9 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp9b xpu9 xpm9 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp9c xpm9 xp9 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln9a vdd xnu9 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln9b xnu9 xnm9 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln9c xnm9 xn9 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp9 xp9 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln9 xn9 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccp9 op9 xp9 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn9 on9 xn9 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp9 op9 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn9 on9 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier 10, as preamplifier 0
xmtp10 cp10 boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn10 cn10 boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp10_n cp10 lin r10 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp10_p cp10 lin_b r10 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmlc10 cn10 lin vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcinp10 ap10 cp10 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcinn10 an10 cn10 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrsp10 ap10 gp10 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xrsn10 an10 gn10 vss sky130_fd_pr__res_high_po_0p35 l=3.7
xmxp10 gn10 az_b ap10 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxn10 gp10 az_b an10 vbias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp10 ap10 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn10 an10 az_b vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip10 kp10 gp10 s10 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmin10 kn10 gn10 s10 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xmkp10 xp10 vdd kp10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmkn10 xn10 vdd kn10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmtail10 s10 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xrlp10a vdd xpu10 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp10b xpu10 xpm10 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrlp10c xpm10 xp10 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln10a vdd xnu10 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln10b xnu10 xnm10 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xrln10c xnm10 xn10 vss sky130_fd_pr__res_high_po_0p35 l=16.685
xmlp10 xp10 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmln10 xn10 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccp10 op10 xp10 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn10 on10 xn10 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcp10 op10 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn10 on10 crst_hold_b vlatch vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fine_array
