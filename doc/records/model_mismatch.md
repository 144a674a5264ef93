# f0 before trim over mismatch, code 8

| Corner | Samples | f0 transistors, mean (MHz) | f0 transistors, sigma (%) | f0 model per sample, worst error (%) | Model draws | f0 draws, mean (MHz) | f0 draws, sigma (%) | f0 draws, 1st and 99th percentile (MHz) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 16 | 4.9974 | 1.59 | +0.056 | 10000 | 4.9993 | 1.62 | 4.813 to 5.192 |
| ff_hot | 16 | 5.1170 | 1.10 | +0.053 | 10000 | 5.1194 | 1.12 | 4.987 to 5.255 |
| ss_cold | 16 | 2.9870 | 1.78 | -0.082 | 10000 | 2.9874 | 1.81 | 2.863 to 3.116 |
| ss_hot | 16 | 3.1321 | 1.21 | +0.033 | 10000 | 3.1328 | 1.23 | 3.044 to 3.225 |
| tt | 16 | 3.9204 | 1.35 | +0.043 | 10000 | 3.9216 | 1.38 | 3.797 to 4.051 |

Each sample is one fixed-seed mismatch run of the block benches at code 8. The model's 12 cell parameters (Gm and tau of the three cells, G and C of X, Y and the input) of those samples give a mean and a covariance, and 10000 draws from that normal distribution (seed 1) are each solved for f0. With N samples the covariance has rank N-1 at most, so the draws only spread along what the samples moved.

Every figure here comes from the model (bioquad/model.py) fitted to block benches of the extracted core, except the columns marked transistors, which are the extracted core itself. Made by `make model-mismatch` into build/sim/model_mismatch, on commit a668fa6.
