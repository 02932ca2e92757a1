Drawn fine array residual offset at its own bias
.param lsb=0.0131 cm=0.75

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* nbias from a diode of the bias cell's size at its 40 uA
ibias vdd nbias 40u
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* Lines and VCMR as the switch matrix and the buffer give them, through their source
* resistance: mid-scale (subrange 4) first, then the two ends, where the end lines sit on
* the ladder's ends
vvcmr vcmr_source 0 0.7595
rvcmr vcmr_source vcmr 200
vline0 line0 0 pwl(0 0.7372 600.9n 0.7372 601n 0.3323 1150.9n 0.3323 1151n 1.0503)
rline0 line0 r0 2k
vline1 line1 0 pwl(0 0.7503 600.9n 0.7503 601n 0.3323 1150.9n 0.3323 1151n 1.0633)
rline1 line1 r1 2k
vline2 line2 0 pwl(0 0.7634 600.9n 0.7634 601n 0.3454 1150.9n 0.3454 1151n 1.0764)
rline2 line2 r2 2k
vline3 line3 0 pwl(0 0.7764 600.9n 0.7764 601n 0.3584 1150.9n 0.3584 1151n 1.0894)
rline3 line3 r3 2k
vline4 line4 0 pwl(0 0.7895 600.9n 0.7895 601n 0.3715 1150.9n 0.3715 1151n 1.1024)
rline4 line4 r4 2k
vline5 line5 0 pwl(0 0.8026 600.9n 0.8026 601n 0.3845 1150.9n 0.3845 1151n 1.1155)
rline5 line5 r5 2k
vline6 line6 0 pwl(0 0.8157 600.9n 0.8157 601n 0.3975 1150.9n 0.3975 1151n 1.1286)
rline6 line6 r6 2k
vline7 line7 0 pwl(0 0.8287 600.9n 0.8287 601n 0.4105 1150.9n 0.4105 1151n 1.1417)
rline7 line7 r7 2k
vline8 line8 0 pwl(0 0.8417 600.9n 0.8417 601n 0.4235 1150.9n 0.4235 1151n 1.1548)
rline8 line8 r8 2k
vline9 line9 0 pwl(0 0.8548 600.9n 0.8548 601n 0.4367 1150.9n 0.4367 1151n 1.1678)
rline9 line9 r9 2k
vline10 line10 0 pwl(0 0.8678 600.9n 0.8678 601n 0.4497 1150.9n 0.4497 1151n 1.1678)
rline10 line10 r10 2k

* Held input through the follower output resistance, about 200 ohm at 0.5 mA
* Each conversion holds its input far away for the first half of the reset, as the
* track-and-hold does while it tracks the other array's sample, then steps to a level
* of the sweep. The sweep runs in 2 LSB steps from 6 LSB below the lowest line to 4 LSB
* above the highest, so that every preamplifier sees at least two residues within
* 2 LSB of its threshold even with a few LSB of ladder or VCMR offset.
vvhp vhp_source 0 pwl(0 {cm+(33)*lsb/2}
+ 0.2n {cm+(33)*lsb/2} 12.4n {cm+(33)*lsb/2} 12.6n {cm+(-7)*lsb/2} 49.8n {cm+(-7)*lsb/2}
+ 50.2n {cm+(33)*lsb/2} 62.4n {cm+(33)*lsb/2} 62.6n {cm+(-7)*lsb/2} 99.8n {cm+(-7)*lsb/2}
+ 100.2n {cm+(33)*lsb/2} 112.4n {cm+(33)*lsb/2} 112.6n {cm+(-5)*lsb/2} 149.8n {cm+(-5)*lsb/2}
+ 150.2n {cm+(33)*lsb/2} 162.4n {cm+(33)*lsb/2} 162.6n {cm+(-3)*lsb/2} 199.8n {cm+(-3)*lsb/2}
+ 200.2n {cm+(33)*lsb/2} 212.4n {cm+(33)*lsb/2} 212.6n {cm+(-1)*lsb/2} 249.8n {cm+(-1)*lsb/2}
+ 250.2n {cm+(-33)*lsb/2} 262.4n {cm+(-33)*lsb/2} 262.6n {cm+(1)*lsb/2} 299.8n {cm+(1)*lsb/2}
+ 300.2n {cm+(-33)*lsb/2} 312.4n {cm+(-33)*lsb/2} 312.6n {cm+(3)*lsb/2} 349.8n {cm+(3)*lsb/2}
+ 350.2n {cm+(-33)*lsb/2} 362.4n {cm+(-33)*lsb/2} 362.6n {cm+(5)*lsb/2} 399.8n {cm+(5)*lsb/2}
+ 400.2n {cm+(-33)*lsb/2} 412.4n {cm+(-33)*lsb/2} 412.6n {cm+(7)*lsb/2} 449.8n {cm+(7)*lsb/2}
+ 450.2n {cm+(-33)*lsb/2} 462.4n {cm+(-33)*lsb/2} 462.6n {cm+(9)*lsb/2} 499.8n {cm+(9)*lsb/2}
+ 500.2n {cm+(-33)*lsb/2} 512.4n {cm+(-33)*lsb/2} 512.6n {cm+(11)*lsb/2} 549.8n {cm+(11)*lsb/2}
+ 550.2n {cm+(-33)*lsb/2} 562.4n {cm+(-33)*lsb/2} 562.6n {cm+(13)*lsb/2} 599.8n {cm+(13)*lsb/2}
+ 600.2n {cm+(33)*lsb/2} 612.4n {cm+(33)*lsb/2} 612.6n {cm+(-39)*lsb/2} 649.8n {cm+(-39)*lsb/2}
+ 650.2n {cm+(33)*lsb/2} 662.4n {cm+(33)*lsb/2} 662.6n {cm+(-37)*lsb/2} 699.8n {cm+(-37)*lsb/2}
+ 700.2n {cm+(33)*lsb/2} 712.4n {cm+(33)*lsb/2} 712.6n {cm+(-35)*lsb/2} 749.8n {cm+(-35)*lsb/2}
+ 750.2n {cm+(33)*lsb/2} 762.4n {cm+(33)*lsb/2} 762.6n {cm+(-33)*lsb/2} 799.8n {cm+(-33)*lsb/2}
+ 800.2n {cm+(33)*lsb/2} 812.4n {cm+(33)*lsb/2} 812.6n {cm+(-31)*lsb/2} 849.8n {cm+(-31)*lsb/2}
+ 850.2n {cm+(33)*lsb/2} 862.4n {cm+(33)*lsb/2} 862.6n {cm+(-29)*lsb/2} 899.8n {cm+(-29)*lsb/2}
+ 900.2n {cm+(33)*lsb/2} 912.4n {cm+(33)*lsb/2} 912.6n {cm+(-27)*lsb/2} 949.8n {cm+(-27)*lsb/2}
+ 950.2n {cm+(33)*lsb/2} 962.4n {cm+(33)*lsb/2} 962.6n {cm+(-25)*lsb/2} 999.8n {cm+(-25)*lsb/2}
+ 1000.2n {cm+(33)*lsb/2} 1012.4n {cm+(33)*lsb/2} 1012.6n {cm+(-23)*lsb/2} 1049.8n {cm+(-23)*lsb/2}
+ 1050.2n {cm+(33)*lsb/2} 1062.4n {cm+(33)*lsb/2} 1062.6n {cm+(-21)*lsb/2} 1099.8n {cm+(-21)*lsb/2}
+ 1100.2n {cm+(33)*lsb/2} 1112.4n {cm+(33)*lsb/2} 1112.6n {cm+(-19)*lsb/2} 1149.8n {cm+(-19)*lsb/2}
+ 1150.2n {cm+(-33)*lsb/2} 1162.4n {cm+(-33)*lsb/2} 1162.6n {cm+(17)*lsb/2} 1199.8n {cm+(17)*lsb/2}
+ 1200.2n {cm+(-33)*lsb/2} 1212.4n {cm+(-33)*lsb/2} 1212.6n {cm+(19)*lsb/2} 1249.8n {cm+(19)*lsb/2}
+ 1250.2n {cm+(-33)*lsb/2} 1262.4n {cm+(-33)*lsb/2} 1262.6n {cm+(21)*lsb/2} 1299.8n {cm+(21)*lsb/2}
+ 1300.2n {cm+(-33)*lsb/2} 1312.4n {cm+(-33)*lsb/2} 1312.6n {cm+(23)*lsb/2} 1349.8n {cm+(23)*lsb/2}
+ 1350.2n {cm+(-33)*lsb/2} 1362.4n {cm+(-33)*lsb/2} 1362.6n {cm+(25)*lsb/2} 1399.8n {cm+(25)*lsb/2}
+ 1400.2n {cm+(-33)*lsb/2} 1412.4n {cm+(-33)*lsb/2} 1412.6n {cm+(27)*lsb/2} 1449.8n {cm+(27)*lsb/2}
+ 1450.2n {cm+(-33)*lsb/2} 1462.4n {cm+(-33)*lsb/2} 1462.6n {cm+(29)*lsb/2} 1499.8n {cm+(29)*lsb/2}
+ 1500.2n {cm+(-33)*lsb/2} 1512.4n {cm+(-33)*lsb/2} 1512.6n {cm+(31)*lsb/2} 1549.8n {cm+(31)*lsb/2}
+ 1550.2n {cm+(-33)*lsb/2} 1562.4n {cm+(-33)*lsb/2} 1562.6n {cm+(33)*lsb/2} 1599.8n {cm+(33)*lsb/2}
+ 1600.2n {cm+(-33)*lsb/2} 1612.4n {cm+(-33)*lsb/2} 1612.6n {cm+(35)*lsb/2} 1649.8n {cm+(35)*lsb/2}
+ 1650.2n {cm+(-33)*lsb/2} 1662.4n {cm+(-33)*lsb/2} 1662.6n {cm+(37)*lsb/2} 1699.8n {cm+(37)*lsb/2})
rvhp vhp_source vhp 200
vvhn vhn_source 0 pwl(0 {cm-(33)*lsb/2}
+ 0.2n {cm-(33)*lsb/2} 12.4n {cm-(33)*lsb/2} 12.6n {cm-(-7)*lsb/2} 49.8n {cm-(-7)*lsb/2}
+ 50.2n {cm-(33)*lsb/2} 62.4n {cm-(33)*lsb/2} 62.6n {cm-(-7)*lsb/2} 99.8n {cm-(-7)*lsb/2}
+ 100.2n {cm-(33)*lsb/2} 112.4n {cm-(33)*lsb/2} 112.6n {cm-(-5)*lsb/2} 149.8n {cm-(-5)*lsb/2}
+ 150.2n {cm-(33)*lsb/2} 162.4n {cm-(33)*lsb/2} 162.6n {cm-(-3)*lsb/2} 199.8n {cm-(-3)*lsb/2}
+ 200.2n {cm-(33)*lsb/2} 212.4n {cm-(33)*lsb/2} 212.6n {cm-(-1)*lsb/2} 249.8n {cm-(-1)*lsb/2}
+ 250.2n {cm-(-33)*lsb/2} 262.4n {cm-(-33)*lsb/2} 262.6n {cm-(1)*lsb/2} 299.8n {cm-(1)*lsb/2}
+ 300.2n {cm-(-33)*lsb/2} 312.4n {cm-(-33)*lsb/2} 312.6n {cm-(3)*lsb/2} 349.8n {cm-(3)*lsb/2}
+ 350.2n {cm-(-33)*lsb/2} 362.4n {cm-(-33)*lsb/2} 362.6n {cm-(5)*lsb/2} 399.8n {cm-(5)*lsb/2}
+ 400.2n {cm-(-33)*lsb/2} 412.4n {cm-(-33)*lsb/2} 412.6n {cm-(7)*lsb/2} 449.8n {cm-(7)*lsb/2}
+ 450.2n {cm-(-33)*lsb/2} 462.4n {cm-(-33)*lsb/2} 462.6n {cm-(9)*lsb/2} 499.8n {cm-(9)*lsb/2}
+ 500.2n {cm-(-33)*lsb/2} 512.4n {cm-(-33)*lsb/2} 512.6n {cm-(11)*lsb/2} 549.8n {cm-(11)*lsb/2}
+ 550.2n {cm-(-33)*lsb/2} 562.4n {cm-(-33)*lsb/2} 562.6n {cm-(13)*lsb/2} 599.8n {cm-(13)*lsb/2}
+ 600.2n {cm-(33)*lsb/2} 612.4n {cm-(33)*lsb/2} 612.6n {cm-(-39)*lsb/2} 649.8n {cm-(-39)*lsb/2}
+ 650.2n {cm-(33)*lsb/2} 662.4n {cm-(33)*lsb/2} 662.6n {cm-(-37)*lsb/2} 699.8n {cm-(-37)*lsb/2}
+ 700.2n {cm-(33)*lsb/2} 712.4n {cm-(33)*lsb/2} 712.6n {cm-(-35)*lsb/2} 749.8n {cm-(-35)*lsb/2}
+ 750.2n {cm-(33)*lsb/2} 762.4n {cm-(33)*lsb/2} 762.6n {cm-(-33)*lsb/2} 799.8n {cm-(-33)*lsb/2}
+ 800.2n {cm-(33)*lsb/2} 812.4n {cm-(33)*lsb/2} 812.6n {cm-(-31)*lsb/2} 849.8n {cm-(-31)*lsb/2}
+ 850.2n {cm-(33)*lsb/2} 862.4n {cm-(33)*lsb/2} 862.6n {cm-(-29)*lsb/2} 899.8n {cm-(-29)*lsb/2}
+ 900.2n {cm-(33)*lsb/2} 912.4n {cm-(33)*lsb/2} 912.6n {cm-(-27)*lsb/2} 949.8n {cm-(-27)*lsb/2}
+ 950.2n {cm-(33)*lsb/2} 962.4n {cm-(33)*lsb/2} 962.6n {cm-(-25)*lsb/2} 999.8n {cm-(-25)*lsb/2}
+ 1000.2n {cm-(33)*lsb/2} 1012.4n {cm-(33)*lsb/2} 1012.6n {cm-(-23)*lsb/2} 1049.8n {cm-(-23)*lsb/2}
+ 1050.2n {cm-(33)*lsb/2} 1062.4n {cm-(33)*lsb/2} 1062.6n {cm-(-21)*lsb/2} 1099.8n {cm-(-21)*lsb/2}
+ 1100.2n {cm-(33)*lsb/2} 1112.4n {cm-(33)*lsb/2} 1112.6n {cm-(-19)*lsb/2} 1149.8n {cm-(-19)*lsb/2}
+ 1150.2n {cm-(-33)*lsb/2} 1162.4n {cm-(-33)*lsb/2} 1162.6n {cm-(17)*lsb/2} 1199.8n {cm-(17)*lsb/2}
+ 1200.2n {cm-(-33)*lsb/2} 1212.4n {cm-(-33)*lsb/2} 1212.6n {cm-(19)*lsb/2} 1249.8n {cm-(19)*lsb/2}
+ 1250.2n {cm-(-33)*lsb/2} 1262.4n {cm-(-33)*lsb/2} 1262.6n {cm-(21)*lsb/2} 1299.8n {cm-(21)*lsb/2}
+ 1300.2n {cm-(-33)*lsb/2} 1312.4n {cm-(-33)*lsb/2} 1312.6n {cm-(23)*lsb/2} 1349.8n {cm-(23)*lsb/2}
+ 1350.2n {cm-(-33)*lsb/2} 1362.4n {cm-(-33)*lsb/2} 1362.6n {cm-(25)*lsb/2} 1399.8n {cm-(25)*lsb/2}
+ 1400.2n {cm-(-33)*lsb/2} 1412.4n {cm-(-33)*lsb/2} 1412.6n {cm-(27)*lsb/2} 1449.8n {cm-(27)*lsb/2}
+ 1450.2n {cm-(-33)*lsb/2} 1462.4n {cm-(-33)*lsb/2} 1462.6n {cm-(29)*lsb/2} 1499.8n {cm-(29)*lsb/2}
+ 1500.2n {cm-(-33)*lsb/2} 1512.4n {cm-(-33)*lsb/2} 1512.6n {cm-(31)*lsb/2} 1549.8n {cm-(31)*lsb/2}
+ 1550.2n {cm-(-33)*lsb/2} 1562.4n {cm-(-33)*lsb/2} 1562.6n {cm-(33)*lsb/2} 1599.8n {cm-(33)*lsb/2}
+ 1600.2n {cm-(-33)*lsb/2} 1612.4n {cm-(-33)*lsb/2} 1612.6n {cm-(35)*lsb/2} 1649.8n {cm-(35)*lsb/2}
+ 1650.2n {cm-(-33)*lsb/2} 1662.4n {cm-(-33)*lsb/2} 1662.6n {cm-(37)*lsb/2} 1699.8n {cm-(37)*lsb/2})
rvhn vhn_source vhn 200

* Array phases, 100 ps edges through 50 ohm
* Every conversion takes 50 ns: reset, amplify, then the strobe at 50.15 ns.
vcrst crst_s 0 pulse({vdd} 0 25.05n 0.1n 0.1n 25.5n 50n)
rcrst crst_s crst 50
vaz az_s 0 pulse({vdd} 0 25.15n 0.1n 0.1n 25.4n 50n)
raz az_s az 50
vtrkh trkh_s 0 pulse({vdd} 0 25.35n 0.1n 0.1n 25.2n 50n)
rtrkh trkh_s trkh 50
vlin lin_s 0 pulse(0 {vdd} 25.65n 0.1n 0.1n 24.65n 50n)
rlin lin_s lin 50
vstb stb_s 0 pulse(0 {vdd} 50.15n 0.1n 0.1n 12.5n 50n)
rstb stb_s stb 50

* Array under test, loaded by the latch input capacitance
xarray vhp vhn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcmr op0 op1 op2 op3 op4 op5 op6 op7 op8 op9
+ op10 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 crst az trkh lin nbias vdd vss fine_array
xcop0 op0 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon0 on0 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcop1 op1 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon1 on1 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcop2 op2 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon2 on2 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcop3 op3 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon3 on3 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcop4 op4 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon4 on4 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcop5 op5 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon5 on5 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcop6 op6 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon6 on6 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcop7 op7 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon7 on7 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcop8 op8 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon8 on8 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcop9 op9 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon9 on9 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcop10 op10 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcon10 on10 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

.control
set num_threads=1
save stb trkh vhp vhn vcmr r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 op0 op1 op2 op3 op4 op5 op6 op7 op8
+ op9 op10 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10
tran 0.1n 1701n 0 0.5n
wrdata fine_offset.txt v(stb) v(trkh) v(vhp) v(vhn) v(vcmr) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5)
+ v(r6) v(r7) v(r8) v(r9) v(r10) v(op0) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8)
+ v(op9) v(op10) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8) v(on9) v(on10)
echo "record written"
.endc
.end
