# Bioquad

Bioquad is a fully differential gm-C anti-alias lowpass for the SAR ADC of a SKY130 microcontroller.
It is a second-order Butterworth section with its -3 dB frequency trimmed to 4 MHz by a 4-bit code,
and a test mode that turns the filter into an oscillator near f0 so that a production tester can
read it in microseconds. It runs from 1.62 to 1.98 V over -40 to 85 C, with the output common mode
at 1.0 V set from a bench reference (vcm).

The filter is the single-amplifier lowpass of Deliyannis, Sun and Fidler, *Continuous-Time Active
Filter Design*, section 8.2.2, in the gm-C form of section 8.6.1. One transconductor cell is used
four times at one current. Two of them make gm (an input cell on inp/inn and a feedback cell on
outp/outn), and two self-connected cells make the floating conductance g2 = gm/2, so Q = 1/sqrt(2)
comes from the wiring and from matching. The cell is a multi-tanh doublet (two NMOS pairs of six
units against one, leaning opposite ways), which keeps its incremental gm within a few percent
over a 100 mV differential swing. The bias is a constant-gm reference whose resistor is trimmed in
binary segments, so f0 follows 1/(R*C) and the code moves it in steps of at most 7%. Every device
of the cells is a copy of one NMOS unit or one PMOS unit at the reference's current density.

```
                 trim0..3   test
                    |        |
              +-----v--------v------+  vbn, vbt, vpt
              |      bq_bias        |------------------------------+
              +---------------------+                              |
                                                                   |
  inp  --1k--+   +-----------------------------------------------+ |
             +-->|  bq_core                                      |<+
  inn  --1k--+   |  gm: bq_ota (in) + bq_ota (fb) -> X, C1 = 5 pF |
                 |  g2: 2 x bq_ota self-connected  X <-> Y       |
                 |  bq_cmfb on X, bq_cmfb on Y, C3 = 5 pF on Y   |---+--> outp, outn
                 +-----------------------------------------------+   |    (ADC: 300 ohm,
                      | X                         | Y                |     0.5 pF)
                      +-----------+               |
                 +----v----+ +----v----+     +----v----+
                 | bq_negr | | bq_comp |     | bq_negr |
                 +---------+ +----+----+     +---------+
                                  +--> tmout
                 negr cells and comparator run in test mode only; tmout is low otherwise
```

## Results

Every figure below is from the schematic (no block is drawn yet), from the
`signoff run signoff/bioquad.toml` inside `bash .ci/run` on a clean clone of this tree, at the five
corners of `signoff/bioquad.limits.toml`. Rows at typical only, or with their own conditions, give
their single value under tt.

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| -3 dB frequency at the best code (MHz) | 3.8 to 4.2 | 4.083 | 3.999 | 4.008 | 3.891 | 4.058 |
| Best code | 1 to 14 (own row) | 9 | 14 | 1 | 13 | 2 |
| Passband peaking (dB) | at most 1 | 0 | 0 | 0 | 0 | 0 |
| DC gain (dB) | -1.0 to +0.3 | -0.410 | -0.422 | -0.412 | -0.464 | -0.398 |
| THD, 200 mV pp differential at 400 kHz (dBc) | at most -38 | -61.4 | -55.7 | -59.4 | -66.2 | -52.5 |
| 16 MHz rejection against 0.5 MHz from power-up (dB) | at least 20 | 23.59 | 23.93 | 23.82 | 24.40 | 23.56 |
| Test mode, step to toggling (us) | at most 20 | 0.113 | 0.127 | 0.106 | 0.093 | 0.151 |
| Test mode, frequency against f3db (%) | within 10 | -5.6 | -6.0 | -5.3 | -6.6 | -4.4 |
| X CM loop phase margin, test low (deg) | at least 45 | 65.7 | 69.0 | 63.8 | 68.5 | 63.6 |
| Y CM loop phase margin, test low (deg) | at least 45 | 84.6 | 92.9 | 78.9 | 88.9 | 80.8 |
| Bias settling after a 1 us ramp (us) | at most 5 | 0 | 0.111 | 0 | 0.056 | 0 |
| Output offset, sigma of 30 samples (mV) | at most 8 | 3.14 | | | | |
| Supply power, code 8 (mW) | at most 0.6 | 0.375 | | | | |

The 100 us ramp settles before the ramp ends at every corner (0 us). With test mode on, the phase
margins stay within 2 degrees of the figures above, and the X and Y common modes move by at most
7.1 and 4.0 mV. At tt and ss_cold an input common mode of 0.95 or 1.10 V moves f3db by less than
0.1%. Every locked row that has a bench is met. The rows of the model, the counter and its flow
stand in `signoff/pending` with the other open items (the core layout and its fault, the model and
logic faults, the runs at the crossings of the ranges, and the datasheet). doc/design_notes.rst
keeps each design failure with its cause and fix, and doc/design_review.rst the review of the
plan.

## Benches

Inputs come from a 1 kohm source per side around the input common mode. Each output drives the
ADC model: a 300 ohm sampling switch into a 0.5 pF MIM capacitor, reset to vcm while it holds.
The switch is an ngspice voltage-controlled switch, an ideal element that stands for the ADC's own
switch outside the IP; the source resistors are ideal resistors for the same reason. AC benches
hold the ADC in track, and transient benches sample at 10 MS/s with 1 ns edges. The trim and test
pins are driven as static levels through 1 kohm.

## Use

Two commands cover normal work:

```
make main-tt        # the whole circuit from power-up at tt, printing the rejection figure
bash .ci/run        # installs what is needed, runs the unit tests, then signoff on every configuration
```

`make bench BENCH=trim CORNER=ss_cold` runs any one bench at one corner.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It runs
the benches of `signoff/bioquad.toml` at every corner, with fixed-seed mismatch where a row asks,
and holds each figure to the locked limits in `signoff/bioquad.limits.toml`, which is an unchanged
copy of the specification's locked file. Only a last line of SIGNOFF PASS is signed off. While
items stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Files

| Path | Contents |
|---|---|
| `cells/` | hand-written SPICE, one block a file: bq_ota, bq_cmfb, bq_bias, bq_negr, bq_comp, bq_core, bioquad |
| `benches/` | plain ngspice decks (offset, power, stab, startup, bias, negr, comp), the shared fixture and the ADC load |
| `bioquad/` | the command benches (trim, main, thd, testmode) and the measurement code |
| `tests/` | unit tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
