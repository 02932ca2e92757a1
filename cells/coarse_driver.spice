* Coarse flash switch drivers
.subckt coarse_driver vhp vhn lift az trk hld az_b trk_b gate_cm gate_p gate_n vdd vss

* make the shared clock complements
xinv_az_n az_b az vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_az_p az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_trk_n trk_b trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_trk_p trk_b trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_hld_n hld_b hld vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_hld_p hld_b hld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* One generator lifts each switch group of all seven comparators, the gate of its
* switches riding about 0.75 VDD above the node that they pass. The boost capacitors
* are sized against about 60 fF of gates and wiring, and the gate of every device
* stays within VDD of its channel, as in the track-and-hold. A plain switch on the
* phase holds each base at its input until the lifted follower turns on; without it
* the gates' charge pulled the floating base and the turn node 0.48 V under ground at
* ff, 85 C, which put 2.52 V across the turn switches.

* lift the vcmr and tap switches in track, from the buffer's lift output
xcb_cm boost_cm base_cm sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xpre_top_cm boost_cm gate_cm vdd boost_cm sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_base_cm base_cm trk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlift_cm gate_cm turn_cm boost_cm boost_cm sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_cm lift gate_cm base_cm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_cm lift trk base_cm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xturn_ck_cm turn_cm trk base_cm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_g_cm turn_cm gate_cm base_cm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_up_cm turn_cm trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcasc_cm gate_cm vdd clamp_cm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_cm clamp_cm trk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift the held plus switches in hold
xcb_p boost_p base_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpre_top_p boost_p gate_p vdd boost_p sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_base_p base_p hld_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlift_p gate_p turn_p boost_p boost_p sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_p vhp gate_p base_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_p vhp hld base_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xturn_ck_p turn_p hld base_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_g_p turn_p gate_p base_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_up_p turn_p hld vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcasc_p gate_p vdd clamp_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p clamp_p hld_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift the held minus switches in hold
xcb_n boost_n base_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpre_top_n boost_n gate_n vdd boost_n sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_base_n base_n hld_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlift_n gate_n turn_n boost_n boost_n sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_n vhn gate_n base_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_n vhn hld base_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xturn_ck_n turn_n hld base_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_g_n turn_n gate_n base_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_up_n turn_n hld vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcasc_n gate_n vdd clamp_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_n clamp_n hld_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring across the seven comparators
cw_gate_cm gate_cm vss 20f
cw_gate_p gate_p vss 20f
cw_gate_n gate_n vss 20f

.ends coarse_driver
