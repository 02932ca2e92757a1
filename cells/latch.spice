* StrongARM latch
.subckt latch inp inn clk outp outn vdd vss

* tail switch
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 14 um2 each to keep the offset down
xmin_p sp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmin_n sn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled pair, the outputs taken straight from its drains
* outn falls when inp is above inn. Both outputs are high in reset, so every port
* must carry the same load or the difference acts as an offset.
xmnp outn outp sp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnn outp outn sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
xmrp outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsp sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrsn sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends latch
