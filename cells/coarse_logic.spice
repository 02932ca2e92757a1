* Coarse register and subrange decode
.subckt coarse_logic d1 d2 d3 d4 d5 d6 d7 load c1 c2 c3 c4 c5 c6 c7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 vdd vss

.subckt cl_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends cl_inv

.subckt cl_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cl_nand2

* Register bit, true single-phase clock flip-flop on the rising edge of ck
* The load clock is low for under 1 ns a cycle, so the dynamic nodes precharge only
* then and every output is driven while ck is high. qb drives up to 11 matrix gates.
.subckt cl_bit d ck q qb vdd vss
xp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 x ck x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y x y2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 y2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 qb ck y3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 y3 y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq qb q vdd vss cl_inv wn=0.84 wp=1.68
.ends cl_bit

* Load clock buffer
xck1 load ckb vdd vss cl_inv wn=0.84 wp=1.68
xck2 ckb ck vdd vss cl_inv wn=1.68 wp=3.36
cw_ck ck vss 5f

* Coarse register, its outputs are C[7:1] and the matrix select
xr1 d1 ck selb0 sel0 vdd vss cl_bit
xc1 sel0 c1 vdd vss cl_inv wn=0.84 wp=1.68
xr2 d2 ck c2 cb2 vdd vss cl_bit
xr3 d3 ck c3 cb3 vdd vss cl_bit
xr4 d4 ck c4 cb4 vdd vss cl_bit
xr5 d5 ck c5 cb5 vdd vss cl_bit
xr6 d6 ck c6 cb6 vdd vss cl_bit
xr7 d7 ck c7 selb7 vdd vss cl_bit

* Decode the thermometer to one-hot: subrange m is c(m) and not c(m+1)
* The end subranges come straight from the register
xs1n c1 cb2 selb1 vdd vss cl_nand2
xs1 selb1 sel1 vdd vss cl_inv wn=0.84 wp=1.68
xs2n c2 cb3 selb2 vdd vss cl_nand2
xs2 selb2 sel2 vdd vss cl_inv wn=0.84 wp=1.68
xs3n c3 cb4 selb3 vdd vss cl_nand2
xs3 selb3 sel3 vdd vss cl_inv wn=0.84 wp=1.68
xs4n c4 cb5 selb4 vdd vss cl_nand2
xs4 selb4 sel4 vdd vss cl_inv wn=0.84 wp=1.68
xs5n c5 cb6 selb5 vdd vss cl_nand2
xs5 selb5 sel5 vdd vss cl_inv wn=0.84 wp=1.68
xs6n c6 selb7 selb6 vdd vss cl_nand2
xs6 selb6 sel6 vdd vss cl_inv wn=0.84 wp=1.68
xs7 selb7 sel7 vdd vss cl_inv wn=0.84 wp=1.68

.ends coarse_logic
