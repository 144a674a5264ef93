# Bioquad datasheet

Bioquad is a fully differential gm-C lowpass that sits in front of the SAR ADC of a SKY130
microcontroller as its anti-alias filter. It is a second-order Butterworth section whose -3 dB
frequency is trimmed to 4 MHz by a 4-bit code, or to 1 MHz with the `lowband` pin high, and it
runs from 1.62 to 1.98 V over -40 to 85 C.
A test mode turns the filter into an oscillator near f0, and a small counter (`bq_counter`) lets a
production tester read that frequency in about 6 us (22 us in the 1 MHz range).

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
resistor and f0 follows 1/(R·C). The reference's large side is cascoded, so its current does not
follow the supply. The test-mode boost is a 7/12 copy of the doublet at the same
density. The 4-bit code shorts binary segments of R, from 2.03·R_min at code 0 to R_min at
code 15, so a higher code gives a higher f0.

The 1 MHz range keeps C1 and C3 and lowers every current about five times through R alone. A
second string R_B sits in series with R_A, each of its segments 3.5 times R_A's, with its own
four switches on the same code pins, so a code step keeps its percentage in both ranges. Each
R_B stack is three poly units and an n+ diffusion resistor of four units' value. The diffusion's
larger temperature coefficient offsets the cells' gm, which in this range falls toward -40 C
against the reference, so one trim at 27 C holds over temperature. A band switch shorts R_B while `lowband` is low. Q, DC gain and the
step percentages hold by the same matching, since the node impedances scale together. R in the
1 MHz range is 4.5 times R_A rather than 4 times, because gm·R of the reference rises as the
devices move toward weak inversion, and this ratio puts each corner's 1 MHz code within two codes
of its 4 MHz code.

In test mode the `test` pin turns on two negative-conductance cells (one across X, one across Y),
a boost on the feedback cell and a comparator on X. With both node pairs at about -g2 the loop
oscillates near f0, and the comparator squares X into `tmout`. With `test` low, every test-mode
tail is off and `tmout` is held low. With `pd` high every bias line and tail of the IP is off and
the supply carries leakage alone (see Power-down).

```
        trim0..3 lowband test pd
                 |    |    |   |
            +----v----v----v---v--+ vbn, vbt, vpt, ten
            |       bq_bias       |-------------------------+
            +---------------------+                         |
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
It measures 285.1 by 134.6 um, and extraction adds 92.9 to 99.2 fF of wiring to each filter node
(signoff/core.toml in the CI run of commit 57cdca5).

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
| test | digital | input | 0 or vdd | test mode when high and pd low |
| pd | digital | input | 0 or vdd | power-down when high (see Power-down), tied low if unused |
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
- test and pd low, with the trim, lowband, test and pd pins driven to 0 or vdd through 1 kohm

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
- R1: the CI run of commit 57cdca5 (`bash .ci/run`, which runs `signoff run` on signoff/bioquad.toml
  and signoff/core.toml).
- R2: the supply record in doc/supply.md, made by `make supply` on commit 57cdca5, the circuit of R1,
  in both ranges.
- R3: the model records in doc/records/model_*.md, made by `make model-records` in both ranges on
  commit 59c7f1d, the circuit of R1.
- R4: the mismatch record in doc/records/mismatch.md, made by `make mismatch` on commit 59c7f1d,
  the circuit of R1.
- R5: the single-trim record in doc/records/once.md, made by `make once-record` on commit b491df5,
  the circuit of R1.
- R6: `signoff sim signoff/bioquad.toml pd --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0
  --at band_mhz=4,1`, the pd bench at each corner's best code on the circuit of R1. The CI runs of
  R1's circuit ran the same bench at code 8.

Min and Max are over the five corners, and over the samples where a row has them. Typ is tt.
Limits are the specification's unless marked own.

### Summary, 4 MHz range

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| -3 dB frequency | best code | 3.932 | 4.075 | 4.075 | 3.8 to 4.2 | MHz | E, R1 |
| -3 dB frequency | 30 samples (1) | 3.894 |  | 4.099 | 3.8 to 4.2 | MHz | E, R1 |
| -3 dB frequency | trimmed once, ends of supply and temperature (4) | 3.904 |  | 4.071 | 3.8 to 4.2 (own) | MHz | E, R1 |
| -3 dB frequency | trimmed once, 30 samples (4) | 3.849 | | 4.130 | 3.8 to 4.2 (own) | MHz | E, R5 |
| f3db at 1.62 and 1.98 V against 1.80 V | fixed code and temperature (4) | -0.40 | -0.37 | +0.32 | -0.5 to +0.5 (own) | % | E, R1 |
| f0 (phase -90 degrees) | best code | 4.062 | 4.210 | 4.210 |  | MHz | E, R1 |
| Q | best code | 0.684 | 0.686 | 0.687 |  |  | E, R1 |
| Passband peaking | best code | 0 | 0 | 0 | at most 1 | dB | E, R1 |
| DC gain |  | -0.425 | -0.364 | -0.347 | -1.0 to +0.3 | dB | E, R1 |
| DC gain | 30 samples (2) | -0.577 |  | -0.074 | -1.0 to +0.3 (own) | dB | E, R1 |
| THD | 200 mV pp differential, 400 kHz | -65.8 | -59.5 | -50.7 | at most -38 | dBc | E, R1 |
| Rejection of 16 MHz against 0.5 MHz | (3) | 22.87 | 22.87 | 23.47 | at least 20 | dB | E, R1 |
| Output offset, sigma | 30 samples at tt, code 8 |  | 2.33 |  | at most 8 | mV | E, R1 |
| Supply power | tt, code 8 |  | 0.411 |  | at most 0.6 | mW | E, R1 |
| Supply current | tt, code 8 |  | 228.4 |  | at most 230 (own) | uA | E, R1 |
| Supply current, powered down | pd high, best code | 0.26 | 0.37 | 2.79 | at most 100 (own) | nA | E, R6 |
| Wake time | pd falling to each output within 0.1% (9) | 0.994 | 1.022 | 1.257 | at most 2 (own) | us | E, R6 |
| f0 against supply, fixed code | 1.62 to 1.98 V (5) | -0.32 | | +0.28 |  | % | E, R2 |
| Model f0 against transistors | same corner and code | +0.039 | +0.039 | +0.041 | -3 to +3 | % | M, E, R1 |
| Model f3db against transistors | same corner and code | +0.074 | +0.155 | +0.155 |  | % | M, E, R1 |
| Model Q | best code | 0.685 | 0.686 | 0.688 | 0.68 to 0.72 (own) |  | M, E, R1 |
| Output noise to 10 MHz | estimate from .noise (6) | 110.4 | 131.4 | 150.6 | at most 300 (stretch) | uVrms | M, E, R1 |
| Test mode, step to toggling | 20 mV differential step | 0.020 | 0.024 | 0.033 | at most 20 | us | E, R1 |
| Test mode frequency | best code | 4.013 | 4.162 | 4.162 |  | MHz | E, R1 |
| Test mode frequency against f0 | best code | -1.92 | -1.12 | -0.73 | -10 to +10 | % | E, R1 |
| Test mode frequency against f0 | 30 samples at tt | -2.17 |  | -0.08 | -10 to +10 (own) | % | E, R1 |
| Test mode frequency against f0 | 30 samples at ss_cold | -3.29 |  | -0.53 | -10 to +10 (own) | % | E, R4 |
| Counter count | testmode run, counter through d_cosim | 385 | 385 | 399 |  |  | E, R1 |
| Count less 16 periods of `tmout` | same runs, over the 10 ns clock | -0.89 | +0.62 | +0.62 | -1 to +1 (own) | counts | E, R1 |

### Summary, 1 MHz range

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| -3 dB frequency | best code | 0.977 | 0.989 | 0.998 | 0.95 to 1.05 | MHz | E, R1 |
| -3 dB frequency | 30 samples (7) | 0.973 |  | 1.029 | 0.95 to 1.05 | MHz | E, R1 |
| -3 dB frequency | trimmed once, ends of supply and temperature (4) | 0.973 |  | 0.998 | 0.95 to 1.05 (own) | MHz | E, R1 |
| -3 dB frequency | trimmed once, 30 samples (4) | 0.957 | | 1.023 | 0.95 to 1.05 (own) | MHz | E, R5 |
| f3db at 1.62 and 1.98 V against 1.80 V | fixed code and temperature (4) | -0.49 | -0.47 | +0.43 | -0.5 to +0.5 (own) | % | E, R1 |
| f0 (phase -90 degrees) | best code | 1.010 | 1.024 | 1.036 |  | MHz | E, R1 |
| Q | best code | 0.682 | 0.684 | 0.685 |  |  | E, R1 |
| Passband peaking | best code | 0 | 0 | 0 | at most 1 | dB | E, R1 |
| DC gain |  | -0.378 | -0.359 | -0.342 | -1.0 to +0.3 | dB | E, R1 |
| DC gain | 30 samples (7) | -0.665 |  | -0.004 | -1.0 to +0.3 (own) | dB | E, R1 |
| THD | 200 mV pp differential, 100 kHz | -55.1 | -49.9 | -42.1 | at most -38 | dBc | E, R1 |
| Rejection of 4 MHz against 125 kHz | (8) | 23.01 | 23.21 | 23.47 | at least 20 | dB | E, R1 |
| Supply power | tt, code 8 |  | 0.0838 |  |  | mW | E, R1 |
| Supply current | tt, code 8 |  | 46.56 |  | at most 60 (own) | uA | E, R1 |
| Supply current, powered down | pd high, best code | 0.26 | 0.37 | 2.77 | at most 100 (own) | nA | E, R6 |
| Wake time | pd falling to each output within 0.1% (9) | 2.494 | 2.761 | 3.595 | at most 5 (own) | us | E, R6 |
| f0 against supply, fixed code | 1.62 to 1.98 V (5) | -0.43 | | +0.43 |  | % | E, R2 |
| Model f0 against transistors | same corner and code | +0.008 | +0.010 | +0.011 | -3 to +3 | % | M, E, R1 |
| Model f3db against transistors | same corner and code | +0.055 | +0.072 | +0.109 |  | % | M, E, R1 |
| Model Q | best code | 0.682 | 0.684 | 0.686 | 0.68 to 0.72 (own) |  | M, E, R1 |
| Output noise to 10 MHz | estimate from .noise (6) | 104.6 | 122.1 | 139.0 | at most 300 (stretch) | uVrms | M, E, R1 |
| Test mode, step to toggling | 20 mV differential step | 0.083 | 0.104 | 0.135 | at most 20 | us | E, R1 |
| Test mode frequency | best code | 0.998 | 1.018 | 1.029 |  | MHz | E, R1 |
| Test mode frequency against f0 | best code | -1.20 | -0.54 | -0.53 | -10 to +10 | % | E, R1 |
| Counter count | testmode run, counter through d_cosim | 1555 | 1572 | 1604 |  |  | E, R1 |
| Count less 16 periods of `tmout` | same runs, over the 10 ns clock | -0.11 | +0.89 | +0.89 | -1 to +1 (own) | counts | E, R1 |

Notes:

1. 30 fixed-seed samples at each of ss_cold, ff_hot, ss_hot and ff_cold, each at its own best
   code.
2. 30 fixed-seed samples at each of the five corners, each at its own best code. Every sample also
   lies inside the design budget of -0.6 to 0 dB.
3. Both tones at 200 mV pp differential, from a 1 us supply ramp, measured 8 to 12 us after
   power-up.
4. Trimmed once at 27 C and 1.80 V by the procedure of the Trim section, at the process and
   resistor and capacitor corner of tt, ss_cold and ff_hot, and read at 1.62 and 1.98 V and at
   -40 and 85 C (27 C too for the supply shift). See After one trim.
5. Trimmed at 1.80 V and held over the supply range, at each of the five corners' process and
   temperature (see Trim).
6. The noise of the held nodes from .noise, integrated by the model from 1 kHz to 10 MHz at the
   output. The same integral of the extracted core's own output noise differs by less than 0.1%.
7. 30 fixed-seed samples at each of ss_hot and ff_cold, each at its own best code.
8. Both tones at 200 mV pp differential, from a 1 us supply ramp, measured 32 to 48 us after
   power-up.
9. From the falling edge of pd, with X and the outputs held at 0 V or at vdd until that edge, the
   worse of the two starts. Each output is judged on its own against its settled value, with the
   ADC in track. See Power-down.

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

Every figure in this table is from run R1 (E, or S where the row says).

| Parameter | Conditions | tt | ss_cold | ff_hot | ss_hot | ff_cold | Limit | Unit |
|---|---|---|---|---|---|---|---|---|
| Best code |  | 10 | 14 | 3 | 14 | 3 | 1 to 14 (own) |  |
| -3 dB frequency | best code | 4.075 | 4.005 | 3.956 | 3.978 | 3.932 | 3.8 to 4.2 | MHz |
| -3 dB frequency | code 0 / code 15 | 2.827 / 5.264 | 2.224 / 4.249 | 3.604 / 6.600 | 2.275 / 4.206 | 3.566 / 6.761 |  | MHz |
| -3 dB frequency | 30 samples |  | 3.894 to 4.099 | 3.938 to 4.065 | 3.895 to 4.071 | 3.945 to 4.071 | 3.8 to 4.2 | MHz |
| -3 dB frequency | input common mode 0.95 / 1.10 V | 4.075 / 4.075 | 4.005 / 4.004 |  |  |  | 3.8 to 4.2 (own) | MHz |
| f0 | best code | 4.210 | 4.128 | 4.095 | 4.115 | 4.062 |  | MHz |
| Q | best code | 0.686 | 0.687 | 0.684 | 0.685 | 0.686 |  |  |
| DC gain |  | -0.364 | -0.364 | -0.368 | -0.425 | -0.347 | -1.0 to +0.3 | dB |
| DC gain | 30 samples | -0.55 to -0.15 | -0.58 to -0.11 | -0.53 to -0.17 | -0.57 to -0.25 | -0.58 to -0.07 | -1.0 to +0.3 (own) | dB |
| THD | 200 mV pp, 400 kHz | -59.5 | -51.7 | -65.8 | -63.6 | -50.7 | at most -38 | dBc |
| Rejection, 16 against 0.5 MHz | from power-up | 22.87 | 23.21 | 23.31 | 23.24 | 23.47 | at least 20 | dB |
| X CM loop phase margin | codes 0 and 15, test low / high | 69.1 / 70.1 | 73.4 / 74.5 | 66.3 / 67.3 | 72.8 / 73.9 | 65.9 / 66.8 | at least 45 (60, own) | deg |
| Y CM loop phase margin | codes 0 and 15, test low / high | 86.0 / 87.3 | 94.1 / 95.6 | 80.2 / 81.2 | 90.9 / 92.3 | 81.9 / 83.1 | at least 45 | deg |
| Bias settling after the supply ramp (S) | 1 us / 100 us ramp | 0.47 / 0 | 0.76 / 0 | 0.30 / 0 | 0.66 / 0 | 0.33 / 0 | at most 5 | us |
| Unit current (S) | code 8 | 2.94 | 2.13 | 3.98 | 2.97 | 2.88 | 1.5 to 5 (own) | uA |
| Trim switches, share of R_min (S) | four in series | 0.31 | 0.27 | 0.39 | 0.38 | 0.20 | at most 1 (own) | % |
| Band switch, share of R_min (S) | on | 0.078 | 0.068 | 0.099 | 0.094 | 0.050 | at most 0.25 (own) | % |
| Range step while powered (S) | lowband 0 to 1 and back | 1.07 | 1.16 | 0.99 | 1.17 | 0.97 | at most 5 (own) | us |
| Model f0 against transistors (M) | best code | +0.039 | +0.040 | +0.041 | +0.039 | +0.041 | -3 to +3 | % |
| Model Q (M) | best code | 0.686 | 0.688 | 0.685 | 0.685 | 0.686 | 0.68 to 0.72 (own) |  |
| Output noise to 10 MHz (M) | estimate from .noise | 131.4 | 110.4 | 150.6 | 139.0 | 119.4 | at most 300 (stretch) | uVrms |
| Test mode, step to toggling |  | 0.024 | 0.029 | 0.023 | 0.020 | 0.033 | at most 20 | us |
| Test mode frequency |  | 4.162 | 4.049 | 4.065 | 4.052 | 4.013 |  | MHz |
| Test mode frequency against f0 |  | -1.12 | -1.92 | -0.73 | -1.54 | -1.21 | -10 to +10 | % |
| Counter count |  | 385 | 395 | 394 | 394 | 399 |  |  |
| Count less 16 periods of `tmout` |  | +0.62 | -0.14 | +0.41 | -0.89 | +0.30 | -1 to +1 (own) | counts |
| X swing in test mode | peak, one node | 51.7 | 37.9 | 62.5 | 62.1 | 38.5 |  | mV |
| X / Y common-mode shift in test mode |  | +2.35 / +2.08 | -0.54 / +0.07 | +4.33 / +3.70 | +1.01 / +0.95 | +3.28 / +3.02 | -20 to +20 (own) | mV |
| Least tail headroom (S) | oscillating / at turn-on | 205 / 109 | 159 / 69 | 241 / 141 | 165 / 65 | 228 / 144 | at least 50 (own) | mV |
| Negative conductance over g2 (S) | one cell | 1.199 | 1.174 | 1.223 | 1.201 | 1.193 | 1.10 to 1.25 (own) |  |
| X and Y cells over g2 (S) | 30 mV held on Y | 2.34 | 2.27 | 2.40 | 2.36 | 2.29 | at least 2.1 (own, cold corners) |  |
| Comparator hysteresis (S) |  | 6.8 | 4.0 | 8.6 | 9.6 | 3.3 | at most 15 (own) | mV |

### At each corner, 1 MHz range

Every figure in this table is from run R1 (E, or S where the row says).

| Parameter | Conditions | tt | ss_cold | ff_hot | ss_hot | ff_cold | Limit | Unit |
|---|---|---|---|---|---|---|---|---|
| Best code |  | 9 | 13 | 4 | 13 | 4 | 1 to 14 (own) |  |
| -3 dB frequency | best code | 0.989 | 0.977 | 0.997 | 0.977 | 0.998 | 0.95 to 1.05 | MHz |
| -3 dB frequency | code 0 / code 15 | 0.700 / 1.367 | 0.559 / 1.105 | 0.869 / 1.685 | 0.566 / 1.101 | 0.867 / 1.712 |  | MHz |
| -3 dB frequency | 30 samples |  |  |  | 0.973 to 1.029 | 0.981 to 1.018 | 0.95 to 1.05 | MHz |
| f0 | best code | 1.024 | 1.010 | 1.036 | 1.012 | 1.034 |  | MHz |
| Q | best code | 0.684 | 0.685 | 0.682 | 0.684 | 0.683 |  |  |
| DC gain |  | -0.359 | -0.342 | -0.377 | -0.378 | -0.361 | -1.0 to +0.3 | dB |
| DC gain | 30 samples |  |  |  | -0.59 to -0.12 | -0.66 to -0.00 | -1.0 to +0.3 (own) | dB |
| THD | 200 mV pp, 100 kHz | -49.9 | -42.8 | -54.1 | -55.1 | -42.1 | at most -38 | dBc |
| Rejection, 4 MHz against 125 kHz | from power-up | 23.21 | 23.47 | 23.01 | 23.39 | 23.08 | at least 20 | dB |
| X CM loop phase margin | codes 0 and 15, test low / high | 70.5 / 71.2 | 75.5 / 76.4 | 66.7 / 67.3 | 74.6 / 75.4 | 66.3 / 66.9 | at least 45 (60, own) | deg |
| Y CM loop phase margin | codes 0 and 15, test low / high | 89.8 / 90.6 | 97.5 / 98.5 | 84.5 / 85.4 | 93.6 / 94.5 | 86.4 / 87.0 | at least 45 | deg |
| Bias settling after the supply ramp (S) | 1 us / 100 us ramp | 1.43 / 0 | 2.08 / 0 | 1.13 / 0 | 1.70 / 0 | 1.24 / 0 | at most 5 | us |
| Unit current (S) | code 8 | 0.597 | 0.447 | 0.767 | 0.611 | 0.570 | 0.3 to 1.25 (own) | uA |
| Trim switches, share of R_min (S) | four in series | 0.31 | 0.29 | 0.38 | 0.38 | 0.20 | at most 1 (own) | % |
| Model f0 against transistors (M) | best code | +0.010 | +0.011 | +0.009 | +0.011 | +0.008 | -3 to +3 | % |
| Model Q (M) | best code | 0.684 | 0.686 | 0.682 | 0.684 | 0.683 | 0.68 to 0.72 (own) |  |
| Output noise to 10 MHz (M) | estimate from .noise | 122.1 | 104.6 | 139.0 | 129.1 | 112.3 | at most 300 (stretch) | uVrms |
| Test mode, step to toggling |  | 0.104 | 0.124 | 0.090 | 0.083 | 0.135 | at most 20 | us |
| Test mode frequency |  | 1.018 | 0.998 | 1.028 | 1.001 | 1.029 |  | MHz |
| Test mode frequency against f0 |  | -0.54 | -1.20 | -0.76 | -1.12 | -0.53 | -10 to +10 | % |
| Counter count |  | 1572 | 1604 | 1556 | 1599 | 1555 |  |  |
| Count less 16 periods of `tmout` |  | +0.89 | +0.70 | +0.18 | -0.11 | +0.01 | -1 to +1 (own) | counts |
| X swing in test mode | peak, one node | 39.0 | 28.9 | 46.6 | 47.0 | 29.3 |  | mV |
| X / Y common-mode shift in test mode |  | +3.88 / +3.42 | +0.92 / +1.18 | +5.76 / +5.11 | +2.94 / +2.57 | +4.45 / +4.04 | -20 to +20 (own) | mV |
| Least tail headroom (S) | oscillating / at turn-on | 308 / 238 | 248 / 187 | 357 / 284 | 299 / 226 | 304 / 247 | at least 50 (own) | mV |
| Negative conductance over g2 (S) | one cell | 1.217 | 1.192 | 1.230 | 1.224 | 1.202 | 1.10 to 1.25 (own) |  |
| X and Y cells over g2 (S) | 30 mV held on Y | 2.32 | 2.24 | 2.37 | 2.36 | 2.25 | at least 2.1 (own, cold corners) |  |
| Comparator hysteresis (S) |  | 9.5 | 6.7 | 11.0 | 11.8 | 6.3 | at most 15 (own) | mV |

The benches marked S run at the schematic core's own best code, which differs from the extracted
core's by one code at tt in the 4 MHz range (9 there).

The model (M) is fitted at each corner and best code to block benches of the extracted core
(README, section Model). Its longer records are run R3, in both ranges. Over all 16 codes at every
corner its f3db lies within +0.18% of the transistors', and its THD at 200 mV pp within 1.0 dB of
theirs. Over 16 mismatch samples at code 8, f0 before trim has a sigma of 1.17 to 1.90% a corner in
the 4 MHz range and 1.74 to 2.63% in the 1 MHz range.

The main curves from run R1 are below. They are drawn by `make plots` (doc/plots.py) from the
run's results folder.

![Response at the best code at every corner, both ranges](response.png)

![f3db against code at every corner, both ranges](f3db_code.png)

![Output spectrum at tt, 200 mV pp differential at 400 kHz](thd_spectrum.png)

The tones near 10 MHz in the spectrum come from the ADC model's 10 MS/s sampling clock mixing with
the 400 kHz tone. They are not harmonics and THD does not count them.

## Trim

The production trim is a gain-ratio search over the 16 codes. It needs two sine tones and an
amplitude measurement at the tester on outp and outn, with the ADC held in track as in the AC
figures. The ADC's own samples read the high tone's gain high, so a search on them can pick a code
below the best one. Each range has its own code, so a part keeps two codes and rewrites
trim0..trim3 whenever `lowband` changes.

| Range | lowband | Low tone | High tone | Code steps at tt (run R1) |
|---|---|---|---|---|
| 4 MHz | 0 | 400 kHz | 4 MHz | 3.0% at code 1 to 5.8% at code 15 |
| 1 MHz | 1 | 100 kHz | 1 MHz | 3.3% at code 1 to 6.4% at code 15 |

1. Power the part at vdd = 1.80 V with vcm = 1.0 V, test low and `lowband` set for the range. The
   trim supply must be 1.80 V, because f0 at a fixed code moves with the supply (below).
2. For each code from 0 to 15, measure the differential gain at the low and the high tone with the
   same input amplitude. At 200 mV pp differential THD is -50.7 dBc or better at 400 kHz and
   -42.1 dBc or better at 100 kHz at every corner, so that level or less keeps the measurement
   linear.
3. Take the code whose gain at the high tone lies nearest 3 dB below its own gain at the low tone,
   the lower code on a tie, and store it as that range's code.
4. Repeat for the other range.

The trim bench runs this procedure on the 16 simulated responses at each corner. In run R1 it picks
the best code at every corner of both ranges, and the picked codes give 3.932 to 4.075 MHz and
0.977 to 0.998 MHz (rows `trim_procedure` and `trim_procedure_1m`). The trimmed f3db therefore
lands within about 3% of the range's corner before supply and temperature move it. The 1 MHz code
lies within one code of the 4 MHz code at every corner (R1: 10 and 9 at tt, 14 and 13 at ss_cold,
3 and 4 at ff_hot, 14 and 13 at ss_hot, 3 and 4 at ff_cold), but one code is 3 to 6% of f3db, so
the range's own code must be used.

At the code trimmed at 1.80 V, f0 moves as follows (run R2, E, no mismatch). Each corner trims at
its own temperature here.

| Range | Corner | Code | 1.62 V | 1.98 V | Span over 1.62 to 1.98 V |
|---|---|---|---|---|---|
| 4 MHz | tt | 10 | -0.23% | +0.22% | 0.45% |
| 4 MHz | ss_cold | 14 | -0.32% | +0.28% | 0.60% |
| 4 MHz | ff_hot | 3 | -0.18% | +0.19% | 0.37% |
| 4 MHz | ss_hot | 14 | -0.19% | +0.19% | 0.38% |
| 4 MHz | ff_cold | 4 | -0.28% | +0.27% | 0.55% |
| 1 MHz | tt | 9 | -0.38% | +0.39% | 0.77% |
| 1 MHz | ss_cold | 13 | -0.41% | +0.43% | 0.84% |
| 1 MHz | ff_hot | 4 | -0.34% | +0.35% | 0.70% |
| 1 MHz | ss_hot | 13 | -0.36% | +0.38% | 0.74% |
| 1 MHz | ff_cold | 4 | -0.43% | +0.43% | 0.86% |

The reference's output stage M2 is cascoded and its PMOS mirror legs are l=4, so the reference
itself moves less than 1.6% per volt, and f0 rises with the supply by at most 0.86% over the range.
doc/supply.md has the 1.71 and 1.89 V points and f3db at each supply.

## After one trim

A production part is trimmed once, at 27 C and 1.80 V, and then runs anywhere in 1.62 to 1.98 V
and -40 to 85 C with that code. The procedure is the one above, run at test:

1. Hold the part at 27 C and supply it at 1.80 V.
2. Run steps 1 to 4 of the trim procedure for each range and store both codes.
3. In the application, apply the stored code of the range in use. No retrim is needed over
   supply or temperature.

The `once` bench simulates this. At a corner's process and resistor and capacitor corner it runs
the procedure on 16 AC sweeps at 27 C and 1.80 V, keeps the code, and reads f3db at that code at
the four ends of supply and temperature with the same mismatch draw. Nominal readings (E, R1):

| Range | Process, R and C | Code | At test (MHz) | 1.62 V, -40 C | 1.98 V, -40 C | 1.62 V, 85 C | 1.98 V, 85 C | Limit (own) |
|---|---|---|---|---|---|---|---|---|
| 4 MHz | tt, typical | 10 | 4.075 | 4.043 | 4.071 | 4.038 | 4.062 | 3.8 to 4.2 MHz |
| 4 MHz | ss, high | 14 | 4.023 | 4.005 | 4.034 | 3.978 | 4.003 | 3.8 to 4.2 MHz |
| 4 MHz | ff, low | 3 | 3.958 | 3.904 | 3.932 | 3.932 | 3.956 | 3.8 to 4.2 MHz |
| 1 MHz | tt, typical | 9 | 0.989 | 0.973 | 0.982 | 0.974 | 0.981 | 0.95 to 1.05 MHz |
| 1 MHz | ss, high | 13 | 0.992 | 0.977 | 0.986 | 0.977 | 0.984 | 0.95 to 1.05 MHz |
| 1 MHz | ff, low | 4 | 1.005 | 0.989 | 0.998 | 0.990 | 0.997 | 0.95 to 1.05 MHz |

Over 30 fixed-seed samples at each of ss and ff (E, R5), every reading lies inside the window:

| Range | Process, R and C | Codes picked | Least f3db (MHz) | Where | Greatest f3db (MHz) | Where |
|---|---|---|---|---|---|---|
| 4 MHz | ss, high | 13 to 14 | 3.849 | 1.62 V, 85 C | 4.130 | 1.98 V, -40 C |
| 4 MHz | ff, low | 2 to 4 | 3.877 | 1.62 V, -40 C | 4.065 | 1.98 V, 85 C |
| 1 MHz | ss, high | 12 to 14 | 0.957 | 1.62 V, 85 C | 1.023 | 1.98 V, -40 C |
| 1 MHz | ff, low | 2 to 5 | 0.966 | 1.62 V, 85 C | 1.014 | 1.98 V, -40 C |

The procedure leaves a part within half a code step of the corner (1.5 to 3.2%), and supply and
temperature then move the nominal parts by -1.6 to +0.3%. In the 1 MHz range the cells' gm falls toward
-40 C against the reference, and part of R_B is an n+ diffusion resistor whose coefficient offsets
it, so f3db reads about 1.1% low at either end of the temperature range. At a fixed code and
temperature, f3db moves from 1.80 V to the supply's ends by (E, R1, rows `f3db_supply` and
`f3db_supply_1m`):

| Range | Process, R and C | -40 C, 1.62 / 1.98 V | 27 C, 1.62 / 1.98 V | 85 C, 1.62 / 1.98 V | Limit (own) |
|---|---|---|---|---|---|
| 4 MHz | tt, typical | -0.37 / +0.31% | -0.34 / +0.28% | -0.32 / +0.27% | -0.5 to +0.5% |
| 4 MHz | ss, high | -0.40 / +0.32% | -0.36 / +0.29% | -0.35 / +0.28% | -0.5 to +0.5% |
| 4 MHz | ff, low | -0.38 / +0.32% | -0.34 / +0.29% | -0.33 / +0.28% | -0.5 to +0.5% |
| 1 MHz | tt, typical | -0.47 / +0.42% | -0.43 / +0.38% | -0.39 / +0.35% | -0.5 to +0.5% |
| 1 MHz | ss, high | -0.48 / +0.43% | -0.44 / +0.39% | -0.40 / +0.36% | -0.5 to +0.5% |
| 1 MHz | ff, low | -0.49 / +0.41% | -0.39 / +0.36% | -0.40 / +0.34% | -0.5 to +0.5% |

## Power-down

An integrator turns the filter off between bursts of conversions with `pd`. While `pd` is high
every bias line and every tail of the IP is off, the start-up is stopped and `tmout` is held low
whatever `test` does, so the supply carries leakage alone. X and the outputs are not driven and
drift toward a rail, and the ADC's samples are not valid until the filter has woken.

1. Raise `pd` after the last conversion of a burst. The trim, lowband and test pins may stay as
   they are.
2. Lower `pd` at least the wake time before the first sample of the next burst: 2 us in the
   4 MHz range and 5 us in the 1 MHz range.

The wake time runs from the falling edge of `pd` until outp and outn each lie within 0.1% of their
settled values. Each output is judged on its own, with the ADC in track, and with X and the
outputs held at 0 V and then at vdd until the edge, since a part that has been off for long can
start from either rail. The bias is back within 2% of its live current before the outputs settle.

| Range | Parameter | Conditions | tt | ss_cold | ff_hot | ss_hot | ff_cold | Limit | Unit |
|---|---|---|---|---|---|---|---|---|---|
| 4 MHz | Supply current | pd high, best code | 0.37 | 0.26 | 2.79 | 1.60 | 0.37 | at most 100 (own) | nA |
| 4 MHz | tmout, highest level | pd and test high | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | at most 100 (own) | mV |
| 4 MHz | Bias settling to 2% | after pd falls | 0.879 | 1.100 | 0.794 | 0.939 | 0.953 | at most 5 (own) | us |
| 4 MHz | Wake time | outputs from 0 V / from vdd | 0.949 / 1.022 | 1.192 / 1.257 | 0.908 / 0.994 | 1.069 / 1.106 | 1.012 / 1.144 | at most 2 (own) | us |
| 1 MHz | Supply current | pd high, best code | 0.37 | 0.26 | 2.77 | 1.60 | 0.37 | at most 100 (own) | nA |
| 1 MHz | tmout, highest level | pd and test high | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | at most 100 (own) | mV |
| 1 MHz | Bias settling to 2% | after pd falls | 2.594 | 3.309 | 2.129 | 2.357 | 3.031 | at most 5 (own) | us |
| 1 MHz | Wake time | outputs from 0 V / from vdd | 2.412 / 2.761 | 3.240 / 3.595 | 2.070 / 2.494 | 2.459 / 2.631 | 2.697 / 3.344 | at most 5 (own) | us |

Every figure in this table is from run R6 (E), at each corner's best code. The wake times stated
in step 2 hold the worst corner, ss_cold, with 37% and 28% to spare. The powered-down current is the leakage of the IP's
devices at Vgs = 0. Every short PMOS whose gate sits at vdd in power-down is l=0.25, because at
l=0.15 a w=1 device alone leaks about 57 nA at ff_hot.

## Test mode

The tester reads f0 through the oscillation frequency. While test is high the outputs oscillate,
so the ADC's samples are not valid, and `tmout` stays low whenever test is low or pd is high. The procedure is
the same in both ranges, with a longer wait in the 1 MHz range.

1. Assert `test` and apply a 20 mV differential step to the inputs. `tmout` starts toggling
   20 to 33 ns after the step in the 4 MHz range and 83 to 135 ns after it in the 1 MHz range
   (`testmode.start_us`).
2. Wait 1 us (4 us in the 1 MHz range), then raise `start`. The oscillation grows for its first
   few periods, and the first 16 periods after the step read 0.39 to 0.59% fast against the
   settled frequency in the 4 MHz range (0.23 to 0.54% in the 1 MHz range). Every 16-period window
   that begins at the fourth edge (0.73 to 0.76 us after the step, 2.96 to 3.07 us in the 1 MHz
   range) or later is within 0.09% of it (0.02%). These figures are from run R1's testmode
   transients, printed by doc/plots.py. In the 1 MHz range the wait also covers the settling of
   vpt, whose current falls with I_u.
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
| test and step to toggling | 20 to 33 ns (inside the wait) | 83 to 135 ns (inside the wait) | E, R1 |
| settling wait before `start` | 1.00 us | 4.00 us | recommended |
| `start` synchroniser | 20 to 30 ns | 20 to 30 ns | counter RTL |
| first `osc` edge after arming | up to one period, 0.25 us | up to one period, 1.00 us | 1/f_osc, E, R1 |
| 16 periods | 3.84 to 3.99 us | 15.55 to 16.03 us | 16/f_osc, E, R1 |
| `osc` synchroniser to `done` | 20 to 30 ns | 20 to 30 ns | counter RTL |
| readout at 25 MHz, first sclk edge 40 ns after done | 0.63 us | 0.63 us | 15 edges of 40 ns, last bit valid 30 ns after its edge |
| **Total, test to last bit** | **at most 5.93 us** | **at most 21.72 us** | |

Without the settling wait the 4 MHz total is 4.93 us and the count reads up to 0.59% fast. The
synchroniser latencies are read from the counter's RTL.

In the testmode bench the counter runs inside the circuit's transient through d_cosim, on a
100 MHz clock from a d_source event list. `start` rises 1 us after the step in the 4 MHz range and
4 us after it in the 1 MHz range, and the count is read out at 20 MHz. It reads 385 to 399 and
1555 to 1604 over the five corners, within 0.89 counts of 16 periods of the simulated `tmout` over
the same window (run R1).

![Test mode at tt in both ranges](testmode.png)

The shaded band is the counter's window in that run, from the first to the seventeenth rising
edge of `tmout` after it is armed.
