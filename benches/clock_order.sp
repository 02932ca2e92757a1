Clock generator edge order
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 12.4n 25n)
rclk clk_source clk 50
xclock clk p strobe_c load_c trk trke hld crst_a az_a trkh_a lin_a stb_a crst_b az_b trkh_b lin_b stb_b
+ vdd 0 clock_generator

* Estimated loads: T/H and 7 coarse comparators, 11 fine preamplifiers, 7 latches, 7 flip-flops
cl_strobe strobe_c 0 80f
cl_load load_c 0 40f
cl_trk trk 0 120f
cl_trke trke 0 120f
cl_hld hld 0 120f
cl_crst_a crst_a 0 100f
cl_az_a az_a 0 100f
cl_trkh_a trkh_a 0 100f
cl_lin_a lin_a 0 100f
cl_stb_a stb_a 0 120f
cl_crst_b crst_b 0 100f
cl_az_b az_b 0 100f
cl_trkh_b trkh_b 0 100f
cl_lin_b lin_b 0 100f
cl_stb_b stb_b 0 120f

.control
set num_threads=1
save clk p strobe_c load_c trk trke hld crst_a az_a trkh_a lin_a stb_a crst_b az_b trkh_b lin_b stb_b
tran 10p 130n
wrdata clock.txt v(clk) v(p) v(strobe_c) v(load_c) v(trk) v(trke) v(hld) v(crst_a) v(az_a) v(trkh_a)
+ v(lin_a) v(stb_a) v(crst_b) v(az_b) v(trkh_b) v(lin_b) v(stb_b)
.endc
.end
