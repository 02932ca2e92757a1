* Bottom-plate track-and-hold
.subckt track_hold inp inn thp thn vb trk trke hld vdd vss

* make local clock complements
xinv_trk_n trk_b trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_trk_p trk_b trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_trke_n trke_b trke vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_trke_p trke_b trke vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_hld_n hld_b hld vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_hld_p hld_b hld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release the bases a little after the lift starts
* The base precharge holds each base at ground for two slow gates after track starts,
* while the gate takes its charge from the boost capacitor. Released with the lift, the
* floating base was pulled 0.23 V under ground and the turn node with it (2.21 V on the
* turn switches at ff, 85 C). A switch that raised the base early lifted the boost
* capacitor past VDD instead.
xdel_trk_n trk_d trk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdel_trk_p trk_d trk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdel_trkb_n trk_bd trk_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdel_trkb_p trk_bd trk_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sample the plus input
* W = 4 um with the gate lifted by VDD settles the track step with margin at ss, -40 C.
xsw_p inp gate_p bottom_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge the boost capacitor, about five times the gate load it lifts
* The lift is about 0.82 VDD, so the gate stays under 1.95 V against the lower side of
* the switch with the full 0.26 V between input and plate at ff, 1.98 V with high
* capacitors (0.85 VDD gave 2.02 V there).
xcb_p boost_p base_p sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xpre_top_p boost_p gate_p vdd boost_p sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_base_p base_p trk_bd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift the gate onto the boosted plate
xlift_p gate_p turn_p boost_p boost_p sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_p inp gate_p base_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xturn_ck_p turn_p trk base_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_g_p turn_p gate_p base_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_up_p turn_p trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* discharge the gate through a cascode that keeps every oxide within VDD
xcasc_p gate_p vdd clamp_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p clamp_p trk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample the minus input
xsw_n inn gate_n bottom_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge its boost capacitor
xcb_n boost_n base_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xpre_top_n boost_n gate_n vdd boost_n sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_base_n base_n trk_bd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift its gate
xlift_n gate_n turn_n boost_n boost_n sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_n inn gate_n base_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xturn_ck_n turn_n trk base_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_g_n turn_n gate_n base_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_up_n turn_n trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* discharge its gate
xcasc_n gate_n vdd clamp_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_n clamp_n trk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* short the bottom plates in hold
* The short is bootstrapped too. Near 1.0 V a plain transmission gate has almost no
* overdrive at ss, -40 C, 1.62 V, where it cost a quarter of the held signal.
xsw_s bottom_n gate_s bottom_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge the short's boost capacitor
* It lifts 0.72 VDD, because the plates start up to 0.5 V apart and the gate must stay
* under 1.98 V against the lower plate at ff, 1.98 V.
xcb_s boost_s base_s sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xpre_top_s boost_s gate_s vdd boost_s sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_base_s base_s hld_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift the short's gate
xlift_s gate_s turn_s boost_s boost_s sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_s bottom_n gate_s base_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xturn_ck_s turn_s hld base_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_g_s turn_s gate_s base_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_up_s turn_s hld vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* discharge the short's gate
xcasc_s gate_s vdd clamp_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_s clamp_s hld_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitors, 1 pF, crossed so that the held output is not inverted
xch_p thn bottom_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch_n thp bottom_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* load the bottom plates
* In hold a bare bottom plate floats on about 0.13 pF, where switch charge moved the
* held common mode by about 55 mV. With 0.4 pF added the shift is about 10 mV.
xcl_p bottom_p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcl_n bottom_n vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* attenuate the top plates, setting divider times follower gain to 0.84
xca_p thp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xca_n thn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* connect the top plates to vb, wide enough for the 0.23 V top-plate swing at ss
xtop_p thp trke_b vb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop_n thn trke_b vb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wiring
cw_bottom_p bottom_p vss 10f
cw_bottom_n bottom_n vss 10f
cw_top_p thp vss 5f
cw_top_n thn vss 5f

.ends
