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
