# THD against amplitude at 400 kHz, best code

| Corner | Code | THD model at 200 mV pp (dBc) | THD transistors at 200 mV pp (dBc) | Difference (dB) |
|---|---|---|---|---|
| ff_cold | 3 | -53.5 | -52.8 | -0.7 |
| ff_hot | 2 | -60.3 | -60.2 | -0.1 |
| ss_cold | 14 | -56.5 | -55.9 | -0.6 |
| ss_hot | 14 | -67.7 | -64.6 | -3.1 |
| tt | 9 | -61.9 | -61.5 | -0.5 |

| Amplitude (mV pp) | ff_cold (dBc) | ff_hot (dBc) | ss_cold (dBc) | ss_hot (dBc) | tt (dBc) |
|---|---|---|---|---|---|
| 20 | -82.7 | -91.2 | -87.7 | -108.0 | -91.8 |
| 40 | -71.1 | -79.4 | -76.0 | -96.3 | -80.1 |
| 60 | -64.7 | -72.8 | -69.6 | -90.0 | -73.6 |
| 80 | -60.6 | -68.3 | -65.6 | -86.1 | -69.3 |
| 100 | -58.0 | -65.2 | -63.0 | -83.9 | -66.4 |
| 120 | -56.5 | -63.0 | -61.6 | -83.0 | -64.6 |
| 140 | -55.8 | -61.5 | -61.1 | -82.3 | -63.6 |
| 160 | -55.7 | -60.6 | -61.2 | -78.6 | -63.4 |
| 180 | -55.5 | -60.3 | -60.2 | -72.9 | -63.3 |
| 200 | -53.5 | -60.3 | -56.5 | -67.7 | -61.9 |
| 220 | -49.7 | -60.0 | -51.9 | -63.2 | -58.4 |
| 240 | -45.8 | -58.4 | -47.7 | -59.3 | -54.2 |
| 260 | -42.2 | -55.4 | -44.2 | -55.9 | -50.4 |
| 280 | -39.1 | -52.0 | -41.0 | -52.8 | -47.0 |
| 300 | -36.3 | -48.8 | -38.2 | -50.0 | -44.0 |
| 320 | -33.9 | -45.8 | -35.7 | -47.5 | -41.3 |
| 340 | -31.7 | -43.2 | -33.5 | -45.2 | -38.9 |
| 360 | -29.7 | -40.9 | -31.4 | -43.0 | -36.7 |
| 380 | -27.9 | -38.7 | -29.6 | -41.0 | -34.7 |
| 400 | -26.3 | -36.7 | -27.9 | -39.2 | -32.9 |
| 420 | -24.9 | -34.9 | -26.3 | -37.4 | -31.2 |
| 440 | -23.6 | -33.2 | -25.0 | -35.7 | -29.6 |
| 460 | -22.4 | -31.7 | -23.7 | -34.2 | -28.1 |
| 480 | -21.4 | -30.2 | -22.6 | -32.7 | -26.8 |
| 500 | -20.5 | -28.9 | -21.6 | -31.3 | -25.6 |
| 520 | -19.6 | -27.6 | -20.7 | -30.0 | -24.4 |
| 540 | -18.9 | -26.5 | -19.9 | -28.8 | -23.4 |
| 560 | -18.2 | -25.4 | -19.1 | -27.6 | -22.5 |
| 580 | -17.6 | -24.4 | -18.5 | -26.5 | -21.6 |
| 600 | -17.1 | -23.5 | -17.9 | -25.5 | -20.9 |

The large-signal model takes each cell's static curve from DC sweeps with the other nodes held (cubic splines through 5 mV steps over +-0.4 V differential), the node capacitances from the AC fit, and the ADC capacitor as if always in track, and solves the node equations in time over the THD bench's window (5 us, then 2 periods).

Every figure here comes from the model (bioquad/model.py) fitted to block benches of the extracted core, except the columns marked transistors, which are the extracted core itself. Made by `make model-thd` into build/sim/model_thd, on commit 3f204a5 with uncommitted changes.
