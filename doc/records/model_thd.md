# THD against amplitude at 400 kHz, best code

| Corner | Code | THD model at 200 mV pp (dBc) | THD transistors at 200 mV pp (dBc) | Difference (dB) |
|---|---|---|---|---|
| ff_cold | 2 | -50.7 | -50.6 | -0.1 |
| ff_hot | 3 | -67.2 | -66.4 | -0.8 |
| ss_cold | 14 | -52.0 | -51.7 | -0.3 |
| ss_hot | 14 | -64.6 | -63.3 | -1.3 |
| tt | 9 | -59.9 | -59.4 | -0.5 |

| Amplitude (mV pp) | ff_cold (dBc) | ff_hot (dBc) | ss_cold (dBc) | ss_hot (dBc) | tt (dBc) |
|---|---|---|---|---|---|
| 20 | -90.2 | -98.2 | -101.7 | -130.8 | -100.7 |
| 40 | -78.8 | -86.4 | -90.7 | -118.4 | -89.2 |
| 60 | -72.8 | -79.9 | -85.8 | -107.6 | -83.1 |
| 80 | -69.4 | -75.7 | -84.6 | -97.9 | -79.6 |
| 100 | -67.9 | -72.8 | -83.5 | -89.9 | -77.9 |
| 120 | -67.7 | -71.0 | -74.9 | -83.3 | -77.6 |
| 140 | -66.4 | -70.1 | -67.1 | -77.7 | -76.3 |
| 160 | -61.2 | -69.9 | -61.1 | -72.8 | -70.9 |
| 180 | -55.5 | -69.5 | -56.2 | -68.5 | -64.9 |
| 200 | -50.7 | -67.2 | -52.0 | -64.6 | -59.9 |
| 220 | -46.7 | -63.0 | -48.4 | -61.2 | -55.6 |
| 240 | -43.2 | -58.8 | -45.1 | -58.0 | -51.9 |
| 260 | -40.1 | -55.0 | -42.2 | -55.1 | -48.7 |
| 280 | -37.4 | -51.6 | -39.5 | -52.4 | -45.8 |
| 300 | -34.9 | -48.7 | -37.1 | -49.9 | -43.2 |
| 320 | -32.7 | -46.0 | -34.8 | -47.5 | -40.8 |
| 340 | -30.6 | -43.6 | -32.8 | -45.3 | -38.5 |
| 360 | -28.8 | -41.4 | -30.9 | -43.3 | -36.5 |
| 380 | -27.1 | -39.3 | -29.1 | -41.3 | -34.6 |
| 400 | -25.6 | -37.4 | -27.5 | -39.5 | -32.8 |
| 420 | -24.3 | -35.6 | -26.0 | -37.8 | -31.1 |
| 440 | -23.0 | -34.0 | -24.7 | -36.1 | -29.6 |
| 460 | -21.9 | -32.4 | -23.5 | -34.6 | -28.2 |
| 480 | -21.0 | -31.0 | -22.4 | -33.1 | -26.8 |
| 500 | -20.1 | -29.6 | -21.4 | -31.7 | -25.6 |
| 520 | -19.3 | -28.3 | -20.5 | -30.4 | -24.5 |
| 540 | -18.6 | -27.2 | -19.7 | -29.2 | -23.5 |
| 560 | -17.9 | -26.1 | -19.0 | -28.0 | -22.6 |
| 580 | -17.4 | -25.1 | -18.4 | -26.9 | -21.7 |
| 600 | -16.9 | -24.1 | -17.8 | -25.9 | -20.9 |

The large-signal model takes each cell's static curve from DC sweeps with the other nodes held (cubic splines through 5 mV steps over +-0.4 V differential), the node capacitances from the AC fit, and the ADC capacitor as if always in track, and solves the node equations in time over the THD bench's window (5 us, then 2 periods).

Every figure here comes from the model (bioquad/model.py) fitted to block benches of the extracted core, except the columns marked transistors, which are the extracted core itself. Made by `make model-thd` into build/sim/model_thd, on commit f2aebff.
