# Mismatch sweeps of our own rows

Written by benches/mismatch_table.py from `make mismatch` (commit 59c7f1d). Each row runs 30 fixed-seed samples at its corner in the 4 MHz range on Magic's extraction of the drawn core (C only), with the bias, the negative-conductance cells and the comparator on the schematic. A sample whose run failed, for example one whose test-mode oscillation decays, has no value and counts as missed.

| Row | Corner | Limit | Unit | Samples with a value | Least | Greatest | Missed |
|---|---|---|---|---|---|---|---|
| dc_gain_mismatch_tt | tt | at least -1, at most 0.3 | dB | 30 of 30 | -0.5452 | -0.147 | 0 |
| testmode_freq_mismatch | tt | at least -10, at most 10 | % | 30 of 30 | -2.175 | -0.07526 | 0 |
| testmode_freq_mismatch_ss_cold | ss_cold | at least -10, at most 10 | % | 30 of 30 | -3.288 | -0.5349 | 0 |

0 samples missed their row or gave no value.
