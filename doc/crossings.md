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
| bias_current | at least 1.5, at most 5 | uA | 2.146 | 2.233 | 3.969 | 3.064 | 2.874 |
| startup | at most 5 | us | 0.6787 / 0 | 0.4186 / 0 | 0.418 / 0 | 0.3121 / 0 | 0.5678 / 0 |
| trim_switches | at most 1 | % | 0.2714 | 0.2282 | 0.4365 | 0.2989 | 0.3558 |
| f3db | at least 3.8, at most 4.2 | MHz | 3.991 | 3.922 | 3.961 | 3.904 | 4.026 |
| best_code | at least 1, at most 14 |  | 14 | 13 | 3 | 13 | 4 |
| peaking | at most 1 | dB | 0 | 0 | 0 | 0 | 0 |
| dc_gain | at least -1, at most 0.3 | dB | -0.3648 | -0.3556 | -0.394 | -0.3762 | -0.3562 |
| trim_procedure | at least 3.8, at most 4.2 | MHz | 3.991 | 3.922 | 3.961 | 3.904 | 4.026 |
| cmfb_x_pm | at least 45 | deg | 72.04 | 68.46 | 68.37 | 69.41 | 68.12 |
| cmfb_y_pm | at least 45 | deg | 95.02 | 89.33 | 83.6 | 86 | 89 |
| negr_margin | at least 1.1, at most 1.25 |  | 1.17 | 1.169 | 1.2 | 1.227 | 1.146 |
| comp_hysteresis | at most 15 | mV | 3.959 | 4.603 | 7.978 | 8.701 | 4.025 |
| comp_toggles | at least 20, at most 20 |  | 20 | 20 | 20 | 20 | 20 |
| testmode_start | at most 20 | us | 0.02875 | 0.02819 | 0.023 | 0.01832 | 0.03548 |
| testmode_freq | at least -10, at most 10 | % | -1.868 | -1.59 | -0.9528 | -0.3446 | -2.387 |
| testmode_x_cm | at least -20, at most 20 | mV | -1.084 | 2.48 | 0.336 | 3.733 | -0.772 |
| testmode_y_cm | at least -20, at most 20 | mV | -0.4566 | 2.116 | 0.359 | 2.778 | -0.27 |
| testmode_headroom | at least 50 | mV | 168.1 | 189.2 | 233 | 227.2 | 191.9 |
| testmode_turnon_headroom | at least 50 | mV | 101.8 | 122.8 | 154.2 | 144.7 | 127.4 |

0 values missed their row, and 0 row and corner pairs gave no value.
