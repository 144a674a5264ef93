# THD against amplitude at 400 kHz, best code

| Corner | Code | THD model at 200 mV pp (dBc) | THD transistors at 200 mV pp (dBc) | Difference (dB) |
|---|---|---|---|---|
| ff_cold | 3 | -54.2 | -54.1 | -0.1 |
| ff_hot | 2 | -62.1 | -56.1 | -6.0 |
| ss_cold | 14 | -57.1 | -56.4 | -0.7 |
| ss_hot | 14 | -65.8 | -63.7 | -2.2 |
| tt | 9 | -63.1 | -62.6 | -0.6 |

| Amplitude (mV pp) | ff_cold (dBc) | ff_hot (dBc) | ss_cold (dBc) | ss_hot (dBc) | tt (dBc) |
|---|---|---|---|---|---|
| 20 | -83.8 | -92.9 | -89.4 | -122.6 | -93.9 |
| 40 | -72.1 | -81.1 | -77.7 | -111.7 | -82.1 |
| 60 | -65.8 | -74.4 | -71.3 | -106.4 | -75.6 |
| 80 | -61.7 | -70.0 | -67.3 | -101.7 | -71.4 |
| 100 | -59.1 | -66.9 | -64.7 | -94.3 | -68.5 |
| 120 | -57.5 | -64.7 | -63.4 | -86.7 | -66.8 |
| 140 | -56.9 | -63.2 | -63.0 | -80.3 | -65.9 |
| 160 | -56.8 | -62.4 | -63.1 | -74.8 | -65.8 |
| 180 | -56.5 | -62.1 | -61.4 | -70.0 | -65.5 |
| 200 | -54.2 | -62.1 | -57.1 | -65.8 | -63.1 |
| 220 | -50.4 | -61.5 | -52.5 | -62.1 | -58.9 |
| 240 | -46.4 | -59.3 | -48.3 | -58.7 | -54.7 |
| 260 | -42.8 | -56.0 | -44.8 | -55.7 | -50.9 |
| 280 | -39.7 | -52.5 | -41.6 | -52.9 | -47.6 |
| 300 | -36.9 | -49.3 | -38.9 | -50.3 | -44.6 |
| 320 | -34.4 | -46.4 | -36.4 | -47.9 | -42.0 |
| 340 | -32.2 | -43.8 | -34.1 | -45.7 | -39.6 |
| 360 | -30.2 | -41.5 | -32.0 | -43.6 | -37.4 |
| 380 | -28.4 | -39.3 | -30.1 | -41.6 | -35.4 |
| 400 | -26.8 | -37.3 | -28.4 | -39.8 | -33.5 |
| 420 | -25.3 | -35.5 | -26.9 | -38.0 | -31.8 |
| 440 | -24.0 | -33.8 | -25.4 | -36.4 | -30.2 |
| 460 | -22.8 | -32.2 | -24.2 | -34.8 | -28.7 |
| 480 | -21.7 | -30.8 | -23.0 | -33.3 | -27.3 |
| 500 | -20.8 | -29.4 | -22.0 | -31.9 | -26.1 |
| 520 | -19.9 | -28.1 | -21.0 | -30.6 | -24.9 |
| 540 | -19.1 | -27.0 | -20.2 | -29.3 | -23.9 |
| 560 | -18.5 | -25.9 | -19.4 | -28.2 | -22.9 |
| 580 | -17.8 | -24.9 | -18.7 | -27.1 | -22.0 |
| 600 | -17.3 | -23.9 | -18.1 | -26.0 | -21.2 |

The large-signal model takes each cell's static curve from DC sweeps with the other nodes held (cubic splines through 5 mV steps over +-0.4 V differential), the node capacitances from the AC fit, and the ADC capacitor as if always in track, and solves the node equations in time over the THD bench's window (5 us, then 2 periods).

Every figure here comes from the model (bioquad/model.py) fitted to block benches of the extracted core, except the columns marked transistors, which are the extracted core itself. Made by `make model-thd` into build/sim/model_thd, on commit a668fa6.
