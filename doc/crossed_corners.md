# Crossed corners

This file is written by `python3 -m twostep.crossed` (`make crossed`, or `make
crossed-doc` with reruns) from the sweep that `sweeps/crossed.toml` defines, and is
not edited by hand. Each block's shortest
testbench runs once at the crossings that the supply and temperature ranges allow,
outside CI, on the schematic with nominal devices (no mismatch draws). A row's status
is the one that the sign-off command printed for its worst corner. A row that was run
again after a fix has a second line, marked rerun, from that later run, and
doc/failures.md gives the cause and the fix. The findings below the table are
written by hand in sweeps/crossed_findings.md.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_low_hot | ss | 1.62 V | 85 C | high |
| ss_high_cold | ss | 1.98 V | -40 C | high |
| ff_low_hot | ff | 1.62 V | 85 C | low |
| ff_high_cold | ff | 1.98 V | -40 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

| Row | Limit | Unit | ss_low_hot | ss_high_cold | ff_low_hot | ff_high_cold | ss_passives_low | ff_passives_high | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | at most 1 | LSB | 0 | 0 | 2 | 0 | 0 | 0 | missed on the schematic |
| function | at most 1 | LSB | 0 | 0 | 2 | 0 | 0 | 0 | missed on the schematic |
| autozero_stability | at least 60 | deg | 70.35 | 70.25 | 66.98 | 66.05 | 66.05 | 70.35 | met on the schematic |
| bias_startup | at most 500 | ns | 90.45 | 167.7 | 0 | 20.58 | 143.4 | 2.396 | met on the schematic |
| clock_edge_separation | at least 0.1 | ns | 0.3375 | 0.2239 | 0.2264 | 0.1576 | 0.3697 | 0.1506 | met on the schematic |
| encoder_hold | at least 1 | ns | 3.461 | 2.024 | 2.765 | 1.635 | 3.412 | 1.946 | met on the schematic |
| coarse_load_delay | at most 1.5 | ns | 1.231 | 0.8151 | 0.8931 | 0.6089 | 1.341 | 0.6345 | met on the schematic |
| th_settle | at most 1.6 | mV | 0.1274 | 0.1403 | 0.104 | 0.114 | 0.189 | 0.0835 | met on the schematic |
| front_end_gain | at least 0.815, at most 0.865 |  | 0.8396 | 0.8443 | 0.8326 | 0.8395 | 0.8381 | 0.8416 | met on the schematic |
| follower_common_mode | at most 30 | mV | 4.559 | 10.48 | 4.477 | 10.88 | 12.6 | 5.745 | met on the schematic |
| bias_loop_gain | at most 0.9 |  | 0.5766 | 0.5926 | 0.5858 | 0.6145 | 0.6011 | 0.5801 | met on the schematic |
| trim_offset_step_min | at least 0.45 | LSB | 0.4995 | 0.4966 | 0.503 | 0.4988 | 0.4994 | 0.4983 | met on the schematic |
| trim_offset_step_max | at most 0.55 | LSB | 0.5009 | 0.4979 | 0.5045 | 0.5 | 0.5019 | 0.4992 | met on the schematic |
| trim_gain_step_min | at least 0.45 | LSB | 0.4764 | 0.4732 | 0.4788 | 0.4754 | 0.4757 | 0.4748 | met on the schematic |
| trim_gain_step_max | at most 0.55 | LSB | 0.5128 | 0.5095 | 0.5156 | 0.5118 | 0.5115 | 0.5119 | met on the schematic |
| trim_offset_range | at least 7 | LSB | 7.503 | 7.457 | 7.556 | 7.489 | 7.509 | 7.479 | met on the schematic |
| trim_gain_range | at least 7 | LSB | 7.419 | 7.379 | 7.461 | 7.404 | 7.406 | 7.409 | met on the schematic |
| trim_switch_ratio | at most 0.1 | % | 0.08116 | 0.07033 | 0.08982 | 0.0654 | 0.09357 | 0.05364 | met on the schematic |
| line_settle | at most 0.1 | LSB | 0.01826 | 0.01269 | 0.00039 | 0.00039 | 0.00258 | 0.01597 | met on the schematic |
| coarse_decisions | at most 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| autozero_residual | at most 1.3 | mV | 0.2393 | 0.214 | 0.2493 | 0.1863 | 0.1682 | 0.1815 | met on the schematic |
| fine_bias_recovery_pct | at most 1 | % | 2.526 | 6.05 | 1.642 | 4.723 | 1.753 | 1.458 | missed on the schematic |
| latch_decision_margin_ns | at least 0.2 | ns | 0.5492 | 0.01 | 0.4349 | 0.0014 | 0.5928 | 0.0905 | missed on the schematic |
| convert_undecided | at most 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| bias_recovery | at most 1 | % | 2.386 | 2.124 | 1.026 | 0.4898 | 0.6142 | 1.641 | missed on the schematic |
| gate_stress | at most 1.98 | V | 1.665 | 1.953 | 1.612 | 1.894 | 1.603 | 1.979 | met on the schematic |
| vcmr_input_shift | at most 1.3 | mV | 1.504 | 0.5704 | 0.42 | 0.1299 | 1.008 | 0.3929 | missed on the schematic |
| vcmr_load_shift | at most 3.3 | mV | 1.506 | 0.4288 | 2.091 | 1.919 | 1.812 | 1.201 | met on the schematic |
| coarse_gate_stress | at most 1.98 | V | 1.67 | 2.005 | 1.611 | 1.998 | 1.62 | 2.001 | missed on the schematic |

## Findings

The sweep was run once, with `make crossed`, on the schematic of the design as committed with this file (after the fine latch, line switch, vbias and preamplifier load changes of doc/failures.md). An earlier sweep of the design before those changes found the gain-switch ratio over 0.1% at two crossed corners, which was mended by 15% wider gain switches (at most 0.094% over all nine corners, and 0.0936% here), and the clock flip-flop's qb order, mended before that sweep.

| Row | Crossed corner | Figure | What was done |
|---|---|---|---|
| function_tt, function | ff_low_hot | 2 LSB (code 13 read as 15; 5 as 6 and 30 as 31) | Listed, not mended; the cause was found by probing. Array B read f = 7 where 5 is right. When an array takes the lines they still carry the previous sample's subrange, so a plate at the bottom of the range is kicked up by up to 0.5 V before the lines move; at ff, 1.62 V, 85 C the preamplifier input reached 1.53 V against vbias at 1.26 V, which forward-biases the reset switches' junctions to their n-wells (on vbias) and shorts part of the charge across the cross-coupled reset. The preamplifier input then held -10 mV where +7 mV is right (about 1.3 LSB). The stronger line switches of this design deliver the kick in full. A fix must keep the plates below the wells (for example the wells on VDD, which costs reset-switch strength at 1.98 V, -40 C) or connect the array only after the lines have moved; neither is made yet. |
| latch_decision_margin_ns | ss_high_cold, ff_high_cold, ff_passives_high | 0.010, 0.0014, 0.091 ns | Listed, not mended. At 1.98 V the array chain opens the lines only 0.58 to 0.79 ns after the strobe, while a latch needs about as long for 0.1 LSB. The convert bench at these corners gives no code error and no undecided output. |
| coarse_gate_stress | ss_high_cold, ff_high_cold, ff_passives_high | 2.005, 1.998, 2.001 V | Listed, not mended. The lift PMOS of the shared coarse generator sits at VDD by design and overshoots it by up to 25 mV at 1.98 V. The switch gates themselves stay at or under 1.979 V (gate_stress of the convert bench). |
| fine_bias_recovery_pct, bias_recovery | every crossed corner; four of six for bias_recovery | 1.5 to 6.1%; 1.03 to 2.4% | Listed, the same miss as at the locked corners. |
| vcmr_input_shift | ss_low_hot | 1.50 mV | Listed, the same miss as at ss_cold. |

gate_stress reached 1.979 V at ff_passives_high, within its 1.98 V limit by 1 mV. The latch_offset testbench needs mismatch draws, and with nominal devices its twenty identical latches sit on their trip point, so its post script refused its runs. It is not a finding.
