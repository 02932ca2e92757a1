Device stress over the whole input range
.include $ROOT/cells/twostep_core.spice

* Held levels in LSB: one warm-up sample, then both ends of the range in turn, so that
* each array takes both ends with the lines still on the other subrange
.param lvl0=0 lvl1=-33 lvl2=33 lvl3=33 lvl4=-33 lvl5=-33 lvl6=33 lvl7=33 lvl8=-33
.param lsb=15.625m period=25n

* Supplies, reference and trim at mid-code
vdd vdd 0 {vdd}
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5
vtrim trim 0 0

* Clock as on the convert bench, starting high so that the operating point is taken in track
vclk clk_source 0 pulse({vdd} 0 13.45n 0.1n 0.1n 12.4n {period})
rclk clk_source clk 50

* Input steps 5 ns before each rising CLK edge, while the input switches are open
vinp inp_source 0 pwl(0 {1+0.5*lvl0*lsb}
+ 21n {1+0.5*lvl0*lsb} 21.2n {1+0.5*lvl1*lsb}
+ 46n {1+0.5*lvl1*lsb} 46.2n {1+0.5*lvl2*lsb}
+ 71n {1+0.5*lvl2*lsb} 71.2n {1+0.5*lvl3*lsb}
+ 96n {1+0.5*lvl3*lsb} 96.2n {1+0.5*lvl4*lsb}
+ 121n {1+0.5*lvl4*lsb} 121.2n {1+0.5*lvl5*lsb}
+ 146n {1+0.5*lvl5*lsb} 146.2n {1+0.5*lvl6*lsb}
+ 171n {1+0.5*lvl6*lsb} 171.2n {1+0.5*lvl7*lsb}
+ 196n {1+0.5*lvl7*lsb} 196.2n {1+0.5*lvl8*lsb})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 {1-0.5*lvl0*lsb}
+ 21n {1-0.5*lvl0*lsb} 21.2n {1-0.5*lvl1*lsb}
+ 46n {1-0.5*lvl1*lsb} 46.2n {1-0.5*lvl2*lsb}
+ 71n {1-0.5*lvl2*lsb} 71.2n {1-0.5*lvl3*lsb}
+ 96n {1-0.5*lvl3*lsb} 96.2n {1-0.5*lvl4*lsb}
+ 121n {1-0.5*lvl4*lsb} 121.2n {1-0.5*lvl5*lsb}
+ 146n {1-0.5*lvl5*lsb} 146.2n {1-0.5*lvl6*lsb}
+ 171n {1-0.5*lvl6*lsb} 171.2n {1-0.5*lvl7*lsb}
+ 196n {1-0.5*lvl7*lsb} 196.2n {1-0.5*lvl8*lsb})
rinn inn_source inn 50

xcore inp inn refp refn clk trim trim trim trim trim trim trim trim
+ c1 c2 c3 c4 c5 c6 c7 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 p vdd 0 twostep_core

* Encoder input loads
cload_c1 c1 0 5f
cload_c2 c2 0 5f
cload_c3 c3 0 5f
cload_c4 c4 0 5f
cload_c5 c5 0 5f
cload_c6 c6 0 5f
cload_c7 c7 0 5f
cload_fa0 fa0 0 5f
cload_fa1 fa1 0 5f
cload_fa2 fa2 0 5f
cload_fa3 fa3 0 5f
cload_fa4 fa4 0 5f
cload_fa5 fa5 0 5f
cload_fa6 fa6 0 5f
cload_fa7 fa7 0 5f
cload_fa8 fa8 0 5f
cload_fa9 fa9 0 5f
cload_fa10 fa10 0 5f
cload_fb0 fb0 0 5f
cload_fb1 fb1 0 5f
cload_fb2 fb2 0 5f
cload_fb3 fb3 0 5f
cload_fb4 fb4 0 5f
cload_fb5 fb5 0 5f
cload_fb6 fb6 0 5f
cload_fb7 fb7 0 5f
cload_fb8 fb8 0 5f
cload_fb9 fb9 0 5f
cload_fb10 fb10 0 5f
cload_p p 0 5f

* The scan reads every node voltage, so the default save of all nodes stays
.control
set num_threads=1
set filetype=binary
tran 0.1n 226n 0 0.5n
rusage all
write stress.raw
.endc
.end
