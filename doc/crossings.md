# Crossings

Each block's shortest bench was run once at five crossings of the specification's ranges, outside
CI, by `make crossings` (`signoff run benches/crossings.toml --only spec`). The table below is
that run's, on the design of this tree, and doc/crossings.md is rewritten by
`benches/crossings_table.py` from its values. The rows hold the limits of signoff/bioquad.toml.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_lv | ss | 1.62 | -40 | high |
| ss_cold_hv | ss | 1.98 | -40 | high |
| ff_hot_lv | ff | 1.62 | 85 | low |
| ff_rc_high | ff | 1.98 | 85 | high |
| ss_rc_low | ss | 1.62 | -40 | low |

The trim, stab and testmode rows simulate the extracted core with the bias, negative-conductance
cells and comparator on the schematic. The bias, startup, negr and comp rows are schematic, and
so are both headroom rows, which probe the tails by device name. The startup row gives the 1 us
and the 100 us ramps. No mismatch was run at the crossings. No block stopped working and no row
was missed, so no case was added to CI.

| Row | Limit | Unit | ss_cold_lv | ss_cold_hv | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| bias_current | at least 1.5, at most 5 | uA | 2.04 | 2.122 | 3.774 | 2.912 | 2.734 |
| startup | at most 5 | us | 0.7006 / 0 | 0.4385 / 0 | 0.4318 / 0 | 0.3278 / 0 | 0.585 / 0 |
| trim_switches | at most 1 | % | 0.2589 | 0.2177 | 0.4162 | 0.2848 | 0.3397 |
| f3db | at least 3.8, at most 4.2 | MHz | 3.932 | 4.089 | 4.049 | 4.011 | 3.958 |
| best_code | at least 1, at most 14 |  | 14 | 14 | 3 | 13 | 4 |
| peaking | at most 1 | dB | 0 | 0 | 0 | 0 | 0 |
| dc_gain | at least -1, at most 0.3 | dB | -0.4016 | -0.3915 | -0.4182 | -0.3966 | -0.3966 |
| trim_procedure | at least 3.8, at most 4.2 | MHz | 3.932 | 4.089 | 4.049 | 4.011 | 3.958 |
| cmfb_x_pm | at least 45 | deg | 69.92 | 66.39 | 67.3 | 68.07 | 66.29 |
| cmfb_y_pm | at least 45 | deg | 92.58 | 86.89 | 82.09 | 84.27 | 86.73 |
| negr_margin | at least 1.1, at most 1.25 |  | 1.222 | 1.222 | 1.21 | 1.228 | 1.209 |
| comp_hysteresis | at most 15 | mV | 3.96 | 4.591 | 7.996 | 8.672 | 4.031 |
| comp_toggles | at least 20, at most 20 |  | 20 | 20 | 20 | 20 | 20 |
| testmode_start | at most 20 | us | 0.03085 | 0.02899 | 0.02502 | 0.02087 | 0.0385 |
| testmode_freq | at least -10, at most 10 | % | -0.5559 | -0.3168 | -0.1392 | -0.2039 | -0.3486 |
| testmode_x_cm | at least -20, at most 20 | mV | -2.269 | 1.654 | -0.3819 | 3.105 | -1.789 |
| testmode_y_cm | at least -20, at most 20 | mV | -0.952 | 1.835 | 0.12 | 2.558 | -0.6947 |
| testmode_headroom | at least 50 | mV | 164.5 | 185.5 | 237.9 | 230.3 | 183.3 |
| testmode_turnon_headroom | at least 50 | mV | 100.7 | 122.4 | 159 | 145 | 123.2 |

0 values missed their row, and 0 row and corner pairs gave no value.
