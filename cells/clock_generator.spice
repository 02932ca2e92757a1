* Clock generator
.subckt clock_generator clk p strobe_c load_c trk trke hld crst_a az_a trkh_a lin_a stb_a
+ crst_b az_b trkh_b lin_b stb_b vdd vss

* Gate library, minimum sizes unless a driver
.subckt cg_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends cg_inv

.subckt cg_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cg_nand2

.subckt cg_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.26 ps=3.26
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.26 ps=3.26
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.26 ps=3.26
.ends cg_nand3

.subckt cg_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cg_nor2

* y = not ((a and b) or (c and d))
.subckt cg_aoi22 a b c d y vdd vss
xpa pu a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb pu b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpc y c pu vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpd y d pu vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a mab vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mab b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc y c mcd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd mcd d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cg_aoi22

* True single-phase clock flip-flop, captures d on the rising edge of ck
.subckt cg_flop d ck q qb vdd vss
xp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 x ck x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y x y2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 y2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn4 z ck y3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn5 y3 y vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Take qb one stage after q, so that the array B chain starts after the array A chain
* as the timing of the array edges assumes.
xq z q vdd vss cg_inv wn=0.84 wp=1.68
xqb q qb vdd vss cg_inv wn=0.84 wp=1.68
.ends cg_flop

* Slow stage, about 0.1 ns at tt: long channel and a wire-sized load
.subckt cg_slow a y vdd vss
xi a y vdd vss cg_inv l=0.25
cw y vss 3f
.ends cg_slow

* Delay stage: a minimum inverter into a MIM load of side s, for delays that need not
* track the slow stages over the corners
.subckt cg_delay a y vdd vss s=4
xi a y vdd vss cg_inv
xc y vss sky130_fd_pr__cap_mim_m3_1 w={s} l={s}
.ends cg_delay

* Input buffer
xin1 clk clkn vdd vss cg_inv wn=0.84 wp=1.68
xin2 clkn ck vdd vss cg_inv wn=1.68 wp=3.36
cw_ck ck vss 10f

* Array select: P toggles on the falling edge, its rising-edge copy sel drives the arrays
xptog pn clkn pq pn vdd vss cg_flop
xsel pq ck sela selb vdd vss cg_flop
xpdrv selb p vdd vss cg_inv wn=0.84 wp=1.68

* Fine latch strobes rise straight from the buffered clock, gated by P, which is steady
* for 12 ns on either side of the rising edge. The array's lines open about 1 ns after
* the clock edge (the select flip-flop and three taps of its chain), so the latches get
* that long to decide before anything moves their inputs. Each strobe is then held by
* the select chain and ends about 2 ns after the falling edge, gated by P delayed:
* the encoder has read them by then, and the array, already in reset, has the
* rest of the cycle to absorb the latch's reset kick before it samples again
* Each delayed P is one inverter into a MIM load. Its long NMOS sets the falling ramp
* that ends a strobe, and the load is about fifty times that device's gate-drain
* capacitance, so the flip-flop's fast edges do not lift the node past the rails. Four
* l=1 inverters in a row took 2.39 V and -0.23 V at ff, 85 C.
xpda_n pad pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpda_p pad pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpda_c pad vss sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xpdb_n pbd pq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdb_p pbd pq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdb_c pbd vss sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6

* Rising-edge chain: c1 strobe, c2 hold ends, c3 track starts
xc1a ck k1 vdd vss cg_slow
xc1b k1 k2 vdd vss cg_slow
xc1c k2 k3 vdd vss cg_slow
xc1d k3 k4 vdd vss cg_slow
xc1e k4 k5 vdd vss cg_slow
xc1f k5 c1 vdd vss cg_slow
xc2a c1 k6 vdd vss cg_slow
xc2b k6 c2 vdd vss cg_slow
xc3a c2 k8 vdd vss cg_slow
xc3b k8 k9 vdd vss cg_slow
xc3c k9 k10 vdd vss cg_slow
xc3d k10 c3 vdd vss cg_slow

* Array chain from sel, taps q1..q4
* Array B takes its controls from the same taps through gates of the other polarity.
xa1a sela ka1 vdd vss cg_slow
xa1b ka1 qa1 vdd vss cg_slow
xa2a qa1 ka2 vdd vss cg_slow
xa2b ka2 qa2 vdd vss cg_slow
xa3a qa2 ka3 vdd vss cg_slow
xa3b ka3 qa3 vdd vss cg_slow
xa4a qa3 ka4 vdd vss cg_slow
xa4b ka4 qa4 vdd vss cg_slow

* Track-and-hold and coarse phases
xtke c3 c1 tken vdd vss cg_nand2
xtked tken trke vdd vss cg_inv wn=1.68 wp=3.36
xtrk c3 c2 trkn vdd vss cg_nand2
xtrkd trkn trk vdd vss cg_inv wn=1.68 wp=3.36
xhld c2 c3 hldn vdd vss cg_nor2
xhldi hldn hldm vdd vss cg_inv
xhldd hldm hld vdd vss cg_inv wn=1.68 wp=3.36
xstb1 c1 stbn vdd vss cg_inv
xstb2 stbn strobe_c vdd vss cg_inv wn=1.68 wp=3.36

* Register load and line enable
* The register loads as the window between taps q1 and q4 ends, after the array that
* was strobed has opened its lines. The array that amplifies takes the lines only once
* the register has moved them: lines_ok falls as the window opens and rises two delay
* stages after the load. An array that took the previous subrange had its plates lifted
* past the off level of its reset gates.
xldw crstai crstbn ldwn vdd vss cg_nand2
xldi ldwn ldw vdd vss cg_inv
xldd ldw load_c vdd vss cg_inv wn=0.84 wp=1.68
xlda ldw ldk vdd vss cg_delay s=3.4
xldb ldk ldwd vdd vss cg_delay s=3.4
xlok ldw ldwd lines_ok vdd vss cg_nor2

* Array A controls
xcra qa1 qa4 crstan vdd vss cg_nor2
xcrad crstan crstai vdd vss cg_inv
xcrae crstai crst_a vdd vss cg_inv wn=1.68 wp=3.36
xaza qa2 qa4 azan vdd vss cg_nor2
xazad azan azai vdd vss cg_inv
xazae azai az_a vdd vss cg_inv wn=1.68 wp=3.36
xtha qa3 qa4 trkhan vdd vss cg_nor2
xthad trkhan trkhai vdd vss cg_inv
xthae trkhai trkh_a vdd vss cg_inv wn=1.68 wp=3.36
xlna qa3 qa4 lines_ok linan vdd vss cg_nand3
xlnad linan lin_a vdd vss cg_inv wn=1.68 wp=3.36
* strobe A: (ck and not P) or (select B delayed and not P delayed); the driver carries
* eleven latch tails of 8 um, about 0.25 pF
xqb2 qa2 qb2 vdd vss cg_inv
xsta ck pn qb2 pbd stban vdd vss cg_aoi22
xstad stban stb_a vdd vss cg_inv wn=4 wp=8

* Array B controls
* One gate fewer than array A's, so they switch about a gate earlier against the
* taps. The lines keep array A's depth, which sets the strobe-to-lines margin.
xcrb qa1 qa4 crstbn vdd vss cg_nand2
xcrbe crstbn crst_b vdd vss cg_inv wn=1.68 wp=3.36
xazb qa2 qa4 azbn vdd vss cg_nand2
xazbe azbn az_b vdd vss cg_inv wn=1.68 wp=3.36
xthb qa3 qa4 trkhbn vdd vss cg_nand2
xthbe trkhbn trkh_b vdd vss cg_inv wn=1.68 wp=3.36
xlnb trkhan lines_ok linbn vdd vss cg_nand2
xlnbd linbn lin_b vdd vss cg_inv wn=1.68 wp=3.36
xstb ck pq qa2 pad stbbn vdd vss cg_aoi22
xstbd stbbn stb_b vdd vss cg_inv wn=4 wp=8

.ends clock_generator
