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
