# f0 before trim over mismatch, code 8

| Corner | Samples | f0 transistors, mean (MHz) | f0 transistors, sigma (%) | f0 model per sample, worst error (%) | Model draws | f0 draws, mean (MHz) | f0 draws, sigma (%) | f0 draws, 1st and 99th percentile (MHz) |
|---|---|---|---|---|---|---|---|---|
| ff_cold_band_mhz_1.0 | 16 | 1.2271 | 2.58 | -0.029 | 10000 | 1.2271 | 2.62 | 1.152 to 1.302 |
| ff_cold_band_mhz_4.0 | 16 | 4.9352 | 1.75 | +0.058 | 10000 | 4.9374 | 1.78 | 4.731 to 5.142 |
| ff_hot_band_mhz_1.0 | 16 | 1.2220 | 1.74 | -0.011 | 10000 | 1.2221 | 1.77 | 1.171 to 1.272 |
| ff_hot_band_mhz_4.0 | 16 | 4.9212 | 1.17 | +0.057 | 10000 | 4.9234 | 1.19 | 4.786 to 5.060 |
| ss_cold_band_mhz_1.0 | 16 | 0.7891 | 2.63 | -0.054 | 10000 | 0.7891 | 2.67 | 0.740 to 0.838 |
| ss_cold_band_mhz_4.0 | 16 | 3.0902 | 1.90 | +0.031 | 10000 | 3.0910 | 1.93 | 2.951 to 3.230 |
| ss_hot_band_mhz_1.0 | 16 | 0.7941 | 1.77 | -0.025 | 10000 | 0.7941 | 1.80 | 0.761 to 0.827 |
| ss_hot_band_mhz_4.0 | 16 | 3.1220 | 1.27 | +0.032 | 10000 | 3.1228 | 1.29 | 3.029 to 3.216 |
| tt_band_mhz_1.0 | 16 | 0.9844 | 2.07 | -0.027 | 10000 | 0.9844 | 2.10 | 0.936 to 1.033 |
| tt_band_mhz_4.0 | 16 | 3.8840 | 1.45 | +0.045 | 10000 | 3.8854 | 1.47 | 3.751 to 4.018 |

Each sample is one fixed-seed mismatch run of the block benches at code 8. The model's 12 cell parameters (Gm and tau of the three cells, G and C of X, Y and the input) of those samples give a mean and a covariance, and 10000 draws from that normal distribution (seed 1) are each solved for f0. With N samples the covariance has rank N-1 at most, so the draws only spread along what the samples moved.

Every figure here comes from the model (bioquad/model.py) fitted to block benches of the extracted core, except the columns marked transistors, which are the extracted core itself. Made by `make model-mismatch` into build/sim/model_mismatch, on commit 59c7f1d.
