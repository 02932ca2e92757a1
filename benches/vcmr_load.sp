VCMR under the load of both flashes
.include $ROOT/cells/twostep_core.spice
.param level=-33 lsb=15.625m

* supplies, reference and trim at mid-code
vdd vdd 0 {vdd}
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5
vtrim trim 0 0

* Clock held low for 60 ns, so that VCMR first settles with its load at rest
vclk clk_source 0 pulse(0 {vdd} 60.95n 0.1n 0.1n 12.4n 25n)
rclk clk_source clk 50

* DC input at one end of the range
vinp inp_source 0 {1+0.5*level*lsb}
rinp inp_source inp 50
vinn inn_source 0 {1-0.5*level*lsb}
rinn inn_source inn 50

xcore inp inn refp refn clk trim trim trim trim trim trim trim trim
+ c1 c2 c3 c4 c5 c6 c7 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 p vdd 0 twostep_core

* encoder input loads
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
save xcore.vcmr xcore.trk xcore.stb_a xcore.stb_b

* run the two ends of the range
alterparam level=-33
reset
tran 0.1n 236n 0 0.5n
wrdata vcmr_low.txt v(xcore.vcmr) v(xcore.trk) v(xcore.stb_a) v(xcore.stb_b)
destroy all
alterparam level=33
reset
tran 0.1n 236n 0 0.5n
wrdata vcmr_high.txt v(xcore.vcmr) v(xcore.trk) v(xcore.stb_a) v(xcore.stb_b)
.endc
.end
