* Fine array residual offset after auto-zero

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 10u
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* conversion levels and step in internal LSB
* The held common mode sits 30 mV below vcmr, the largest follower error allowed.
.param lsb=0.0131
.param level_a=0
.param level_b=-33
.param level_c=33
.param step=1
.param cm=0.75
.param vh_shift=-0.03

* reference midpoint and held input, 50 ohm sources
vvcmr vcmr_s 0 {cm}
rvcmr vcmr_s vcmr 50
vvhp vhp_s 0 pwl(0 {cm+vh_shift+level_a*lsb/2} 160n {cm+vh_shift+level_a*lsb/2} 160.1n {cm+vh_shift+level_b*lsb/2} 260n {cm+vh_shift+level_b*lsb/2} 260.1n {cm+vh_shift+level_c*lsb/2})
rvhp vhp_s vhp 50
vvhn vhn_s 0 pwl(0 {cm+vh_shift-level_a*lsb/2} 160n {cm+vh_shift-level_a*lsb/2} 160.1n {cm+vh_shift-level_b*lsb/2} 260n {cm+vh_shift-level_b*lsb/2} 260.1n {cm+vh_shift-level_c*lsb/2})
rvhn vhn_s vhn 50

* lines at zero residue, then one step above it
vline line_s 0 pwl(0 {cm+level_a*lsb} 110n {cm+level_a*lsb} 110.1n {cm+(level_a+step)*lsb} 160n {cm+(level_a+step)*lsb} 160.1n {cm+level_b*lsb} 210n {cm+level_b*lsb} 210.1n {cm+(level_b+step)*lsb} 260n {cm+(level_b+step)*lsb} 260.1n {cm+level_c*lsb} 310n {cm+level_c*lsb} 310.1n {cm+(level_c+step)*lsb})
rline0 line_s r0 500
rline1 line_s r1 500
rline2 line_s r2 500
rline3 line_s r3 500
rline4 line_s r4 500
rline5 line_s r5 500
rline6 line_s r6 500
rline7 line_s r7 500
rline8 line_s r8 500
rline9 line_s r9 500
rline10 line_s r10 500

* array phases, 100 ps edges through 50 ohm
* Every conversion takes 50 ns: reset, amplify, then the strobe at 50.2 ns.
* The output difference is read 0.2 ns before each strobe. The strobe falls at
* mid-cycle, after the latches are read, so their reset kick lands while the
* coupling caps are still held.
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

* array under test and its latches
xarray vhp vhn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcmr op0 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 crst az trkh lin nbias vdd vss fine_array
xlatch0 op0 on0 stb q0 qb0 vdd vss latch
xlatch1 op1 on1 stb q1 qb1 vdd vss latch
xlatch2 op2 on2 stb q2 qb2 vdd vss latch
xlatch3 op3 on3 stb q3 qb3 vdd vss latch
xlatch4 op4 on4 stb q4 qb4 vdd vss latch
xlatch5 op5 on5 stb q5 qb5 vdd vss latch
xlatch6 op6 on6 stb q6 qb6 vdd vss latch
xlatch7 op7 on7 stb q7 qb7 vdd vss latch
xlatch8 op8 on8 stb q8 qb8 vdd vss latch
xlatch9 op9 on9 stb q9 qb9 vdd vss latch
xlatch10 op10 on10 stb q10 qb10 vdd vss latch

.csparam lsb={lsb}
.csparam step={step}

.control
set num_threads=1
save op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10
tran 100p 350.3n

* read each output difference just before its strobe
let offset_lsb = vector(33)
let gain = vector(33)
let index = 0
let level = 0
foreach level_name mid low high
  let zero_time = 100e-9 + 100e-9 * level
  let step_time = zero_time + 50e-9
  foreach n 0 1 2 3 4 5 6 7 8 9 10
    let difference = v(op$n) - v(on$n)
    unlet zero_out
    meas tran zero_out find difference at=$&zero_time
    unlet step_out
    meas tran step_out find difference at=$&step_time
    let gain[index] = (zero_out - step_out) / (step * lsb)
    let offset_lsb[index] = zero_out / gain[index] / lsb
    let index = index + 1
  end
  echo "level $level_name done"
  let level = level + 1
end

* take |mean| + 3 sigma over the array at each level
let residual = vector(3)
let level = 0
while level < 3
  let first = 11 * level
  let last = first + 10
  let part = offset_lsb[first,last]
  let centre = mean(part)
  let spread = sqrt(mean((part - centre) * (part - centre)) * 11 / 10)
  let residual[level] = abs(centre) + 3 * spread
  let level = level + 1
end

* compare the gain at the outer levels with the gain at mid-scale
let gain_mid = gain[0,10]
let change_low = abs(gain[11,21] / gain_mid - 1)
let change_high = abs(gain[22,32] / gain_mid - 1)
let residual_mid_lsb = residual[0]
let residual_low_lsb = residual[1]
let residual_high_lsb = residual[2]
let residual_lsb = vecmax(residual)
let gain_min = vecmin(gain)
let gain_change_pct = 100 * max(vecmax(change_low), vecmax(change_high))
echo "residual_mid_lsb = $&residual_mid_lsb"
echo "residual_low_lsb = $&residual_low_lsb"
echo "residual_high_lsb = $&residual_high_lsb"
echo "residual_lsb = $&residual_lsb"
echo "gain_min = $&gain_min"
echo "gain_change_pct = $&gain_change_pct"
.endc

.end
