* Coarse comparator preamplifier

.subckt coarse_comparator vhp vhn tap vcmr outp outn az_b trk_b gate_cm gate_p gate_n nbias vdd
+ vss

* input switches
* The tap and vcmr sides are built alike, a lifted lvt NMOS from the shared track
* generator beside a PMOS on trk_b, so that the charge injected when track ends splits
* the same way on both sides. The PMOS carries the upper taps at ss, -40 C, where the
* lifted NMOS has little overdrive above 1 V.
xmtp cp gate_cm tap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpp cp trk_b tap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn cn gate_cm vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtnp cn trk_b vcmr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp cp gate_p vhp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn cn gate_n vhn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xmtail s nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xrlp vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=28
xrln vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=28

.ends coarse_comparator
