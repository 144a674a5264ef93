# f0 before trim over mismatch, code 8

| Corner | Samples | f0 transistors, mean (MHz) | f0 transistors, sigma (%) | f0 model per sample, worst error (%) | Model draws | f0 draws, mean (MHz) | f0 draws, sigma (%) | f0 draws, 1st and 99th percentile (MHz) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 16 | 5.0740 | 1.54 | +0.057 | 10000 | 5.0763 | 1.57 | 4.893 to 5.267 |
| ff_hot | 16 | 5.0091 | 1.05 | +0.056 | 10000 | 5.0113 | 1.07 | 4.888 to 5.140 |
| ss_cold | 16 | 3.0918 | 1.70 | +0.036 | 10000 | 3.0924 | 1.73 | 2.970 to 3.219 |
| ss_hot | 16 | 3.1252 | 1.15 | +0.034 | 10000 | 3.1259 | 1.17 | 3.043 to 3.213 |
| tt | 16 | 3.9335 | 1.30 | +0.045 | 10000 | 3.9347 | 1.33 | 3.816 to 4.059 |

Each sample is one fixed-seed mismatch run of the block benches at code 8. The model's 12 cell parameters (Gm and tau of the three cells, G and C of X, Y and the input) of those samples give a mean and a covariance, and 10000 draws from that normal distribution (seed 1) are each solved for f0. With N samples the covariance has rank N-1 at most, so the draws only spread along what the samples moved.

Every figure here comes from the model (bioquad/model.py) fitted to block benches of the extracted core, except the columns marked transistors, which are the extracted core itself. Made by `make model-mismatch` into build/sim/model_mismatch, on commit f2aebff.
