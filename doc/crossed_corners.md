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
| function_tt | at most 1 | LSB | 1 | 1 | 1 | 0 | 0 | 1 | met on the schematic |
| function | at most 1 | LSB | 1 | 1 | 1 | 0 | 0 | 1 | met on the schematic |
| autozero_stability | at least 60 | deg | 70.35 | 70.25 | 66.98 | 66.05 | 66.05 | 70.35 | met on the schematic |
| bias_startup | at most 500 | ns | 216.9 | 266.4 | 7.26 | 89.77 | 245.7 | 55.16 | met on the schematic |
| clock_edge_separation | at least 0.1 | ns | 0.2634 | 0.1461 | 0.1765 | 0.1044 | 0.1695 | 0.1421 | met on the schematic |
| encoder_hold | at least 1 | ns | 3.43 | 2.007 | 2.738 | 1.628 | 3.36 | 1.933 | met on the schematic |
| coarse_load_delay | at most 1.5 | ns | 1.234 | 0.8178 | 0.8955 | 0.6115 | 1.341 | 0.6386 | met on the schematic |
| th_settle | at most 1.6 | mV | 0.1274 | 0.1403 | 0.104 | 0.114 | 0.189 | 0.0835 | met on the schematic |
| front_end_gain | at least 0.815, at most 0.865 |  | 0.8396 | 0.8443 | 0.8326 | 0.8395 | 0.8381 | 0.8416 | met on the schematic |
| follower_common_mode | at most 30 | mV | 4.559 | 10.48 | 4.477 | 10.88 | 12.6 | 5.745 | met on the schematic |
| bias_loop_gain | at most 0.9 |  | 0.5766 | 0.5926 | 0.5858 | 0.6145 | 0.6011 | 0.5801 | met on the schematic |
| trim_offset_step_min | at least 0.45 | LSB | 0.4995 | 0.4966 | 0.503 | 0.4988 | 0.4994 | 0.4983 | met on the schematic |
| trim_offset_step_min (rerun) | at least 0.45 | LSB | 0.4995 | 0.4966 | 0.503 | 0.4988 | 0.4994 | 0.4983 | met on the schematic |
| trim_offset_step_max | at most 0.55 | LSB | 0.5009 | 0.4979 | 0.5045 | 0.5 | 0.5019 | 0.4992 | met on the schematic |
| trim_offset_step_max (rerun) | at most 0.55 | LSB | 0.5009 | 0.4979 | 0.5045 | 0.5 | 0.5019 | 0.4992 | met on the schematic |
| trim_gain_step_min | at least 0.45 | LSB | 0.4755 | 0.4732 | 0.478 | 0.4754 | 0.475 | 0.4754 | met on the schematic |
| trim_gain_step_min (rerun) | at least 0.45 | LSB | 0.4764 | 0.4732 | 0.4788 | 0.4754 | 0.4757 | 0.4748 | met on the schematic |
| trim_gain_step_max | at most 0.55 | LSB | 0.5119 | 0.5094 | 0.5154 | 0.5117 | 0.5113 | 0.5111 | met on the schematic |
| trim_gain_step_max (rerun) | at most 0.55 | LSB | 0.5128 | 0.5095 | 0.5156 | 0.5118 | 0.5115 | 0.5119 | met on the schematic |
| trim_offset_range | at least 7 | LSB | 7.503 | 7.457 | 7.556 | 7.489 | 7.509 | 7.479 | met on the schematic |
| trim_offset_range (rerun) | at least 7 | LSB | 7.503 | 7.457 | 7.556 | 7.489 | 7.509 | 7.479 | met on the schematic |
| trim_gain_range | at least 7 | LSB | 7.416 | 7.377 | 7.457 | 7.403 | 7.402 | 7.407 | met on the schematic |
| trim_gain_range (rerun) | at least 7 | LSB | 7.419 | 7.379 | 7.461 | 7.404 | 7.406 | 7.409 | met on the schematic |
| trim_switch_ratio | at most 0.1 | % | 0.09311 | 0.08138 | 0.1031 | 0.07546 | 0.1077 | 0.06157 | missed on the schematic |
| trim_switch_ratio (rerun) | at most 0.1 | % | 0.08116 | 0.07033 | 0.08982 | 0.0654 | 0.09357 | 0.05364 | met on the schematic |
| line_settle | at most 0.1 | LSB | 0.01802 | 0.01253 | 0.00037 | 0.00035 | 0.00254 | 0.01576 | met on the schematic |
| coarse_decisions | at most 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| fine_bias_recovery_pct | at most 1 | % | no value | no value | no value | no value | no value | no value | not measured |
| latch_decision_margin_ns | at least 0.2 | ns | no value | no value | no value | no value | no value | no value | not measured |
| convert_undecided | at most 0 |  | 0 | 1 | 0 | 0 | 0 | 0 | missed on the schematic |
| bias_recovery | at most 1 | % | 3.672 | 6.77 | 3.006 | 4.197 | 3.187 | 4.833 | missed on the schematic |
| gate_stress | at most 1.98 | V | 1.659 | 1.956 | 1.615 | 1.899 | 1.609 | 1.966 | met on the schematic |
| vcmr_input_shift | at most 1.3 | mV | 1.937 | 0.7186 | 0.3926 | 0.0289 | 0.8674 | 0.7432 | missed on the schematic |
| vcmr_load_shift | at most 3.3 | mV | 1.651 | 1.121 | 2.127 | 2.675 | 1.317 | 0.7526 | met on the schematic |
| coarse_gate_stress | at most 1.98 | V | 1.662 | 2.01 | 1.585 | 1.999 | 1.616 | 1.977 | missed on the schematic |

## Findings

The sweep was run once, with `make crossed`, on the schematic of the design as committed with this file, and the ladder_trim bench was run again at all nine corners after the fix below.

| Row | Crossed corner | Figure | What was done |
|---|---|---|---|
| trim_switch_ratio | ss_passives_low, ff_low_hot | 0.1077%, 0.1031% | Mended: the gain switches are 15% wider; the rerun gives at most 0.0936% over all nine corners. |
| clock_edge_separation | ff_high_cold | 0.0962 ns, in a first run | Mended before the sweep: the clock flip-flop takes qb one stage after q, as the array chains assume; 0.1044 ns now. |
| coarse_gate_stress | ss_high_cold, ff_high_cold | 2.010 V, 1.999 V | Listed, not mended. The lift PMOS of the shared coarse generator sits at VDD by design and overshoots it by up to 30 mV at 1.98 V and -40 C. The switch gates themselves stay at or under 1.966 V (gate_stress of the convert bench). |
| autozero_residual, fine_bias_recovery_pct, latch_decision_margin_ns | ff_passives_high | residual 1.36 mV; no gain figure | Listed, not mended. At ff, 1.98 V, 85 C with high resistors, the fine-array testbench found that the preamplifier outputs no longer step between adjacent lines, so its figures were not taken. The whole converter at the same corner converts within 1 LSB. Signoff counts these rows as not measured at every crossed corner because of this one run. |
| convert_undecided | ss_high_cold | 1 | Listed, not mended. One fine latch output was between 30% and 70% of the supply at the encoder's edge, which follows from the slow latch decision (latch_decision_margin_ns). |
| vcmr_input_shift | ss_low_hot | 1.94 mV | Listed, the same miss as at ss_cold. |
| bias_recovery | every crossed corner | 3.0 to 6.8% | Listed, the same miss as at the locked corners. |

The latch_offset testbench needs mismatch draws, and with nominal devices its twenty identical latches sit on their trip point, so its post script refused four of the six runs. It is not a finding.
