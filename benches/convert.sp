Converter at code centres
.include $ROOT/cells/twostep_core.spice

* Input codes: three warm-up samples, then 16 whose subrange changes every sample
.param code0=36 code1=27 code2=44 code3=4 code4=59 code5=13 code6=50
.param code7=22 code8=41 code9=31 code10=32 code11=23 code12=40 code13=14
.param code14=49 code15=5 code16=58 code17=30 code18=33
.param lsb=15.625m period=25n

* Supplies, reference and trim at mid-code
vdd vdd 0 {vdd}
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5
vtrim trim 0 0

* Clock, rising edges at 1 ns + k periods from the second period on
* It starts high, so that the operating point is taken in track with the top plates on
* VB. In hold they float, and VB and the fine-array bias start far from their levels.
vclk clk_source 0 pulse({vdd} 0 13.45n 0.1n 0.1n 12.4n {period})
rclk clk_source clk 50

* Input steps 5 ns before each rising CLK edge, while the input switches are open
vinp inp_source 0 pwl(0 {1+0.5*(code0-31.5)*lsb}
+ 21n {1+0.5*(code0-31.5)*lsb} 21.2n {1+0.5*(code1-31.5)*lsb}
+ 46n {1+0.5*(code1-31.5)*lsb} 46.2n {1+0.5*(code2-31.5)*lsb}
+ 71n {1+0.5*(code2-31.5)*lsb} 71.2n {1+0.5*(code3-31.5)*lsb}
+ 96n {1+0.5*(code3-31.5)*lsb} 96.2n {1+0.5*(code4-31.5)*lsb}
+ 121n {1+0.5*(code4-31.5)*lsb} 121.2n {1+0.5*(code5-31.5)*lsb}
+ 146n {1+0.5*(code5-31.5)*lsb} 146.2n {1+0.5*(code6-31.5)*lsb}
+ 171n {1+0.5*(code6-31.5)*lsb} 171.2n {1+0.5*(code7-31.5)*lsb}
+ 196n {1+0.5*(code7-31.5)*lsb} 196.2n {1+0.5*(code8-31.5)*lsb}
+ 221n {1+0.5*(code8-31.5)*lsb} 221.2n {1+0.5*(code9-31.5)*lsb}
+ 246n {1+0.5*(code9-31.5)*lsb} 246.2n {1+0.5*(code10-31.5)*lsb}
+ 271n {1+0.5*(code10-31.5)*lsb} 271.2n {1+0.5*(code11-31.5)*lsb}
+ 296n {1+0.5*(code11-31.5)*lsb} 296.2n {1+0.5*(code12-31.5)*lsb}
+ 321n {1+0.5*(code12-31.5)*lsb} 321.2n {1+0.5*(code13-31.5)*lsb}
+ 346n {1+0.5*(code13-31.5)*lsb} 346.2n {1+0.5*(code14-31.5)*lsb}
+ 371n {1+0.5*(code14-31.5)*lsb} 371.2n {1+0.5*(code15-31.5)*lsb}
+ 396n {1+0.5*(code15-31.5)*lsb} 396.2n {1+0.5*(code16-31.5)*lsb}
+ 421n {1+0.5*(code16-31.5)*lsb} 421.2n {1+0.5*(code17-31.5)*lsb}
+ 446n {1+0.5*(code17-31.5)*lsb} 446.2n {1+0.5*(code18-31.5)*lsb})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 {1-0.5*(code0-31.5)*lsb}
+ 21n {1-0.5*(code0-31.5)*lsb} 21.2n {1-0.5*(code1-31.5)*lsb}
+ 46n {1-0.5*(code1-31.5)*lsb} 46.2n {1-0.5*(code2-31.5)*lsb}
+ 71n {1-0.5*(code2-31.5)*lsb} 71.2n {1-0.5*(code3-31.5)*lsb}
+ 96n {1-0.5*(code3-31.5)*lsb} 96.2n {1-0.5*(code4-31.5)*lsb}
+ 121n {1-0.5*(code4-31.5)*lsb} 121.2n {1-0.5*(code5-31.5)*lsb}
+ 146n {1-0.5*(code5-31.5)*lsb} 146.2n {1-0.5*(code6-31.5)*lsb}
+ 171n {1-0.5*(code6-31.5)*lsb} 171.2n {1-0.5*(code7-31.5)*lsb}
+ 196n {1-0.5*(code7-31.5)*lsb} 196.2n {1-0.5*(code8-31.5)*lsb}
+ 221n {1-0.5*(code8-31.5)*lsb} 221.2n {1-0.5*(code9-31.5)*lsb}
+ 246n {1-0.5*(code9-31.5)*lsb} 246.2n {1-0.5*(code10-31.5)*lsb}
+ 271n {1-0.5*(code10-31.5)*lsb} 271.2n {1-0.5*(code11-31.5)*lsb}
+ 296n {1-0.5*(code11-31.5)*lsb} 296.2n {1-0.5*(code12-31.5)*lsb}
+ 321n {1-0.5*(code12-31.5)*lsb} 321.2n {1-0.5*(code13-31.5)*lsb}
+ 346n {1-0.5*(code13-31.5)*lsb} 346.2n {1-0.5*(code14-31.5)*lsb}
+ 371n {1-0.5*(code14-31.5)*lsb} 371.2n {1-0.5*(code15-31.5)*lsb}
+ 396n {1-0.5*(code15-31.5)*lsb} 396.2n {1-0.5*(code16-31.5)*lsb}
+ 421n {1-0.5*(code16-31.5)*lsb} 421.2n {1-0.5*(code17-31.5)*lsb}
+ 446n {1-0.5*(code17-31.5)*lsb} 446.2n {1-0.5*(code18-31.5)*lsb})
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
save xcore.nbias xcore.vb xcore.vcmr xcore.xfine_a.vbias xcore.xfine_a.vlatch xcore.xfine_b.vbias
save xcore.xfine_b.vlatch vdd
save xcore.xfine_a.ap0 xcore.xfine_a.ap1 xcore.xfine_a.ap2 xcore.xfine_a.ap3 xcore.xfine_a.ap4 xcore.xfine_a.ap5
save xcore.xfine_a.ap6 xcore.xfine_a.ap7 xcore.xfine_a.ap8 xcore.xfine_a.ap9 xcore.xfine_a.ap10 xcore.xfine_a.an0
save xcore.xfine_a.an1 xcore.xfine_a.an2 xcore.xfine_a.an3 xcore.xfine_a.an4 xcore.xfine_a.an5 xcore.xfine_a.an6
save xcore.xfine_a.an7 xcore.xfine_a.an8 xcore.xfine_a.an9 xcore.xfine_a.an10 xcore.xfine_b.ap0 xcore.xfine_b.ap1
save xcore.xfine_b.ap2 xcore.xfine_b.ap3 xcore.xfine_b.ap4 xcore.xfine_b.ap5 xcore.xfine_b.ap6 xcore.xfine_b.ap7
save xcore.xfine_b.ap8 xcore.xfine_b.ap9 xcore.xfine_b.ap10 xcore.xfine_b.an0 xcore.xfine_b.an1 xcore.xfine_b.an2
save xcore.xfine_b.an3 xcore.xfine_b.an4 xcore.xfine_b.an5 xcore.xfine_b.an6 xcore.xfine_b.an7 xcore.xfine_b.an8
save xcore.xfine_b.an9 xcore.xfine_b.an10
tran 0.1n 516n 0 0.5n
rusage all
wrdata convert.txt v(clk) v(p) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
+ v(fa0) v(fa1) v(fa2) v(fa3) v(fa4) v(fa5) v(fa6) v(fa7) v(fa8) v(fa9) v(fa10)
+ v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7) v(fb8) v(fb9) v(fb10)
+ v(inp_source) v(inn_source)
wrdata nodes.txt v(clk) v(vdd) v(xcore.nbias) v(xcore.vb) v(xcore.vcmr) v(xcore.xfine_a.vbias)
+ v(xcore.xfine_a.vlatch) v(xcore.xfine_b.vbias) v(xcore.xfine_b.vlatch) v(xcore.xfine_a.ap0)
+ v(xcore.xfine_a.ap1) v(xcore.xfine_a.ap2) v(xcore.xfine_a.ap3) v(xcore.xfine_a.ap4)
+ v(xcore.xfine_a.ap5) v(xcore.xfine_a.ap6) v(xcore.xfine_a.ap7) v(xcore.xfine_a.ap8)
+ v(xcore.xfine_a.ap9) v(xcore.xfine_a.ap10) v(xcore.xfine_a.an0) v(xcore.xfine_a.an1)
+ v(xcore.xfine_a.an2) v(xcore.xfine_a.an3) v(xcore.xfine_a.an4) v(xcore.xfine_a.an5)
+ v(xcore.xfine_a.an6) v(xcore.xfine_a.an7) v(xcore.xfine_a.an8) v(xcore.xfine_a.an9)
+ v(xcore.xfine_a.an10) v(xcore.xfine_b.ap0) v(xcore.xfine_b.ap1) v(xcore.xfine_b.ap2)
+ v(xcore.xfine_b.ap3) v(xcore.xfine_b.ap4) v(xcore.xfine_b.ap5) v(xcore.xfine_b.ap6)
+ v(xcore.xfine_b.ap7) v(xcore.xfine_b.ap8) v(xcore.xfine_b.ap9) v(xcore.xfine_b.ap10)
+ v(xcore.xfine_b.an0) v(xcore.xfine_b.an1) v(xcore.xfine_b.an2) v(xcore.xfine_b.an3)
+ v(xcore.xfine_b.an4) v(xcore.xfine_b.an5) v(xcore.xfine_b.an6) v(xcore.xfine_b.an7)
+ v(xcore.xfine_b.an8) v(xcore.xfine_b.an9) v(xcore.xfine_b.an10)
.endc
.end
