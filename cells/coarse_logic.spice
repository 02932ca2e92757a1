* Coarse register and subrange decode
.subckt coarse_logic d1 d2 d3 d4 d5 d6 d7 load c1 c2 c3 c4 c5 c6 c7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 vdd vss

.subckt cl_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends cl_inv

.subckt cl_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cl_nand2

* Register bit: master-slave latch pair with shared clock phases ck/ckb from the top
.subckt cl_bit d ck ckb q qb vdd vss
xt1n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1p d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi m mb vdd vss cl_inv
xmf mb mf vdd vss cl_inv l=0.3
xt2n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2p mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3n mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3p mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi s q vdd vss cl_inv wn=0.84 wp=1.68
xsf q sf vdd vss cl_inv l=0.3
xt4n sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt4p sf ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb q qb vdd vss cl_inv
.ends cl_bit

* Load clock phases
xck1 load ckb vdd vss cl_inv wn=0.84 wp=1.68
xck2 ckb ck vdd vss cl_inv wn=0.84 wp=1.68
cw_ck ck vss 5f
cw_ckb ckb vss 5f

* Coarse register, its outputs are C[7:1] and the matrix select
xr1 d1 ck ckb c1 cb1 vdd vss cl_bit
xr2 d2 ck ckb c2 cb2 vdd vss cl_bit
xr3 d3 ck ckb c3 cb3 vdd vss cl_bit
xr4 d4 ck ckb c4 cb4 vdd vss cl_bit
xr5 d5 ck ckb c5 cb5 vdd vss cl_bit
xr6 d6 ck ckb c6 cb6 vdd vss cl_bit
xr7 d7 ck ckb c7 cb7 vdd vss cl_bit

* Thermometer to one-hot: subrange m is c(m) and not c(m+1)
xs0b cb1 s0n vdd vss cl_inv
xs0 s0n sel0 vdd vss cl_inv wn=0.84 wp=1.68
xs0c sel0 selb0 vdd vss cl_inv wn=0.84 wp=1.68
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
xs6n c6 cb7 selb6 vdd vss cl_nand2
xs6 selb6 sel6 vdd vss cl_inv wn=0.84 wp=1.68
xs7b c7 s7n vdd vss cl_inv
xs7 s7n sel7 vdd vss cl_inv wn=0.84 wp=1.68
xs7c sel7 selb7 vdd vss cl_inv wn=0.84 wp=1.68

.ends coarse_logic
