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
save vdd clk p strobe_c load_c trk trke hld crst_a az_a trkh_a lin_a stb_a crst_b az_b trkh_b lin_b stb_b
tran 10p 130n
let half = v(vdd)[0]/2
let worst = 1
let load_after_strobe = 0
let encoder_hold = 25
let sel_a_seen = 0
let sel_b_seen = 0

* Check two cycles, so that both arrays are seen selected
foreach edge 4 5
  unlet tr
  meas tran tr when v(clk)=$&half rise=$edge
  let window = tr + 4e-9
  let lwindow = tr + 8e-9
  unlet tf
  meas tran tf when v(clk)=$&half fall=$edge
  let fwindow = tf + 4e-9
  unlet pval
  meas tran pval find v(p) at=$&window
  if pval > half
    set s = a
    set o = b
    let sel_a_seen = 1
  else
    set s = b
    set o = a
    let sel_b_seen = 1
  end

  * Rising-edge events
  unlet crst_s_fall
  meas tran crst_s_fall when v(crst_$s)=$&half fall=1 from=$&tr to=$&window
  unlet az_s_fall
  meas tran az_s_fall when v(az_$s)=$&half fall=1 from=$&tr to=$&window
  unlet trkh_s_fall
  meas tran trkh_s_fall when v(trkh_$s)=$&half fall=1 from=$&tr to=$&window
  unlet lin_s_rise
  meas tran lin_s_rise when v(lin_$s)=$&half rise=1 from=$&tr to=$&window
  unlet stb_o_rise
  meas tran stb_o_rise when v(stb_$o)=$&half rise=1 from=$&tr to=$&window
  unlet lin_o_fall
  meas tran lin_o_fall when v(lin_$o)=$&half fall=1 from=$&tr to=$&window
  unlet trkh_o_rise
  meas tran trkh_o_rise when v(trkh_$o)=$&half rise=1 from=$&tr to=$&window
  unlet az_o_rise
  meas tran az_o_rise when v(az_$o)=$&half rise=1 from=$&tr to=$&window
  unlet crst_o_rise
  meas tran crst_o_rise when v(crst_$o)=$&half rise=1 from=$&tr to=$&window
  unlet strobe_rise
  meas tran strobe_rise when v(strobe_c)=$&half rise=1 from=$&tr to=$&window
  unlet hld_fall
  meas tran hld_fall when v(hld)=$&half fall=1 from=$&tr to=$&window
  unlet trke_rise
  meas tran trke_rise when v(trke)=$&half rise=1 from=$&tr to=$&window
  unlet trk_rise
  meas tran trk_rise when v(trk)=$&half rise=1 from=$&tr to=$&window
  unlet load_rise
  meas tran load_rise when v(load_c)=$&half rise=1 from=$&tr to=$&lwindow

  * Falling-edge events
  unlet trke_fall
  meas tran trke_fall when v(trke)=$&half fall=1 from=$&tf to=$&fwindow
  unlet trk_fall
  meas tran trk_fall when v(trk)=$&half fall=1 from=$&tf to=$&fwindow
  unlet hld_rise
  meas tran hld_rise when v(hld)=$&half rise=1 from=$&tf to=$&fwindow
  unlet stb_o_fall
  meas tran stb_o_fall when v(stb_$o)=$&half fall=1 from=$&tf to=$&fwindow

  * Separations that the timing table needs, in ns
  let gaps = vector(17)
  let gaps[0] = az_s_fall - crst_s_fall
  let gaps[1] = hld_fall - az_s_fall
  let gaps[2] = trkh_s_fall - az_s_fall
  let gaps[3] = lin_s_rise - trkh_s_fall
  let gaps[4] = lin_s_rise - lin_o_fall
  let gaps[5] = trkh_o_rise - lin_o_fall
  let gaps[6] = az_o_rise - stb_o_rise
  let gaps[7] = lin_o_fall - stb_o_rise
  let gaps[8] = trke_rise - hld_fall
  let gaps[9] = trke_rise - trkh_s_fall
  let gaps[10] = load_rise - lin_s_rise
  let gaps[11] = hld_fall - strobe_rise
  let gaps[12] = trk_fall - trke_fall
  let gaps[13] = hld_rise - trk_fall
  let gaps[14] = crst_o_rise - lin_o_fall
  let gaps[15] = trk_rise - hld_fall
  let gaps[16] = stb_o_fall - hld_rise
  let gaps = gaps * 1e9
  let index = 0
  while index < 17
    let gap = gaps[index]
    echo "cycle $edge gap $&index: $&gap ns"
    let index = index + 1
  end
  if vecmin(gaps) < worst
    let worst = vecmin(gaps)
  end
  let load_delay = (load_rise - strobe_rise) * 1e9
  let fine_vs_coarse = (az_s_fall - strobe_rise) * 1e9
  echo "cycle $edge: selected $s, load after strobe $&load_delay ns, fine sampling after coarse strobe $&fine_vs_coarse ns"
  if load_delay > load_after_strobe
    let load_after_strobe = load_delay
  end
  let hold = (stb_o_fall - tf) * 1e9
  if hold < encoder_hold
    let encoder_hold = hold
  end
end

* Both arrays must have been selected once
let both = sel_a_seen * sel_b_seen
if both < 1
  let worst = -1
end
echo "clock_min_separation_ns = $&worst"
echo "clock_load_after_strobe_ns = $&load_after_strobe"
echo "clock_encoder_hold_ns = $&encoder_hold"
.endc
.end
