# Crossings

Each block's shortest bench was run once at five crossings of the specification's ranges, outside
CI, by `make crossings` (`signoff run benches/crossings.toml --only spec`). The table below is
that run's, on commit fd9b331 (the circuit of 57cdca5, with the pd bench at the best code), in both ranges, and doc/crossings.md is rewritten by
`benches/crossings_table.py` from its values. The rows hold the limits of signoff/bioquad.toml, and
those ending in _1m run in the 1 MHz range.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_lv | ss | 1.62 | -40 | high |
| ss_cold_hv | ss | 1.98 | -40 | high |
| ff_hot_lv | ff | 1.62 | 85 | low |
| ff_rc_high | ff | 1.98 | 85 | high |
| ss_rc_low | ss | 1.62 | -40 | low |

The trim, stab, testmode and pd rows simulate the extracted core with the bias, negative-conductance
cells and comparator on the schematic. The stab rows give the worse of codes 0 and 15. The bias, startup, negr and comp rows are schematic, and
so are both headroom rows, which probe the tails by device name. The startup row gives the 1 us
and the 100 us ramps. No mismatch was run at the crossings. No block stopped working and no row
was missed, so no case was added to CI.

| Row | Limit | Unit | ss_cold_lv | ss_cold_hv | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| bias_current | at least 1.5, at most 5 | uA | 2.133 | 2.142 | 3.963 | 2.962 | 2.883 |
| startup | at most 5 | us | 0.7634 / 0 | 0.4853 / 0 | 0.4712 / 0 | 0.389 / 0 | 0.6453 / 0 |
| trim_switches | at most 1 | % | 0.2714 | 0.2282 | 0.4365 | 0.2989 | 0.3558 |
| f3db | at least 3.8, at most 4.2 | MHz | 4.005 | 4.034 | 4.066 | 4.031 | 4.015 |
| best_code | at least 1, at most 14 |  | 14 | 14 | 4 | 14 | 4 |
| peaking | at most 1 | dB | 0 | 0 | 0 | 0 | 0 |
| dc_gain | at least -1, at most 0.3 | dB | -0.3639 | -0.3568 | -0.3958 | -0.3789 | -0.3551 |
| trim_procedure | at least 3.8, at most 4.2 | MHz | 4.005 | 4.034 | 3.932 | 4.031 | 4.015 |
| cmfb_x_pm | at least 45 | deg | 73.44 | 68.84 | 70 | 70.36 | 69.52 |
| cmfb_y_pm | at least 45 | deg | 94.09 | 88.23 | 84.52 | 85.73 | 89.46 |
| negr_margin | at least 1.1, at most 1.25 |  | 1.174 | 1.176 | 1.222 | 1.208 | 1.183 |
| comp_hysteresis | at most 15 | mV | 3.962 | 4.628 | 7.98 | 8.721 | 4.02 |
| comp_toggles | at least 20, at most 20 |  | 20 | 20 | 20 | 20 | 20 |
| testmode_start | at most 20 | us | 0.02872 | 0.02712 | 0.02255 | 0.01782 | 0.03543 |
| testmode_freq | at least -10, at most 10 | % | -1.919 | -1.613 | -1.051 | -0.5132 | -2.273 |
| testmode_x_cm | at least -20, at most 20 | mV | -0.5432 | 3.847 | 0.8797 | 5.279 | -0.3639 |
| testmode_y_cm | at least -20, at most 20 | mV | 0.07092 | 3.244 | 0.9182 | 3.992 | 0.1861 |
| testmode_headroom | at least 50 | mV | 159.2 | 181.5 | 223.6 | 219.7 | 178.2 |
| testmode_turnon_headroom | at least 50 | mV | 68.72 | 91.07 | 122 | 120 | 92.34 |
| pd_current | at most 100 | nA | 0.2582 | 0.3591 | 2.376 | 2.791 | 0.2582 |
| pd_wake | at most 2 | us | 1.257 | 1.045 | 1.047 | 0.8711 | 1.345 |
| bias_current_1m | at least 0.3, at most 1.25 | uA | 0.4474 | 0.4499 | 0.764 | 0.5985 | 0.5793 |
| startup_1m | at most 5 | us | 2.081 / 0 | 1.54 / 0 | 1.355 / 0 | 1.351 / 0 | 1.738 / 0 |
| trim_switches_1m | at most 1 | % | 0.2922 | 0.2443 | 0.4218 | 0.2961 | 0.3721 |
| f3db_1m | at least 0.95, at most 1.05 | MHz | 0.9769 | 0.9859 | 0.9901 | 0.9721 | 0.9998 |
| best_code_1m | at least 1, at most 14 |  | 13 | 13 | 4 | 13 | 4 |
| peaking_1m | at most 1 | dB | 0 | 0 | 0 | 0 | 0 |
| dc_gain_1m | at least -1, at most 0.3 | dB | -0.342 | -0.3562 | -0.3822 | -0.3785 | -0.3439 |
| trim_procedure_1m | at least 0.95, at most 1.05 | MHz | 0.9769 | 0.9859 | 0.9901 | 0.9721 | 0.9998 |
| cmfb_x_pm_1m | at least 45 | deg | 75.53 | 70.27 | 70.52 | 71.64 | 70.98 |
| cmfb_y_pm_1m | at least 45 | deg | 97.54 | 92 | 88.19 | 90 | 92.95 |
| negr_margin_1m | at least 1.1, at most 1.25 |  | 1.192 | 1.193 | 1.229 | 1.232 | 1.193 |
| comp_hysteresis_1m | at most 15 | mV | 6.675 | 6.974 | 10.61 | 10.41 | 7.485 |
| comp_toggles_1m | at least 20, at most 20 |  | 20 | 20 | 20 | 20 | 20 |
| testmode_start_1m | at most 20 | us | 0.1244 | 0.1182 | 0.0927 | 0.07536 | 0.1497 |
| testmode_freq_1m | at least -10, at most 10 | % | -1.2 | -0.9857 | -0.9212 | -0.3007 | -1.579 |
| testmode_x_cm_1m | at least -20, at most 20 | mV | 0.9235 | 5.223 | 2.428 | 6.93 | 0.8334 |
| testmode_y_cm_1m | at least -20, at most 20 | mV | 1.185 | 4.364 | 2.395 | 5.608 | 1.201 |
| testmode_headroom_1m | at least 50 | mV | 248.4 | 267.5 | 342 | 348.6 | 258.6 |
| testmode_turnon_headroom_1m | at least 50 | mV | 186.7 | 208.7 | 266.7 | 281.3 | 200.1 |
| pd_current_1m | at most 100 | nA | 0.2582 | 0.3591 | 2.361 | 2.77 | 0.2581 |
| pd_wake_1m | at most 5 | us | 3.595 | 3.134 | 2.736 | 2.22 | 3.83 |

0 values missed their row, and 0 row and corner pairs gave no value.
