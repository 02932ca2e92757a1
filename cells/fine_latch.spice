* Fine latch with buffered outputs
* Each regenerative node of the latch drives one minimum inverter, so whatever loads the
* ports, the latch sees two equal gates. outp is high when inp was above inn, and both
* outputs are low while the strobe is low.
.subckt fine_latch inp inn clk outp outn vdd vss
xlatch inp inn clk keep_p keep_n vdd vss latch
xbuf_p_n outp keep_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf_p_p outp keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf_n_n outn keep_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf_n_p outn keep_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends fine_latch
