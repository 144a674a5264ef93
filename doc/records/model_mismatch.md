# f0 before trim over mismatch, code 8

| Corner | Samples | f0 transistors, mean (MHz) | f0 transistors, sigma (%) | f0 model per sample, worst error (%) | Model draws | f0 draws, mean (MHz) | f0 draws, sigma (%) | f0 draws, 1st and 99th percentile (MHz) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 16 | 4.9832 | 2.11 | +0.052 | 10000 | 4.9849 | 2.14 | 4.740 to 5.238 |
| ff_hot | 16 | 5.1054 | 1.48 | +0.053 | 10000 | 5.1076 | 1.51 | 4.931 to 5.290 |
| ss_cold | 16 | 2.9804 | 2.29 | -0.090 | 10000 | 2.9806 | 2.32 | 2.823 to 3.144 |
| ss_hot | 16 | 3.1258 | 1.62 | +0.032 | 10000 | 3.1264 | 1.65 | 3.008 to 3.248 |
| tt | 16 | 3.9123 | 1.81 | +0.041 | 10000 | 3.9134 | 1.83 | 3.749 to 4.084 |

Each sample is one fixed-seed mismatch run of the block benches at code 8. The model's 12 cell parameters (Gm and tau of the three cells, G and C of X, Y and the input) of those samples give a mean and a covariance, and 10000 draws from that normal distribution (seed 1) are each solved for f0. With N samples the covariance has rank N-1 at most, so the draws only spread along what the samples moved.

Every figure here comes from the model (bioquad/model.py) fitted to block benches of the extracted core, except the columns marked transistors, which are the extracted core itself. Made by `make model-mismatch` into build/sim/model_mismatch, on commit 3f204a5 with uncommitted changes.
