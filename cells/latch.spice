* StrongARM latch
.subckt latch inp inn clk outp outn vdd vss

* tail switch, wide so that the pair's sources fall fast when the strobe rises
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, 6 um2 each
* A longer pair (12/1.2) had less offset but kicked its own inputs about 0.2 V down
* through its gate capacitance when the strobe rose, and then took 1 to 2.5 ns to
* decide 0.1 LSB. At 12/0.5 and about 0.87 V of input common mode it decides within
* about 0.5 ns at ss, -40 C, 1.62 V.
xmin_p sp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmin_n sn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled pair, the outputs taken straight from its drains
* outn falls when inp is above inn. Both outputs are high in reset, so both must carry
* the same load or the difference acts as an offset.
xmnp outn outp sp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnn outp outn sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge the outputs only
* The pair's drains charge to a threshold under VDD through the cross-coupled NMOS,
* both alike, so they need no precharge devices of their own.
xmrp outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends latch
