# Bioquad datasheet

Bioquad is a fully differential gm-C lowpass that sits in front of the SAR ADC of a SKY130
microcontroller as its anti-alias filter. It is a second-order Butterworth section whose -3 dB
frequency is trimmed to 4 MHz by a 4-bit code, or to 1 MHz with the `lowband` pin high, and it
runs from 1.62 to 1.98 V over -40 to 85 C.
A test mode turns the filter into an oscillator near f0, and a small counter (`bq_counter`) lets a
production tester read that frequency in about 6 us (21 us in the 1 MHz range).

## Design

The filter is the single-amplifier lowpass of Deliyannis, Sun and Fidler, *Continuous-Time Active
Filter Design*, section 8.2.2, in the gm-C form of section 8.6.1. Each half circuit has two nodes,
X (C1 = 5 pF to ground) and Y, the output (C3 = 5 pF to ground). A transconductor gm drives X with
gm·(Vin - Vout), and a floating conductance g2 joins X to Y. For 4 MHz and Q = 1/sqrt(2) this
needs g2 = 88.86 uS and gm = 177.72 uS.

We build both from one transconductor cell, used four times at one current. Two cells make gm (an
input cell on inp/inn and a feedback cell on outp/outn, outputs summed on X), and two
self-connected cells make g2 = gm/2. Q therefore comes from the wiring and from matching, not from
a ratio of currents. The cell is a multi-tanh doublet (two NMOS pairs of six units against one,
leaning opposite ways), so its incremental gm holds within a few percent over a 100 mV
differential swing. The lone side of each pair is two series stacks of l=1 devices at 4.5 times a
unit's gate area, which holds the DC gain within -0.6 to 0 dB over mismatch. A continuous-time
CMFB amplifier holds each node pair at vcm.

Every other device of the cells is a copy of one NMOS pair unit, one NMOS tail unit or one PMOS
unit, biased from the same units of a constant-gm reference, so gm follows 1/R of the reference
resistor and f0 follows 1/(R·C). The test-mode boost is a 7/12 copy of the doublet at the same
density. The 4-bit code shorts binary segments of R, from 2.03·R_min at code 0 to R_min at
code 15, so a higher code gives a higher f0.

The 1 MHz range keeps C1 and C3 and lowers every current about five times through R alone. A
second string R_B of the same resistor unit sits in series with R_A, each of its segments 3.5
times R_A's, with its own four switches on the same code pins, so a code step keeps its
percentage in both ranges. A band switch shorts R_B while `lowband` is low. Q, DC gain and the
step percentages hold by the same matching, since the node impedances scale together. R in the
1 MHz range is 4.5 times R_A rather than 4 times, because gm·R of the reference rises as the
devices move toward weak inversion, and this ratio puts each corner's 1 MHz code within two codes
of its 4 MHz code.

In test mode the `test` pin turns on two negative-conductance cells (one across X, one across Y),
a boost on the feedback cell and a comparator on X. With both node pairs at about -g2 the loop
oscillates near f0, and the comparator squares X into `tmout`. With `test` low, every test-mode
tail is off and `tmout` is held low.

```
        trim0..3 lowband test
                 |    |    |
            +----v----v----v--+ vbn, vbt, vpt
            |     bq_bias     |-----------------------------+
            +-----------------+                             |
  inp --+   +-------------------------------------------+   |
  inn --+-->| bq_core: gm (in + fb cells) -> X, C1      |<--+
            |          g2 (2 cells) X <-> Y, C3         |-------> outp, outn
            |          CMFB on X and on Y, ref = vcm    |         (to the ADC)
            +-------------------------------------------+
                  X |                           | Y
           +--------+--------+                  |
           |                 |                  |
      +----v----+       +----v----+        +----v----+
      | bq_negr |       | bq_comp |        | bq_negr |
      +---------+       +----+----+        +---------+
                             |
                             +--> tmout --> bq_counter (osc)
```

The core (four cells, both CMFB amplifiers and the capacitors) is drawn by `layout/bq_core.py`.
It measures 290.9 by 134.6 um, and extraction adds 94.0 to 99.6 fF of wiring to each filter node
(signoff/core.toml in the CI run of commit 6c1bd64).

![bq_core layout, from build/gds/bq_core.gds by `make layout-png`](bq_core_layout.png)

## Pins

### bioquad

| Pin | Type | Direction | Allowed range | Function |
|---|---|---|---|---|
| inp, inn | analog | input | common mode 0.95 to 1.10 V, 200 mV pp differential for the THD figure | filter input, from a 1 kohm source a side |
| outp, outn | analog | output | common mode = vcm | filter output, into the ADC's sampling switch and capacitor |
| vcm | analog | input | 1.0 V | output common-mode reference, gate load only |
| trim0..trim3 | digital | input | 0 or vdd, static | trim code, trim3 the MSB, code 0 the lowest f0 |
| lowband | digital | input | 0 or vdd, static | 1 MHz range when high, 4 MHz range when low |
| test | digital | input | 0 or vdd | test mode when high |
| tmout | digital | output | 0 to vdd, one CMOS input load | comparator output in test mode, low otherwise |
| vdd | supply | | 1.62 to 1.98 V | supply |
| vss | ground | | 0 V | ground |

### bq_counter

The counter is a synchronous SystemVerilog block on the logic supply. Every input except `clk` and
`rst_n` passes a two-flop synchroniser and an edge-detect flop, so an edge acts 20 to 30 ns after
it arrives.

| Pin | Type | Direction | Allowed range | Function |
|---|---|---|---|---|
| clk | digital | input | 100 MHz | count clock |
| rst_n | digital | input | asynchronous, active low | clears the counter |
| start | digital | input | asynchronous, high and low for at least 20 ns | a rising edge arms a measurement and clears done and timeout |
| osc | digital | input | asynchronous, from `tmout` | the signal whose periods are counted |
| sclk | digital | input | asynchronous, up to 25 MHz, high and low for at least 20 ns | each rising edge shifts the next bit onto sdo |
| sdo | digital | output | | serial count, MSB first, low until done |
| done | digital | output | | high when the count is ready |
| timeout | digital | output | | high with done when 16 periods did not arrive |

## Default conditions

Unless a row says otherwise, every figure below is taken at:

- supply 1.80 V, 27 C, process tt, no mismatch
- inputs driven from a 1 kohm source a side at an input common mode of 1.0 V, and vcm = 1.0 V
- each output loaded by the ADC model, 300 ohm into 0.5 pF, held in track for AC runs and sampled
  at 10 MS/s (reset to vcm in hold) in transient runs
- the 4 MHz range (`lowband` low), unless the figure is given for the 1 MHz range, where every
  frequency and time of the bench scales by 1/4 and the ADC samples at 2.5 MS/s
- the trim code at its best value, the one of the 16 codes whose f3db lies nearest the range's
  corner (4 MHz or 1 MHz) at that corner of process, supply and temperature
- test low, with the trim, lowband and test pins driven to 0 or vdd through 1 kohm

The corners are those of the specification. Each sets its own supply and temperature in place of
the defaults.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 85 | low |
| ss_hot | ss | 1.62 | 85 | high |
| ff_cold | ff | 1.98 | -40 | low |

## Electrical characteristics

Source gives the netlist and the run behind each figure:

- E: the drawn core as Magic extracts it (capacitance only), with the bias, the negative-conductance
  cells and the comparator on the schematic.
- S: schematic only.
- M: the Python model.
- R1: the CI run of commit 6c1bd64 (`bash .ci/run`, which runs `signoff run` on signoff/bioquad.toml
  and signoff/core.toml).
- R2: the supply record in doc/supply.md, made by `make supply` on commit f2aebff, in the 4 MHz
  range. That circuit had no R_B, band switch or second range, the first negative-conductance cell
  and one vpt diode, so its figures are those of an earlier circuit.
- R3: the model records in doc/records/model_*.md, made by `make model-records` on commit f2aebff,
  the circuit of R2.
- R4: the mismatch record in doc/records/mismatch.md, made by `make mismatch` on commit 6c1bd64.
- R5: `signoff sim signoff/bioquad.toml power --corner tt --at band_mhz=1` on commit 6c1bd64.

Min and Max are over the five corners, and over the samples where a row has them. Typ is tt.
Limits are the specification's unless marked own.

### Summary, 4 MHz range

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| -3 dB frequency | best code | 3.954 | 3.963 | 4.058 | 3.8 to 4.2 | MHz | E, R1 |
| -3 dB frequency | 30 samples (1) | 3.898 | | 4.115 | 3.8 to 4.2 | MHz | E, R1 |
| f0 (phase -90 degrees) | best code | 4.084 | 4.092 | 4.202 | | MHz | E, R1 |
| Q | best code | 0.684 | 0.686 | 0.687 | | | E, R1 |
| Passband peaking | best code | 0 | 0 | 0 | at most 1 | dB | E, R1 |
| DC gain | | -0.425 | -0.362 | -0.347 | -1.0 to +0.3 | dB | E, R1 |
| DC gain | 30 samples (2) | -0.534 | | -0.084 | -1.0 to +0.3 (own) | dB | E, R1, R4 |
| THD | 200 mV pp differential, 400 kHz | -66.6 | -59.2 | -50.6 | at most -38 | dBc | E, R1 |
| Rejection of 16 MHz against 0.5 MHz | (3) | 22.88 | 23.35 | 23.38 | at least 20 | dB | E, R1 |
| Output offset, sigma | 30 samples at tt, code 8 | | 2.07 | | at most 8 | mV | E, R1 |
| Supply power | tt, code 8 | | 0.425 | | at most 0.6 | mW | E, R1 |
| Supply current | tt, code 8 | | 236 | | at most 230 (own budget, missed) | uA | E, R1 |
| f0 against supply, fixed code | 1.62 to 1.98 V (4) | -2.06 | | +1.60 | | % | E, R2 |
| Model f0 against transistors | same corner and code | +0.039 | +0.041 | +0.041 | -3 to +3 | % | M, E, R1 |
| Model f3db against transistors | same corner and code | +0.084 | +0.099 | +0.153 | | % | M, E, R1 |
| Model Q | best code | 0.685 | 0.686 | 0.688 | 0.68 to 0.72 (own) | | M, E, R1 |
| Output noise to 10 MHz | estimate from .noise (5) | 110.4 | 131.4 | 150.8 | at most 300 (stretch) | uVrms | M, E, R1 |
| Test mode, step to toggling | 20 mV differential step | 0.021 | 0.026 | 0.034 | at most 20 | us | E, R1 |
| Test mode frequency | best code | 4.034 | 4.051 | 4.176 | | MHz | E, R1 |
| Test mode frequency against f0 | best code | -1.87 | -0.99 | -0.62 | -10 to +10 | % | E, R1 |
| Test mode frequency against f0 | 30 samples at tt | -1.93 | | +0.17 | -10 to +10 (own) | % | E, R4 |
| Counter count | testmode run, counter through d_cosim | 383 | 395 | 397 | | | E, R1 |
| Count less 16 periods of `tmout` | same runs, over the 10 ns clock | -0.34 | +0.08 | +0.38 | -1 to +1 (own) | counts | E, R1 |

### Summary, 1 MHz range

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| -3 dB frequency | best code | 0.992 | 0.993 | 1.015 | 0.95 to 1.05 | MHz | E, R1 |
| -3 dB frequency | 30 samples (6) | 0.975 | | 1.026 | 0.95 to 1.05 | MHz | E, R1 |
| f0 (phase -90 degrees) | best code | 1.028 | 1.028 | 1.050 | | MHz | E, R1 |
| Q | best code | 0.683 | 0.684 | 0.686 | | | E, R1 |
| Passband peaking | best code | 0 | 0 | 0 | at most 1 | dB | E, R1 |
| DC gain | | -0.374 | -0.355 | -0.346 | -1.0 to +0.3 | dB | E, R1 |
| DC gain | 30 samples (6) | -0.585 | | -0.047 | -1.0 to +0.3 (own) | dB | E, R1 |
| THD | 200 mV pp differential, 100 kHz | -55.4 | -50.3 | -42.1 | at most -38 | dBc | E, R1 |
| Rejection of 4 MHz against 125 kHz | (7) | 22.80 | 23.14 | 23.18 | at least 20 | dB | E, R1 |
| Supply power | tt, code 8 | | 0.0894 | | | mW | E, R5 |
| Supply current | tt, code 8 | | 49.7 | | at most 60 (own budget) | uA | E, R5 |
| Model f0 against transistors | same corner and code | +0.008 | +0.010 | +0.010 | -3 to +3 | % | M, E, R1 |
| Model f3db against transistors | same corner and code | +0.052 | +0.052 | +0.112 | | % | M, E, R1 |
| Model Q | best code | 0.683 | 0.684 | 0.686 | 0.68 to 0.72 (own) | | M, E, R1 |
| Output noise to 10 MHz | estimate from .noise (5) | 104.6 | 122.6 | 140.0 | at most 300 (stretch) | uVrms | M, E, R1 |
| Test mode, step to toggling | 20 mV differential step | 0.084 | 0.109 | 0.144 | at most 20 | us | E, R1 |
| Test mode frequency | best code | 1.023 | 1.023 | 1.040 | | MHz | E, R1 |
| Test mode frequency against f0 | best code | -1.15 | -0.43 | -0.43 | -10 to +10 | % | E, R1 |
| Counter count | testmode run, counter through d_cosim | 1538 | 1563 | 1564 | | | E, R1 |
| Count less 16 periods of `tmout` | same runs, over the 10 ns clock | -0.65 | -0.33 | +0.03 | -1 to +1 (own) | counts | E, R1 |

Notes:

1. 30 fixed-seed samples at each of ss_cold, ff_hot, ss_hot and ff_cold, each at its own best
   code.
2. 30 fixed-seed samples at each of ss_cold, ff_hot, ss_hot and ff_cold in R1 and at tt in R4,
   each at its own best code. Every sample also lies inside the design budget of -0.6 to 0 dB.
3. Both tones at 200 mV pp differential, from a 1 us supply ramp, measured 8 to 12 us after
   power-up.
4. Trimmed at 1.80 V and held over the supply range, at each of the five corners' process and
   temperature (see Trim). Made on the earlier circuit of R2.
5. The noise of the held nodes from .noise, integrated by the model from 1 kHz to 10 MHz at the
   output. The same integral of the extracted core's own output noise differs by less than 0.1%.
6. 30 fixed-seed samples at each of ss_hot and ff_cold, each at its own best code.
7. Both tones at 200 mV pp differential, from a 1 us supply ramp, measured 32 to 48 us after
   power-up.

### Counter

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| Testbench failures | 0.9 to 1.1 and 3.6 to 4.4 MHz, dead and slow oscillator, restart, reset and readout while counting | 0 | 0 | RTL in Icarus, R1 |
| Unknown outputs after reset | inputs at 0, 1, x and z, clock running and stopped | 0 | 0 | RTL in Icarus, R1 |
| Route violations | stock OpenROAD flow, sky130hd, 100 MHz | 0 | 0 | flow, R1 |
| Worst setup slack | ss_100C_1v60 and ff_n40C_1v95, 5% derate, extracted parasitics | +1.777 ns (slow) | at least 0 | flow, R1 |
| Worst hold slack | same | +0.098 ns (fast) | at least 0 | flow, R1 |
| Standard cells | after the flow | 433 | | flow, R1 |

### At each corner, 4 MHz range

Every figure in this table is from run R1 (E, or S where the row says), except the DC gain of the
samples at tt (R4).

| Parameter | Conditions | tt | ss_cold | ff_hot | ss_hot | ff_cold | Limit | Unit |
|---|---|---|---|---|---|---|---|---|
| Best code | | 9 | 14 | 3 | 14 | 2 | 1 to 14 (own) | |
| -3 dB frequency | best code | 3.963 | 3.989 | 4.058 | 3.959 | 3.954 | 3.8 to 4.2 | MHz |
| -3 dB frequency | code 0 / code 15 | 2.894 / 5.301 | 2.252 / 4.222 | 3.709 / 6.675 | 2.301 / 4.176 | 3.714 / 6.907 | | MHz |
| -3 dB frequency | 30 samples | | 3.898 to 4.115 | 3.940 to 4.054 | 3.899 to 4.103 | 3.933 to 4.065 | 3.8 to 4.2 | MHz |
| -3 dB frequency | input common mode 0.95 / 1.10 V | 3.963 / 3.962 | 3.989 / 3.989 | | | | 3.8 to 4.2 (own) | MHz |
| f0 | best code | 4.092 | 4.111 | 4.202 | 4.096 | 4.084 | | MHz |
| Q | best code | 0.686 | 0.687 | 0.684 | 0.685 | 0.686 | | |
| DC gain | | -0.362 | -0.365 | -0.368 | -0.425 | -0.347 | -1.0 to +0.3 | dB |
| DC gain | 30 samples | -0.49 to -0.15 | -0.52 to -0.12 | -0.49 to -0.17 | -0.53 to -0.25 | -0.51 to -0.08 | -1.0 to +0.3 (own) | dB |
| THD | 200 mV pp, 400 kHz | -59.2 | -51.7 | -66.6 | -63.6 | -50.6 | at most -38 | dBc |
| Rejection, 16 against 0.5 MHz | from power-up | 23.35 | 23.28 | 22.88 | 23.32 | 23.38 | at least 20 | dB |
| X CM loop phase margin | test low / high | 68.0 / 69.1 | 72.0 / 73.3 | 65.4 / 66.5 | 71.0 / 72.2 | 65.6 / 66.7 | at least 45 | deg |
| Y CM loop phase margin | test low / high | 85.9 / 87.0 | 95.0 / 96.4 | 79.5 / 80.7 | 90.3 / 91.5 | 82.2 / 83.3 | at least 45 | deg |
| Bias settling after the supply ramp (S) | 1 us / 100 us ramp | 0.45 / 0 | 0.77 / 0 | 0.28 / 0 | 0.67 / 0 | 0.29 / 0 | at most 5 | us |
| Unit current (S) | code 8 | 3.00 | 2.14 | 4.08 | 2.99 | 2.99 | 1.5 to 5 (own) | uA |
| Trim switches, share of R_min (S) | four in series | 0.31 | 0.27 | 0.39 | 0.38 | 0.20 | at most 1 (own) | % |
| Band switch, share of R_min (S) | on | 0.078 | 0.068 | 0.099 | 0.094 | 0.050 | at most 0.25 (own) | % |
| Range step while powered (S) | lowband 0 to 1 and back | 1.10 | 1.26 | 0.96 | 1.22 | 0.98 | at most 5 (own) | us |
| Model f0 against transistors (M) | best code | +0.041 | +0.040 | +0.040 | +0.039 | +0.041 | -3 to +3 | % |
| Model Q (M) | best code | 0.686 | 0.688 | 0.685 | 0.685 | 0.686 | 0.68 to 0.72 (own) | |
| Output noise to 10 MHz (M) | estimate from .noise | 131.4 | 110.4 | 150.8 | 139.1 | 119.4 | at most 300 (stretch) | uVrms |
| Test mode, step to toggling | | 0.026 | 0.030 | 0.023 | 0.021 | 0.034 | at most 20 | us |
| Test mode frequency | | 4.051 | 4.034 | 4.176 | 4.041 | 4.037 | | MHz |
| Test mode frequency against f0 | | -0.99 | -1.87 | -0.62 | -1.35 | -1.15 | -10 to +10 | % |
| Counter count | | 395 | 397 | 383 | 396 | 396 | | |
| Count less 16 periods of `tmout` | | +0.08 | +0.38 | -0.15 | +0.07 | -0.34 | -1 to +1 (own) | counts |
| X swing in test mode | peak, one node | 46.1 | 32.1 | 59.0 | 51.8 | 36.7 | | mV |
| X / Y common-mode shift in test mode | | +1.79 / +1.62 | -0.83 / -0.32 | +3.67 / +3.22 | +0.66 / +0.61 | +2.63 / +2.50 | -20 to +20 (own) | mV |
| Least tail headroom (S) | oscillating / at turn-on | 197 / 97 | 151 / 64 | 233 / 129 | 161 / 53 | 218 / 136 | at least 50 (own) | mV |
| Negative conductance over g2 (S) | one cell | 1.157 | 1.137 | 1.186 | 1.149 | 1.167 | 1.10 to 1.25 (own) | |
| X and Y cells over g2 (S) | 30 mV held on Y | 2.27 | 2.21 | 2.33 | 2.27 | 2.26 | at least 2.1 (own, cold corners) | |
| Comparator hysteresis (S) | | 6.8 | 4.0 | 8.6 | 9.6 | 3.2 | at most 15 (own) | mV |

### At each corner, 1 MHz range

Every figure in this table is from run R1 (E, or S where the row says).

| Parameter | Conditions | tt | ss_cold | ff_hot | ss_hot | ff_cold | Limit | Unit |
|---|---|---|---|---|---|---|---|---|
| Best code | | 8 | 14 | 1 | 13 | 2 | 1 to 14 (own) | |
| -3 dB frequency | best code | 0.993 | 1.015 | 1.007 | 1.011 | 0.992 | 0.95 to 1.05 | MHz |
| -3 dB frequency | code 0 / code 15 | 0.740 / 1.424 | 0.552 / 1.080 | 0.976 / 1.856 | 0.593 / 1.137 | 0.928 / 1.803 | | MHz |
| -3 dB frequency | 30 samples | | | | 0.975 to 1.026 | 0.984 to 1.016 | 0.95 to 1.05 | MHz |
| f0 | best code | 1.028 | 1.050 | 1.045 | 1.048 | 1.028 | | MHz |
| Q | best code | 0.684 | 0.686 | 0.683 | 0.684 | 0.684 | | |
| DC gain | | -0.355 | -0.346 | -0.369 | -0.374 | -0.356 | -1.0 to +0.3 | dB |
| DC gain | 30 samples | | | | -0.53 to -0.15 | -0.59 to -0.05 | -1.0 to +0.3 (own) | dB |
| THD | 200 mV pp, 100 kHz | -50.3 | -43.2 | -52.7 | -55.4 | -42.1 | at most -38 | dBc |
| Rejection, 4 MHz against 125 kHz | from power-up | 23.14 | 22.82 | 22.86 | 22.80 | 23.18 | at least 20 | dB |
| X CM loop phase margin | test low / high | 49.4 / 50.0 | 54.7 / 55.4 | 45.9 / 46.6 | 52.8 / 53.5 | 46.3 / 46.9 | at least 45 | deg |
| Y CM loop phase margin | test low / high | 92.6 / 93.1 | 100.9 / 101.6 | 86.7 / 87.3 | 96.7 / 97.3 | 88.9 / 89.4 | at least 45 | deg |
| Bias settling after the supply ramp (S) | 1 us / 100 us ramp | 1.27 / 0 | 2.08 / 0 | 0.90 / 0 | 1.62 / 0 | 1.11 / 0 | at most 5 | us |
| Unit current (S) | code 8 | 0.631 | 0.439 | 0.866 | 0.638 | 0.610 | 0.3 to 1.25 (own) | uA |
| Trim switches, share of R_min (S) | four in series | 0.31 | 0.28 | 0.40 | 0.39 | 0.20 | at most 1 (own) | % |
| Model f0 against transistors (M) | best code | +0.010 | +0.008 | +0.008 | +0.009 | +0.009 | -3 to +3 | % |
| Model Q (M) | best code | 0.684 | 0.686 | 0.683 | 0.684 | 0.684 | 0.68 to 0.72 (own) | |
| Output noise to 10 MHz (M) | estimate from .noise | 122.6 | 104.6 | 140.0 | 129.7 | 112.8 | at most 300 (stretch) | uVrms |
| Test mode, step to toggling | | 0.109 | 0.125 | 0.094 | 0.084 | 0.144 | at most 20 | us |
| Test mode frequency | | 1.023 | 1.038 | 1.040 | 1.038 | 1.023 | | MHz |
| Test mode frequency against f0 | | -0.43 | -1.15 | -0.51 | -0.96 | -0.46 | -10 to +10 | % |
| Counter count | | 1563 | 1542 | 1538 | 1542 | 1564 | | |
| Count less 16 periods of `tmout` | | -0.33 | +0.03 | -0.65 | -0.10 | -0.04 | -1 to +1 (own) | counts |
| X swing in test mode | peak, one node | 42.5 | 31.6 | 51.3 | 51.6 | 31.7 | | mV |
| X / Y common-mode shift in test mode | | +2.29 / +2.54 | +0.12 / +0.53 | +4.13 / +4.25 | +1.48 / +1.70 | +2.83 / +3.16 | -20 to +20 (own) | mV |
| Least tail headroom (S) | oscillating / at turn-on | 295 / 239 | 241 / 195 | 341 / 277 | 286 / 221 | 292 / 247 | at least 50 (own) | mV |
| Negative conductance over g2 (S) | one cell | 1.229 | 1.198 | 1.248 | 1.236 | 1.209 | 1.10 to 1.25 (own) | |
| X and Y cells over g2 (S) | 30 mV held on Y | 2.35 | 2.26 | 2.41 | 2.39 | 2.27 | at least 2.1 (own, cold corners) | |
| Comparator hysteresis (S) | | 9.4 | 6.5 | 11.1 | 11.7 | 6.3 | at most 15 (own) | mV |

The benches marked S run at the schematic core's own best code, which differs from the extracted
core's by one code at ff_hot in both ranges (2 and 0 there).

The model (M) is fitted at each corner and best code to block benches of the extracted core
(README, section Model). Its longer records are run R3, on the earlier circuit. Over all 16 codes at every corner its f3db
lies within +0.20% of the transistors', and its THD at 200 mV pp within 1.3 dB of theirs. Over 16
mismatch samples at code 8, f0 before trim has a sigma of 1.05 to 1.70% a corner.

The main curves from run R1 are below. They are drawn by `make plots` (doc/plots.py) from the
run's results folder.

![Response at the best code at every corner](response.png)

![f3db against code at every corner](f3db_code.png)

![Output spectrum at tt, 200 mV pp differential at 400 kHz](thd_spectrum.png)

The tones near 10 MHz in the spectrum come from the ADC model's 10 MS/s sampling clock mixing with
the 400 kHz tone. They are not harmonics and THD does not count them.

## Trim

The production trim is a gain-ratio search over the 16 codes. It needs two sine tones and an
amplitude measurement, either through the ADC or at the tester. Each range has its own code, so a
part keeps two codes and rewrites trim0..trim3 whenever `lowband` changes.

| Range | lowband | Low tone | High tone | Code steps at tt (run R1) |
|---|---|---|---|---|
| 4 MHz | 0 | 400 kHz | 4 MHz | 3.1% at code 1 to 5.7% at code 15 |
| 1 MHz | 1 | 100 kHz | 1 MHz | 3.2% at code 1 to 6.2% at code 15 |

1. Power the part at vdd = 1.80 V with vcm = 1.0 V, test low and `lowband` set for the range. The
   trim supply must be 1.80 V, because f0 at a fixed code moves with the supply (below).
2. For each code from 0 to 15, measure the differential gain at the low and the high tone with the
   same input amplitude. At 200 mV pp differential THD is -50.6 dBc or better at 400 kHz and
   -42.1 dBc or better at 100 kHz at every corner, so that level or less keeps the measurement
   linear.
3. Take the code whose gain at the high tone lies nearest 3 dB below its own gain at the low tone,
   the lower code on a tie, and store it as that range's code.
4. Repeat for the other range.

The trim bench runs this procedure on the 16 simulated responses at each corner. In run R1 it picks
the best code at every corner of both ranges, and the picked codes give 3.954 to 4.058 MHz and
0.992 to 1.015 MHz (rows `trim_procedure` and `trim_procedure_1m`). The trimmed f3db therefore
lands within about 3% of the range's corner before supply and temperature move it. The 1 MHz code
lies within two codes of the 4 MHz code at every corner (R1: 9 and 8 at tt, 14 and 14 at ss_cold,
3 and 1 at ff_hot, 14 and 13 at ss_hot, 2 and 2 at ff_cold), but one code is 3 to 6% of f3db, so
the range's own code must be used.

At the code trimmed at 1.80 V, f0 moves as follows in the 4 MHz range (run R2, E, no mismatch):

| Corner | Code | 1.62 V | 1.98 V | Span over 1.62 to 1.98 V |
|---|---|---|---|---|
| tt | 9 | -1.48% | +1.25% | 2.73% |
| ss_cold | 14 | -2.06% | +1.57% | 3.63% |
| ff_hot | 3 | -1.20% | +1.07% | 2.27% |
| ss_hot | 14 | -1.34% | +1.05% | 2.39% |
| ff_cold | 3 | -1.86% | +1.60% | 3.46% |

f0 rises with the supply, by up to 3.63% over the range, and f3db at the held code stays between
3.899 and 4.143 MHz in all 25 runs of the record (doc/supply.md has the 1.71 and 1.89 V points).
The record was made on the earlier circuit of R2 in the 4 MHz range only, and the supply term of
the 1 MHz range has not been recorded.

Temperature moves f0 too. In the 4 MHz range at a fixed code and supply, f3db moves by -3.4 to
+2.2% from -40 to 85 C, and by -0.5 to -0.8% at the codes that those corners trim to (ss_cold
against ss_hot and ff_cold against ff_hot in run R1, E, printed by doc/plots.py from the 16
responses).

Note that the locked rows trim every corner at its own supply and temperature. A part trimmed once
at 1.80 V and room temperature, then run at the far end of both ranges with mismatch on top, has
not been simulated.

## Test mode

The tester reads f0 through the oscillation frequency. While test is high the outputs oscillate,
so the ADC's samples are not valid, and `tmout` stays low whenever test is low. The procedure is
the same in both ranges, with a longer wait in the 1 MHz range.

1. Assert `test` and apply a 20 mV differential step to the inputs. `tmout` starts toggling
   21 to 34 ns after the step in the 4 MHz range and 84 to 144 ns after it in the 1 MHz range
   (`testmode.start_us`).
2. Wait 1 us (4 us in the 1 MHz range), then raise `start`. The oscillation grows for its first
   few periods, and in the 4 MHz range the first 16 periods after the step read 0.32 to 0.60% fast
   against the settled frequency. Every 16-period window that begins at the fourth edge
   (0.73 to 0.76 us after the step) or later is within 0.12% of it. These figures are from run
   R1's testmode transients, printed by doc/plots.py. In the 1 MHz range the wait also covers the
   settling of vpt, whose current falls with I_u.
3. The counter arms 20 to 30 ns after `start` rises. It counts `clk` from the first rising edge of
   `osc` after that to the seventeenth, which is 16 whole periods, and raises `done` 20 to 30 ns
   after the seventeenth edge.
4. When `done` rises, sdo shows bit 15. Each rising edge of `sclk` shifts the next bit out, and the
   bit is valid 30 ns after the edge, so the tester reads each bit just before the next rising edge.
   Fifteen edges read the 16 bits.

The count is 16·f_clk/f_osc, so f_osc = 1.6e9/count Hz, with a resolution of one count (0.26% at
4 MHz, 0.065% at 1 MHz). If 16 periods have not arrived 65535 clock cycles (655 us) after `start`,
the count saturates at 65535 and `done` and `timeout` rise together.

| Step | 4 MHz range | 1 MHz range | Source |
|---|---|---|---|
| test and step to toggling | 21 to 34 ns (inside the wait) | 84 to 144 ns (inside the wait) | E, R1 |
| settling wait before `start` | 1.00 us | 4.00 us | recommended |
| `start` synchroniser | 20 to 30 ns | 20 to 30 ns | counter RTL |
| first `osc` edge after arming | up to one period, 0.25 us | up to one period, 0.98 us | 1/f_osc, E, R1 |
| 16 periods | 3.83 to 3.97 us | 15.39 to 15.64 us | 16/f_osc, E, R1 |
| `osc` synchroniser to `done` | 20 to 30 ns | 20 to 30 ns | counter RTL |
| readout at 25 MHz, first sclk edge 40 ns after done | 0.63 us | 0.63 us | 15 edges of 40 ns, last bit valid 30 ns after its edge |
| **Total, test to last bit** | **at most 5.91 us** | **at most 21.31 us** | |

Without the settling wait the 4 MHz total is 4.91 us and the count reads up to 0.60% fast. The
synchroniser latencies are read from the counter's RTL.

In the testmode bench the counter runs inside the circuit's transient through d_cosim, on a
100 MHz clock from a d_source event list. `start` rises 1 us after the step in the 4 MHz range and
4 us after it in the 1 MHz range, and the count is read out at 20 MHz. It reads 383 to 397 and
1538 to 1564 over the five corners, within 0.65 counts of 16 periods of the simulated `tmout` over
the same window (run R1).

![Test mode at tt](testmode.png)

The shaded band is the counter's window in that run, from the first to the seventeenth rising
edge of `tmout` after it is armed.
