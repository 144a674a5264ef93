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

Every figure below is from the schematic (no block is drawn yet), from one run of
`signoff run signoff/bioquad.toml` on this tree, at the five corners of
`signoff/bioquad.limits.toml` (tt, ss_cold, ff_hot, ss_hot, ff_cold). Worst is the worst corner
against the limit.

| Figure | Limit | Worst (corner) | Range over corners | Status |
|---|---|---|---|---|
| -3 dB frequency at the best code | 3.8 to 4.2 MHz | 3.898 MHz (ss_hot) | 3.898 to 4.049 MHz | met |
| Passband peaking | at most 1 dB | 0 dB | 0 dB | met |
| DC gain | -1.0 to +0.3 dB | -0.327 dB (ss_hot) | -0.327 to -0.253 dB | met |
| Output offset, sigma of 30 samples at tt | at most 8 mV | 3.24 mV | | met |
| THD, 200 mV pp differential at 400 kHz | at most -38 dBc | -28.1 dBc (ff_cold) | -35.8 to -28.1 dBc | missed |
| Test mode, step to toggling | at most 20 us | 0.049 us (ff_cold) | 0.030 to 0.049 us | met |
| Test mode, frequency against f3db | within 10% | -19.2% (ss_cold) | -19.2 to -16.3% | missed |
| Supply power, tt, code 8 | at most 0.6 mW | 0.327 mW | | met |
| 16 MHz rejection against 0.5 MHz from power-up | at least 20 dB | 24.50 dB (ff_hot) | 24.50 to 25.03 dB | met |
| CM loop phase margin, X and Y, test low and high | at least 45 deg | 117.7 deg (X, ff_cold) | 117.7 to 131.9 deg | met |
| Bias start-up after 1 us and 100 us ramps | at most 5 us | 0.076 us (ss_cold) | 0 to 0.076 us | met |

The two misses share one cause, the compression of the transconductor cells at the 100 mV
differential peak, and stand in `signoff/pending` with the other open items: the Python model,
the counter and its flow, and the core layout. doc/design_notes.rst keeps each design failure with
its cause and fix, and doc/design_review.rst the review of the plan.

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
