Reference ladder trim steps and ranges
.param gfe=0.84
.param g0=0 g1=0 g2=0 g3=0 o0=0 o1=0 o2=0 o3=0

* supplies and reference
vdd vdd 0 {vdd}
vgnd vss 0 0
vrefp refp_source 0 1.25
rrefp refp_source refp 2
vrefn refn_source 0 0.25
rrefn refn_source refn 2
vgfe gfe 0 {gfe}

* static trim codes
vgain0 gain0 0 {g0*vdd}
vgain1 gain1 0 {g1*vdd}
vgain2 gain2 0 {g2*vdd}
vgain3 gain3 0 {g3*vdd}
voffset0 offset0 0 {o0*vdd}
voffset1 offset1 0 {o1*vdd}
voffset2 offset2 0 {o2*vdd}
voffset3 offset3 0 {o3*vdd}

xgain gain0 gain1 gain2 gain3
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15
+ vdd vss trim_decoder
xoffset offset0 offset1 offset2 offset3
+ os0 os1 os2 os3 os4 os5 os6 os7 os8 os9 os10 os11 os12 os13 os14 os15
+ osb0 osb1 osb2 osb3 osb4 osb5 osb6 osb7 osb8 osb9 osb10 osb11 osb12 osb13 osb14 osb15
+ vdd vss trim_decoder

xladder refp refn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 vcmr
+ os0 os1 os2 os3 os4 os5 os6 os7 os8 os9 os10 os11 os12 os13 os14 os15
+ osb0 osb1 osb2 osb3 osb4 osb5 osb6 osb7 osb8 osb9 osb10 osb11 osb12 osb13 osb14 osb15
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gsb0 gsb1 gsb2 gsb3 gsb4 gsb5 gsb6 gsb7 gsb8 gsb9 gsb10 gsb11 gsb12 gsb13 gsb14 gsb15
+ vdd vss reference_ladder

.control
set num_threads=1
save v(t0) v(t1) v(t63) v(t64) v(vcmr) v(refp) v(refn) v(gfe)
+ v(xladder.gt0) v(xladder.gt1) v(xladder.gt2) v(xladder.gt3) v(xladder.gt4) v(xladder.gt5)
+ v(xladder.gt6) v(xladder.gt7) v(xladder.gt8) v(xladder.gt9) v(xladder.gt10) v(xladder.gt11)
+ v(xladder.gt12) v(xladder.gt13) v(xladder.gt14) v(xladder.gt15)
+ v(xladder.gb0) v(xladder.gb1) v(xladder.gb2) v(xladder.gb3) v(xladder.gb4) v(xladder.gb5)
+ v(xladder.gb6) v(xladder.gb7) v(xladder.gb8) v(xladder.gb9) v(xladder.gb10) v(xladder.gb11)
+ v(xladder.gb12) v(xladder.gb13) v(xladder.gb14) v(xladder.gb15)

* results per code index (index = code + 8)
setplot const
let shift = vector(16)
let span = vector(16)
let switch_ratio = vector(32)
let span_mid_v = 0

* sweep offset at mid gain, then gain at mid offset
let sweep = 0
while sweep < 2
  let index = 0
  while index < 16
    let bit3 = 1 - floor(index/8)
    let bit2 = floor(index/4) - 2*floor(index/8)
    let bit1 = floor(index/2) - 2*floor(index/4)
    let bit0 = index - 2*floor(index/2)
    if sweep = 0
      alterparam o0 = $&bit0
      alterparam o1 = $&bit1
      alterparam o2 = $&bit2
      alterparam o3 = $&bit3
      let offset_index = index
      let gain_index = 8
    else
      alterparam g0 = $&bit0
      alterparam g1 = $&bit1
      alterparam g2 = $&bit2
      alterparam g3 = $&bit3
      alterparam o0 = 0
      alterparam o1 = 0
      alterparam o2 = 0
      alterparam o3 = 0
      let offset_index = 8
      let gain_index = index
    end
    reset
    op

    * selected gain switch nodes
    let gain_taps = 15 - gain_index
    set top_gain_node = xladder.gt$&gain_taps
    set bottom_gain_node = xladder.gb$&gain_taps

    * thresholds in input LSB
    let lsb = v(gfe)*0.015625
    let thr1 = (v(t1) - v(vcmr))/lsb
    let thr63 = (v(t63) - v(vcmr))/lsb
    let string_v = v(refp) - v(refn)
    let drop_top = v(refp) - v($top_gain_node)
    let drop_bottom = v($bottom_gain_node) - v(refn)
    let drop_worst = drop_top
    if drop_bottom > drop_top
      let drop_worst = drop_bottom
    end
    let ratio_pct = 100*drop_worst/string_v
    let span_v = v(t64) - v(t0)
    let shift_here = (thr1 + thr63)/2
    let span_here = thr63 - thr1
    echo "sweep $&sweep index $&index shift $&shift_here span $&span_here switch_pct $&ratio_pct"

    set result_plot = $curplot
    setplot const
    let position = 16*sweep + index
    let switch_ratio[position] = {$result_plot}.ratio_pct
    if sweep = 0
      let shift[index] = {$result_plot}.shift_here
      if index = 8
        let span_mid_v = {$result_plot}.span_v
      end
    else
      let span[index] = {$result_plot}.span_here
    end
    destroy $result_plot
    let index = index + 1
  end
  let sweep = sweep + 1
end

* steps and ranges
let offset_steps = shift[1,15] - shift[0,14]
let gain_steps = span[1,15] - span[0,14]
let trim_offset_step_min_lsb = vecmin(offset_steps)
let trim_offset_step_max_lsb = vecmax(offset_steps)
let trim_offset_range_lsb = shift[15] - shift[0]
let trim_gain_step_min_lsb = vecmin(gain_steps)
let trim_gain_step_max_lsb = vecmax(gain_steps)
let trim_gain_range_lsb = span[15] - span[0]
let trim_mid_offset_lsb = shift[8]
let trim_mid_gain_error_lsb = span[8] - 62
let ladder_span_v = span_mid_v
let trim_switch_ratio_pct = vecmax(switch_ratio)
echo "trim_offset_step_min_lsb = $&trim_offset_step_min_lsb"
echo "trim_offset_step_max_lsb = $&trim_offset_step_max_lsb"
echo "trim_offset_range_lsb = $&trim_offset_range_lsb"
echo "trim_gain_step_min_lsb = $&trim_gain_step_min_lsb"
echo "trim_gain_step_max_lsb = $&trim_gain_step_max_lsb"
echo "trim_gain_range_lsb = $&trim_gain_range_lsb"
echo "trim_mid_offset_lsb = $&trim_mid_offset_lsb"
echo "trim_mid_gain_error_lsb = $&trim_mid_gain_error_lsb"
echo "ladder_span_v = $&ladder_span_v"
echo "trim_switch_ratio_pct = $&trim_switch_ratio_pct"
.endc
.end
