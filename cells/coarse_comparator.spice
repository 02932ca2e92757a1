* Coarse comparator preamplifier

.subckt coarse_comparator vhp vhn tap vcmr outp outn az trk hld nbias vdd vss

* control complements
xminv_az_n az_b az vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminv_az_p az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv_trk_n trk_b trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminv_trk_p trk_b trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv_hld_n hld_b hld vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xminv_hld_p hld_b hld vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bootstrap every input switch gate
* A transmission gate has no overdrive near 0.9 V at ss, -40 C, 1.62 V, so these
* gates ride about 0.8 VDD above the node they pass. The 80 fF capacitor sets that
* share against about 20 fF of gate and bootstrap parasitics. The vcmr side is
* bootstrapped too, so both caps see the same switch when az falls and the charge
* it injects splits the same way on both sides.
xmboost_tap_discharge boost_tap_bottom trk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmboost_tap_charge boost_tap_top boost_tap vdd boost_tap_top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmboost_tap_connect boost_tap trk_b boost_tap_top boost_tap_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_tap_follow boost_tap_bottom boost_tap tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_tap_off boost_tap_mid trk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_tap_guard boost_tap vdd boost_tap_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcboost_tap boost_tap_top boost_tap_bottom sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xmboost_p_discharge boost_p_bottom hld_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmboost_p_charge boost_p_top boost_p vdd boost_p_top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmboost_p_connect boost_p hld_b boost_p_top boost_p_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_p_follow boost_p_bottom boost_p vhp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_p_off boost_p_mid hld_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_p_guard boost_p vdd boost_p_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcboost_p boost_p_top boost_p_bottom sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xmboost_n_discharge boost_n_bottom hld_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmboost_n_charge boost_n_top boost_n vdd boost_n_top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmboost_n_connect boost_n hld_b boost_n_top boost_n_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_n_follow boost_n_bottom boost_n vhn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_n_off boost_n_mid hld_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_n_guard boost_n vdd boost_n_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcboost_n boost_n_top boost_n_bottom sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xmboost_cm_discharge boost_cm_bottom trk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmboost_cm_charge boost_cm_top boost_cm vdd boost_cm_top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmboost_cm_connect boost_cm trk_b boost_cm_top boost_cm_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_cm_follow boost_cm_bottom boost_cm vcmr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_cm_off boost_cm_mid trk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmboost_cm_guard boost_cm vdd boost_cm_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcboost_cm boost_cm_top boost_cm_bottom sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

* input switches: trk on the tap and vcmr, hld on the held signal
xmtp cp boost_tap tap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn cn boost_cm vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp cp boost_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn cn boost_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input caps, 60 fF against about 25 fF at each gate
xcinp cp gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcinn cn gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* auto-zero feedback, each gate to its own drain, small for little injection
xmazp gp az_b outn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmazn gn az_b outp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* preamplifier, 80 uA tail, gain about 7 with 14 kohm loads
* The pair inverts, so outp is the drain of the minus device.
xmip outn gp s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin outp gn s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtail s nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xrlp vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=28
xrln vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=28

.ends coarse_comparator
