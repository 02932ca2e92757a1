Coarse flash decisions half an LSB around the top and bottom thresholds
.param period=25n

* supplies, reference and trim at mid-code
vdd vdd 0 {vdd}
vrefp refp_source 0 1.25
rrefp refp_source refp 5
vrefn refn_source 0 0.25
rrefn refn_source refn 5
vtrim trim 0 0

* clock, rising edges at 1 ns + k periods
vclk clk_source 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 12.4n {period})
rclk clk_source clk 50
xbias nbias pbias vdd 0 bias
xclock clk p strobe_c load_c trk trke hld crst_a az_a trkh_a lin_a stb_a crst_b az_b trkh_b lin_b
+ stb_b vdd 0 clock_generator

* ladder, trim and VCMR as in the core
xgain trim trim trim trim gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 vdd 0 trim_decoder
xladder vdd 0 refp refn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ vcmr_select trim trim trim trim gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15 reference_ladder
xvcmr vcmr_select vcmr vcmr_lift nbias vdd 0 vcmr_buffer
cw_vcmr vcmr 0 30f

* Held signal half an internal LSB above or below the top (t56) or bottom (t8) threshold.
* The levels are set in the control section from the ladder's operating point, so that
* the stimulus does not follow the kicks that the comparators give.
vvhp vhp_source 0 pwl(0 0.75)
vvhn vhn_source 0 pwl(0 0.75)

* sample markers for the decision check: top or bottom threshold, above or below
vtop top 0 pwl(0 1 28.9n 1 29n 0 53.9n 0 54n 1 78.9n 1 79n 1 103.9n 1 104n 0 128.9n 0 129n 0 153.9n 0 154n 1 178.9n 1 179n 1 203.9n 1 204n 0 228.9n 0 229n 0)
vsign sign 0 pwl(0 1 28.9n 1 29n -1 53.9n -1 54n 1 78.9n 1 79n -1 103.9n -1 104n 1 128.9n 1 129n -1 153.9n -1 154n -1 178.9n -1 179n 1 203.9n 1 204n -1 228.9n -1 229n 1)

* follower output impedance and the fine array that samples with the flash
rvhp vhp_source vhp 100
rvhn vhn_source vhn 100
xload_p vhp 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xload_n vhn 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* coarse flash as in the core
xcoarse_driver vhp vhn vcmr_lift trke trk hld caz_b ctrk_b cgate_cm cgate_p cgate_n vdd 0 coarse_driver
xcoarse1 vhp vhn t8 vcmr cp1 cn1 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd 0
+ coarse_comparator
xclatch1 cp1 cn1 strobe_c cd1 cdn1 vdd 0 latch
cload_cd1 cd1 0 5f
cload_cdn1 cdn1 0 5f
xcoarse2 vhp vhn t16 vcmr cp2 cn2 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd 0
+ coarse_comparator
xclatch2 cp2 cn2 strobe_c cd2 cdn2 vdd 0 latch
cload_cd2 cd2 0 5f
cload_cdn2 cdn2 0 5f
xcoarse3 vhp vhn t24 vcmr cp3 cn3 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd 0
+ coarse_comparator
xclatch3 cp3 cn3 strobe_c cd3 cdn3 vdd 0 latch
cload_cd3 cd3 0 5f
cload_cdn3 cdn3 0 5f
xcoarse4 vhp vhn t32 vcmr cp4 cn4 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd 0
+ coarse_comparator
xclatch4 cp4 cn4 strobe_c cd4 cdn4 vdd 0 latch
cload_cd4 cd4 0 5f
cload_cdn4 cdn4 0 5f
xcoarse5 vhp vhn t40 vcmr cp5 cn5 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd 0
+ coarse_comparator
xclatch5 cp5 cn5 strobe_c cd5 cdn5 vdd 0 latch
cload_cd5 cd5 0 5f
cload_cdn5 cdn5 0 5f
xcoarse6 vhp vhn t48 vcmr cp6 cn6 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd 0
+ coarse_comparator
xclatch6 cp6 cn6 strobe_c cd6 cdn6 vdd 0 latch
cload_cd6 cd6 0 5f
cload_cdn6 cdn6 0 5f
xcoarse7 vhp vhn t56 vcmr cp7 cn7 caz_b ctrk_b cgate_cm cgate_p cgate_n nbias vdd 0
+ coarse_comparator
xclatch7 cp7 cn7 strobe_c cd7 cdn7 vdd 0 latch
cload_cd7 cd7 0 5f
cload_cdn7 cdn7 0 5f

.control
set num_threads=1
save vcmr_select t0 t64 top sign clk vhp vhn vcmr t8 t56 cgate_cm cgate_p cgate_n xcoarse1.cp xcoarse1.cn xcoarse7.cp
+ xcoarse7.cn xcoarse_driver.boost_cm xcoarse_driver.boost_p xcoarse_driver.boost_n
+ xcoarse_driver.turn_cm xcoarse_driver.turn_p xcoarse_driver.turn_n
+ cd1 cd2 cd3 cd4 cd5 cd6 cd7 cp1 cn1 cp7 cn7

* set the held levels from the ladder at rest
op
let common = v(vcmr_select)
let top_step = v(t56) - common
let bottom_step = v(t8) - common
let half_lsb = (v(t64) - v(t0))/128
let plus0 = common + (top_step + half_lsb)/2
let minus0 = common - (top_step + half_lsb)/2
let plus1 = common + (bottom_step - half_lsb)/2
let minus1 = common - (bottom_step - half_lsb)/2
let plus2 = common + (top_step + half_lsb)/2
let minus2 = common - (top_step + half_lsb)/2
let plus3 = common + (top_step - half_lsb)/2
let minus3 = common - (top_step - half_lsb)/2
let plus4 = common + (bottom_step + half_lsb)/2
let minus4 = common - (bottom_step + half_lsb)/2
let plus5 = common + (bottom_step - half_lsb)/2
let minus5 = common - (bottom_step - half_lsb)/2
let plus6 = common + (top_step - half_lsb)/2
let minus6 = common - (top_step - half_lsb)/2
let plus7 = common + (top_step + half_lsb)/2
let minus7 = common - (top_step + half_lsb)/2
let plus8 = common + (bottom_step - half_lsb)/2
let minus8 = common - (bottom_step - half_lsb)/2
let plus9 = common + (bottom_step + half_lsb)/2
let minus9 = common - (bottom_step + half_lsb)/2
alter @vvhp[pwl] = [ 0 $&plus0 28.9n $&plus0 29n $&plus1 53.9n $&plus1 54n $&plus2 78.9n $&plus2 79n $&plus3 103.9n $&plus3 104n $&plus4 128.9n $&plus4 129n $&plus5 153.9n $&plus5 154n $&plus6 178.9n $&plus6 179n $&plus7 203.9n $&plus7 204n $&plus8 228.9n $&plus8 229n $&plus9 ]
alter @vvhn[pwl] = [ 0 $&minus0 28.9n $&minus0 29n $&minus1 53.9n $&minus1 54n $&minus2 78.9n $&minus2 79n $&minus3 103.9n $&minus3 104n $&minus4 128.9n $&minus4 129n $&minus5 153.9n $&minus5 154n $&minus6 178.9n $&minus6 179n $&minus7 203.9n $&minus7 204n $&minus8 228.9n $&minus8 229n $&minus9 ]

tran 0.1n 261n 0 0.5n
wrdata coarse_decide.txt top sign clk cd1 cd2 cd3 cd4 cd5 cd6 cd7 cp1 cn1 cp7 cn7
wrdata coarse_gates.txt vhp vhn vcmr t8 t56 cgate_cm cgate_p cgate_n xcoarse1.cp xcoarse1.cn xcoarse7.cp
+ xcoarse7.cn xcoarse_driver.boost_cm xcoarse_driver.boost_p xcoarse_driver.boost_n
+ xcoarse_driver.turn_cm xcoarse_driver.turn_p xcoarse_driver.turn_n
.endc
.end
