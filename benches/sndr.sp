Sine at 4.375 MHz, 64-point coherent record
.include $ROOT/cells/twostep_core.spice

* 4.375 MHz is 7 cycles in 64 samples at 40 MS/s; -0.5 dBFS
.param period=25n amplitude={0.5*pow(10,-0.5/20)} frequency=4.375meg

* Supplies, reference and trim at mid-code
vdd vdd 0 {vdd}
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5
vtrim trim 0 0

* Clock, rising edges at 1 ns + k periods
vclk clk_source 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 12.4n {period})
rclk clk_source clk 50

* Input from a 50 ohm source
vinp inp_source 0 sin(1 {amplitude/2} {frequency} 0 0 30)
rinp inp_source inp 50
vinn inn_source 0 sin(1 {-amplitude/2} {frequency} 0 0 30)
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

.control
set num_threads=1
save clk p c1 c2 c3 c4 c5 c6 c7 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 inp_source inn_source
tran 0.1n 1765n 0 2.5n
wrdata sndr.txt v(clk) v(p) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
+ v(fa0) v(fa1) v(fa2) v(fa3) v(fa4) v(fa5) v(fa6) v(fa7) v(fa8) v(fa9) v(fa10)
+ v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7) v(fb8) v(fb9) v(fb10)
+ v(inp_source) v(inn_source)
.endc
.end
