# Bioquad

Bioquad is a fully differential gm-C anti-alias lowpass for the SAR ADC of a SKY130 microcontroller.
It is a second-order Butterworth section with its -3 dB frequency trimmed to 4 MHz by a 4-bit code,
or to 1 MHz with the static `lowband` pin high, and a test mode that turns the filter into an oscillator near f0 so that a production tester can
read it in microseconds. It runs from 1.62 to 1.98 V over -40 to 85 C, with the output common mode
at 1.0 V set from a bench reference (vcm).

The filter is the single-amplifier lowpass of Deliyannis, Sun and Fidler, *Continuous-Time Active
Filter Design*, section 8.2.2, in the gm-C form of section 8.6.1. One transconductor cell is used
four times at one current. Two of them make gm (an input cell on inp/inn and a feedback cell on
outp/outn), and two self-connected cells make the floating conductance g2 = gm/2, so Q = 1/sqrt(2)
comes from the wiring and from matching. The cell is a multi-tanh doublet (two NMOS pairs of six
units against one, leaning opposite ways), which keeps its incremental gm within a few percent
over a 100 mV differential swing. The bias is a constant-gm reference whose resistor is trimmed in
binary segments, so f0 follows 1/(R*C) and the code moves it in steps of at most 7%. The 1 MHz
range adds a second string R_B in series, 3.5 times R_A segment for segment and
switched by the same code pins, which a band switch shorts in the 4 MHz range. Each R_B segment is
part poly unit and part n+ diffusion, whose larger temperature coefficient holds the 1 MHz
range's f3db over temperature after one trim. C1 and C3 stay
fixed, so every current falls about five times and the node impedances scale together. Every main
device of the cells is a copy of one NMOS pair unit, one NMOS tail unit biased from its own diode
units, or one PMOS unit, and the lone side of each doublet pair is two series stacks of l=1
devices at 4.5 times a pair unit's gate area, for matching. The test-mode boost is a 7/12 copy of
the doublet at the same density. The reference (three units against 48, with long PMOS
mirror legs) holds f0 before trim to a sigma of 1.17 to 1.90% a corner in the 4 MHz range and
1.74 to 2.63% in the 1 MHz range (16 mismatch samples at code 8, extracted core, `make
model-records` on commit 59c7f1d), and every mismatch sample trims into the 5% window in both ranges. The
reference's large side M2 is cascoded, so a part trimmed once at 27 C and 1.80 V holds f3db
within 0.5% over the supply range at a fixed code.

The core (the four cells, both CMFB amplifiers and the filter capacitors) is drawn by
`layout/bq_core.py`, and every row below that names it simulates its extraction. The datasheet
(doc/datasheet.md) gives the pins, the characteristics at every corner, the trim procedure and the
test-mode timing.

![Core layout](doc/bq_core_layout.png)

```
              trim0..3 lowband test pd
                    |     |     |    |
              +-----v-----v-----v----v--+  vbn, vbt, vpt
              |      bq_bias            |--------------------------+
              +-------------------------+  ten (test and not pd)   |
                                                                   |
  inp  --1k--+   +-----------------------------------------------+ |
             +-->|  bq_core (drawn)                              |<+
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
                 negr cells, the feedback cell's boost and the comparator run in test mode only;
                 tmout is low otherwise, and pd high turns every bias line and tail off
```

## Test mode and the counter

With `test` high, two negative-conductance cells drive X and Y to about -g2, the feedback cell's
boost raises its gm to 1.58 gm, and the filter oscillates near f0. The comparator squares X into
`tmout`, and the reciprocal counter `bq_counter` (`rtl/bq_counter.sv`) times it for the tester.
It counts the 100 MHz clock from the first to the seventeenth rising edge of `tmout` after a rising
edge of `start`, which is 16 whole periods (about 390 counts at 4.1 MHz and 1550 at 1.03 MHz). `tmout`, `start` and
`sclk` each pass a two-flop synchroniser, and the release of `rst_n` is synchronised the same way.
If 16 periods have not arrived 65,535 cycles after `start`, `done` and `timeout` rise and the count
reads 65535. When `done` rises the count is loaded into a shift register and `sdo` shows bit 15,
and each rising edge of `sclk` (up to 25 MHz) shifts out the next bit within 30 ns. Before `done`,
`sclk` is ignored and `sdo` stays low.

- The self-checking testbench (`rtl/bq_counter_tb.sv`) runs a square-wave oscillator model at 0.9,
  1, 1.1, 3.6, 3.7, 3.9, 4, 4.17 and 4.4 MHz and at several phases against the clock, a dead or stuck and a
  too-slow oscillator, a readout while counting, a restart while counting and after a time-out, and
  a reset in the middle of a count. Every count is read out serially and must lie within one count
  of 16 periods over 10 ns.
- The reset test (`rtl/bq_counter_reset_tb.sv`) asserts reset with the inputs at 0, 1, x or z,
  with the clock running and stopped, and counts unknown outputs.
- `python3 -m bioquad.counter` runs both in Icarus. `python3 -m bioquad.flow` runs the stock
  OpenROAD flow on sky130hd at 100 MHz with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners
  and a 5% derate, then times 6_final.odb with its extracted parasitics, one corner at a time.
- In the testmode bench the counter runs inside ngspice through d_cosim (Icarus, one input and one
  output vector, `benches/counter_cosim.sv`). Its clock (100 MHz), rst_n, start and sclk are the
  tester's digital signals and come from a d_source event list, while `tmout` reaches it through an
  adc_bridge at vdd/2. It is started 1 us after the step in the 4 MHz range and 4 us after it in the
  1 MHz range, read out at 20 MHz, and its count is held to within one count of 16 periods of the
  simulated `tmout` over the same window.

## Model

The model (`bioquad/model.py`) is the nonideal biquad of Deliyannis, Sun and Fidler, section 8.5.
Each cell is a transconductance with an excess-phase delay (the phase form of the macro-model), and
each node has its own conductance and capacitance, with the 1 kohm source and the ADC load outside
them. The `model` bench takes these figures from block benches of the whole circuit at the best
code. X and Y are held differentially by 0 V sources on their flattened node names, so the
common-mode loops keep their operating point. Three AC runs, each driving one node, give the
y-parameters, and the cells are fitted to them between 0.25 and 2 times f0. Each fitted delay is a
net phase and includes the capacitance that feeds past the cell, so the feedback and g2 cells show
a small lead. The bench also takes the DC short-circuit currents for the offset and .noise of the
held nodes for the noise, which is an estimate from .noise integrated by the model from 1 kHz to
10 MHz. The model is held to the extracted core at the same corner and code on f0 (locked rows
model_f0 and model_f0_1m) and on its Q (own rows model_q and model_q_1m, the 0.68 to 0.72 budget),
in both ranges. The ADC in track is fitted as its 300 ohm switch in series with the capacitor and
the hold switch's off conductance across it, which matters near 1 MHz. The design-formula code gives
g2 = 88.86 uS and gm = 177.72 uS for 4 MHz, Q = 1/sqrt(2) and C = 5 pF, and its tests are shown to
fail on a copy with Q and 1/(2Q) swapped (`tests/planted/design_q_swapped.patch`).

`make model-records` writes the longer records to doc/records/: every code at every corner, THD
against amplitude from a large-signal form of the model (cubic splines through DC sweeps of each
cell with the other nodes held), and f0 before trim over mismatch (16 samples of the block benches
a corner, then 10,000 draws on the model).

## Results

Every figure below is from the `signoff run` of both configurations inside `bash .ci/run` on a
clean clone of commit 57cdca5, at the corners of the locked limits files, and the run of commit
005bc53 gave the same value for every figure. Those runs took the power-down figures at code 8;
the two power-down rows below are from the pd bench at each corner's best code (`signoff sim
signoff/bioquad.toml pd --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0 --at
band_mhz=4,1` on the same circuit), which CI runs now. Rows marked extracted
simulate Magic's extraction of the drawn core (C only) with the bias, the negative-conductance
cells and the comparator on the schematic. Rows marked schematic simulate schematics alone, and
rows marked model come from the model fitted to the extracted core. Rows at typical only give
their single value under tt, and mismatch rows give the range of 30 fixed-seed samples. The rows
of a part trimmed once give, under tt, ss_cold and ff_hot, that process with its resistor and
capacitor corner read at 1.62 and 1.98 V and at -40 and 85 C.

### 4 MHz range

| Figure | Netlist | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| -3 dB frequency at the best code (MHz) | extracted | 3.8 to 4.2 | 4.075 | 4.005 | 3.956 | 3.978 | 3.932 |
| Best code | extracted | 1 to 14 (own row) | 10 | 14 | 3 | 14 | 3 |
| -3 dB frequency, 30 samples (MHz) | extracted | 3.8 to 4.2 |  | 3.894 to 4.099 | 3.938 to 4.065 | 3.895 to 4.071 | 3.945 to 4.071 |
| -3 dB frequency after one trim at 27 C and 1.80 V, ends of supply and temperature (MHz) | extracted | 3.8 to 4.2 (own row) | 4.038 to 4.071 | 3.978 to 4.034 | 3.904 to 3.956 |  |  |
| f3db at 1.62 / 1.98 V against 1.80 V, same code and temperature (%) | extracted | -0.5 to +0.5 (own row) | -0.37 to +0.31 | -0.40 to +0.32 | -0.38 to +0.32 |  |  |
| Passband peaking (dB) | extracted | at most 1 | 0 | 0 | 0 | 0 | 0 |
| DC gain (dB) | extracted | -1.0 to +0.3 | -0.364 | -0.364 | -0.368 | -0.425 | -0.347 |
| DC gain, 30 samples (dB) | extracted | -1.0 to +0.3 (own row) | -0.55 to -0.15 | -0.58 to -0.11 | -0.53 to -0.17 | -0.57 to -0.25 | -0.58 to -0.07 |
| THD, 200 mV pp differential at 400 kHz (dBc) | extracted | at most -38 | -59.5 | -51.7 | -65.8 | -63.6 | -50.7 |
| 16 MHz rejection against 0.5 MHz from power-up (dB) | extracted | at least 20 | 22.87 | 23.21 | 23.31 | 23.24 | 23.47 |
| Model f0 against the transistors (%) | model | -3 to +3 | +0.039 | +0.040 | +0.041 | +0.039 | +0.041 |
| Model Q | model | 0.68 to 0.72 (own row) | 0.686 | 0.688 | 0.685 | 0.685 | 0.686 |
| Output noise to 10 MHz, estimate from .noise (uVrms) | model | at most 300 (stretch) | 131.4 | 110.4 | 150.6 | 139.0 | 119.4 |
| Test mode, step to toggling (us) | extracted | at most 20 | 0.024 | 0.029 | 0.023 | 0.020 | 0.033 |
| Test mode, frequency against f0 (%) | extracted | within 10 | -1.12 | -1.92 | -0.73 | -1.54 | -1.21 |
| Counter count through d_cosim, less 16 periods of tmout | extracted | within 1 (own row) | +0.62 | -0.14 | +0.41 | -0.89 | +0.30 |
| X CM loop phase margin, worse of codes 0 and 15, test low / high (deg) | extracted | at least 45 (60, own rows) | 69.1 / 70.1 | 73.4 / 74.5 | 66.3 / 67.3 | 72.8 / 73.9 | 65.9 / 66.8 |
| Y CM loop phase margin, worse of codes 0 and 15, test low / high (deg) | extracted | at least 45 | 86.0 / 87.3 | 94.1 / 95.6 | 80.2 / 81.2 | 90.9 / 92.3 | 81.9 / 83.1 |
| Supply current with pd high (nA) | extracted | at most 100 (own row) | 0.37 | 0.26 | 2.79 | 1.60 | 0.37 |
| Bias settling after pd falls / wake time of the outputs to 0.1% (us) | extracted | at most 5 / at most 2 (own rows) | 0.88 / 1.02 | 1.10 / 1.26 | 0.79 / 0.99 | 0.94 / 1.11 | 0.95 / 1.14 |
| Least tail headroom in the oscillation / at turn-on (mV) | schematic | at least 50 (own rows) | 205 / 109 | 159 / 69 | 241 / 141 | 165 / 65 | 228 / 144 |
| Bias settling after a 1 us ramp (us) | schematic | at most 5 | 0.47 | 0.76 | 0.30 | 0.66 | 0.33 |
| Unit current at code 8 (uA) | schematic | 1.5 to 5 (own row) | 2.94 | 2.13 | 3.98 | 2.97 | 2.88 |
| Negative conductance over g2 | schematic | 1.10 to 1.25 (own row) | 1.199 | 1.174 | 1.223 | 1.201 | 1.193 |
| Output offset, sigma of 30 samples (mV) | extracted | at most 8 | 2.33 | | | | |
| Supply current, code 8 (uA) | extracted | at most 230 (own row) | 228.4 | | | | |
| Supply power, code 8 (mW) | extracted | at most 0.6 | 0.411 | | | | |
| Core f3db at its best code, core.toml (MHz) | extracted | 3.8 to 4.2 | 4.075 | 4.005 | 3.956 | | |

### 1 MHz range

| Figure | Netlist | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| -3 dB frequency at the best code (MHz) | extracted | 0.95 to 1.05 | 0.989 | 0.977 | 0.997 | 0.977 | 0.998 |
| Best code | extracted | 1 to 14 (own row) | 9 | 13 | 4 | 13 | 4 |
| -3 dB frequency, 30 samples (MHz) | extracted | 0.95 to 1.05 |  |  |  | 0.973 to 1.029 | 0.981 to 1.018 |
| -3 dB frequency after one trim at 27 C and 1.80 V, ends of supply and temperature (MHz) | extracted | 0.95 to 1.05 (own row) | 0.973 to 0.982 | 0.977 to 0.986 | 0.989 to 0.998 |  |  |
| f3db at 1.62 / 1.98 V against 1.80 V, same code and temperature (%) | extracted | -0.5 to +0.5 (own row) | -0.47 to +0.42 | -0.48 to +0.43 | -0.49 to +0.41 |  |  |
| Passband peaking (dB) | extracted | at most 1 | 0 | 0 | 0 | 0 | 0 |
| DC gain (dB) | extracted | -1.0 to +0.3 | -0.359 | -0.342 | -0.377 | -0.378 | -0.361 |
| DC gain, 30 samples (dB) | extracted | -1.0 to +0.3 (own row) |  |  |  | -0.59 to -0.12 | -0.66 to -0.00 |
| THD, 200 mV pp differential at 100 kHz (dBc) | extracted | at most -38 | -49.9 | -42.8 | -54.1 | -55.1 | -42.1 |
| 4 MHz rejection against 125 kHz from power-up (dB) | extracted | at least 20 | 23.21 | 23.47 | 23.01 | 23.39 | 23.08 |
| Model f0 against the transistors (%) | model | -3 to +3 | +0.010 | +0.011 | +0.009 | +0.011 | +0.008 |
| Model Q | model | 0.68 to 0.72 (own row) | 0.684 | 0.686 | 0.682 | 0.684 | 0.683 |
| Output noise to 10 MHz, estimate from .noise (uVrms) | model | at most 300 (stretch) | 122.1 | 104.6 | 139.0 | 129.1 | 112.3 |
| Test mode, step to toggling (us) | extracted | at most 20 | 0.104 | 0.124 | 0.090 | 0.083 | 0.135 |
| Test mode, frequency against f0 (%) | extracted | within 10 | -0.54 | -1.20 | -0.76 | -1.12 | -0.53 |
| Counter count through d_cosim, less 16 periods of tmout | extracted | within 1 (own row) | +0.89 | +0.70 | +0.18 | -0.11 | +0.01 |
| X CM loop phase margin, worse of codes 0 and 15, test low / high (deg) | extracted | at least 45 (60, own rows) | 70.5 / 71.2 | 75.5 / 76.4 | 66.7 / 67.3 | 74.6 / 75.4 | 66.3 / 66.9 |
| Y CM loop phase margin, worse of codes 0 and 15, test low / high (deg) | extracted | at least 45 | 89.8 / 90.6 | 97.5 / 98.5 | 84.5 / 85.4 | 93.6 / 94.5 | 86.4 / 87.0 |
| Supply current with pd high (nA) | extracted | at most 100 (own row) | 0.37 | 0.26 | 2.77 | 1.60 | 0.37 |
| Bias settling after pd falls / wake time of the outputs to 0.1% (us) | extracted | at most 5 / at most 5 (own rows) | 2.59 / 2.76 | 3.31 / 3.60 | 2.13 / 2.49 | 2.36 / 2.63 | 3.03 / 3.34 |
| Least tail headroom in the oscillation / at turn-on (mV) | schematic | at least 50 (own rows) | 308 / 238 | 248 / 187 | 357 / 284 | 299 / 226 | 304 / 247 |
| Bias settling after a 1 us ramp (us) | schematic | at most 5 | 1.43 | 2.08 | 1.13 | 1.70 | 1.24 |
| Unit current at code 8 (uA) | schematic | 0.3 to 1.25 (own row) | 0.597 | 0.447 | 0.767 | 0.611 | 0.570 |
| Negative conductance over g2 | schematic | 1.10 to 1.25 (own row) | 1.217 | 1.192 | 1.230 | 1.224 | 1.202 |
| Supply current, code 8 (uA) | extracted | at most 60 (own row) | 46.56 | | | | |

The 30 samples at tt of the DC gain (own row `dc_gain_mismatch`, -0.55 to -0.15 dB) and of the
test-mode frequency against each sample's f0 (own row `testmode_freq_mismatch`, -2.17 to -0.08%)
run in CI. `make mismatch` also sweeps test mode at ss_cold, and doc/records/mismatch.md keeps
its run. The 30 samples of a part trimmed once at ss_cold and ff_hot in both ranges are in
doc/records/once.md (`make once-record`), and f0 against supply at every corner of both ranges is
in doc/supply.md (`make supply`).

The counter and its flow run once, at no simulated corner. Its self-checking testbench reports
0 failures and its reset test 0 unknown outputs. The stock OpenROAD flow routes it with 0
violations in 433 cells, with a worst setup slack of +1.777 ns at the slow corner and a worst hold
slack of +0.098 ns at the fast corner, both with the 5% derate.

The 100 us ramp settles before the ramp ends at every corner of both ranges (0 us), the start-up's
kick current is at most 0.0003% of I_u once the core runs, and a lowband step from 0 to 1 and back
while powered settles in 0.97 to 1.17 us. The band switch takes 0.05 to 0.10% of R_min and the
trim switches 0.20 to 0.39%. In test mode the X and Y common modes move by at most 5.8 mV, and X
and Y together give 2.24 to 2.40 times g2 with 30 mV held on Y (schematic). The comparator's
hysteresis is 3.3 to 9.6 mV in the 4 MHz range and 6.3 to 11.8 mV in the 1 MHz range, and it gives
20 edges for a 25 mV sine at f_c at every corner of both ranges. At tt and ss_cold an input common
mode of 0.95 or 1.10 V moves f3db by less than 0.01%. f0 sits 3.1 to 3.9% above f3db on the
extracted core in both ranges, with Q of 0.682 to 0.687. The counter reads 385 to 399 counts in
the 4 MHz range and 1555 to 1604 in the 1 MHz range. With pd high the tmout pin stays at 0 V with
test high at every corner.

The drawn core measures 285.1 by 134.6 um (38,355 um2) and passes DRC in KLayout and Magic with no
error and LVS with a unique match. Extraction adds 95.7 fF (xp), 99.2 fF (xn), 92.9 fF (outp) and
95.4 fF (outn) of wiring on the filter nodes, within the budget of 100 fF a node, 20 fF between X
and Y and 5 fF between p and n. The X common-mode loop's margin rises with the code at every step,
and its least over all 16 codes at ff_hot in the 1 MHz range is 66.7 degrees at code 0
(`make stab-codes`, doc/design_notes.rst). CROSSINGS_SENTENCE

Every row of both limits files and every own row in CI is met. The open items in
`signoff/pending` are the parts of the plan not built yet: the bias, the negative-conductance
cell, the comparator and the top are not drawn. The least margins are the supply shift at ff_hot
in the 1 MHz range at -40 C and 1.62 V (-0.49 against -0.5%), the model's Q at ff_hot in the
1 MHz range (0.682 against 0.68), the wiring on xn (99.2 against 100 fF) and the supply current
at tt (228.4 against 230 uA). doc/design_notes.rst keeps each design failure with its cause and
fix, and doc/design_review.rst the reviews of the plan.

## Benches

Every bench reads the range from `band_mhz` (4 or 1, `SIGNOFF_BAND_MHZ` for the Python benches),
drives `lowband` to match, and scales its frequencies and times by band_mhz/4. A missing or other
value stops the bench. Inputs come from a 1 kohm source per side around the input common mode. Each output drives the
ADC model: a 300 ohm sampling switch into a 0.5 pF MIM capacitor, reset to vcm while it holds.
Each switch is a behavioural conductance that its control sets smoothly (300 ohm on, 1 Gohm off),
an ideal element that stands for the ADC's own switch outside the IP, and the source resistors are
ideal resistors for the same reason. ngspice's own `sw` element would stay open in AC analysis,
so a unit test holds the load to 0.5 pF behind 300 ohm in track. AC benches hold the ADC in track,
and transient benches sample at 10 MS/s with 1 ns edges. The trim, lowband and test pins are driven as
static levels through 1 kohm.

The trim bench sweeps the 16 codes (each set by altering the trim drivers, without re-reading the
netlist) and reports the best code's f3db, peaking and DC gain, and f0 (where the differential
phase passes -90 degrees, from a second sweep of 0.05% steps around it) with Q. A mismatch sample
leaves out f0 and Q, which no row reads there. A bench that needs only the best code finds it in
its own run by bisection: f3db rises with the code, so halving the 16 codes in one ngspice
session, driven from Python in pipe mode, sweeps four or five codes and picks the code that the
full sweep would pick. A swept code whose f3db does not rise over a lower one's stops the bench.
The test-mode bench finds the best code so, asserts test with a 20 mV differential step, and
compares the oscillation with that code's f0. It fails a run whose swing on X decays by more than
10% per 32 periods over the counted window, and it runs the counter through d_cosim as above. The
30 mismatch samples of test mode at tt (row `testmode_freq_mismatch`) use the bench
`testmode_mismatch`, the same run without the counter, since mismatch does not reach the logic. The negr and comp block benches bias
their cell from bq_bias at the corner's best code and feed it through 1 kohm per side. The counter
and flow benches run once (no corner bears on them), and the model bench is described above.

The stab deck opens each common-mode loop at its load line (double injection) at codes 0 and 15,
the ends that bound every code, and prints the worse margin of each loop with its loop gain at
1 kHz. The pd bench finds the best code by bisection, runs the whole IP there with the ADC load
from pd high (with test high, for tmout), then lowers pd with X and the outputs held at 0 V and
then at vdd until the edge. It prints the
powered-down supply current averaged over a transient, tmout's highest level, the bias's settling
to 2% and the wake time of each output to 0.1%.

The once bench stands for a part trimmed once at test. It sweeps the 16 codes at the corner's own
process, resistor and capacitor corner but at 27 C and 1.80 V, picks the production procedure's
code there, and reads f3db at that code at the run's supply and temperature, and again at 1.80 V
and the run's temperature for the supply shift at a fixed code. The trim deck has a
header of its own, signoff's header with the temperature line and the supply line replaced, and the
bench stops when either line is missing from the header or appears in it twice. Each deck prints
the supply of its operating point and the temperature of the input resistor, and a run whose values
differ from the ones asked for fails. Every deck holds the same circuit under the same
`.option seed`, so a mismatch sample is trimmed and read on the same draw. The once bench sweeps
all 16 codes, since the production procedure reads the gains of every code.

Every bench that lists bq_core simulates signoff's extraction of it. The Python benches include a
schematic from `cells/` only where signoff's netlist does not define that cell, and stop if any
subcircuit is defined twice. The one exception is `headroom`, which probes the tails' Vds and
Vdsat by device name and so runs the schematic core (the extraction is flat and renumbered).

## Use

Two commands cover normal work:

```
make main-tt        # builds the environment and the core, then the whole circuit from power-up at tt
bash .ci/run        # installs what is needed, runs the unit tests, then signoff on every configuration
```

On a clean clone with an empty HOME, `bash .ci/run` took 15.8 minutes on 8 cores for commit
005bc53: about 40 s for the environment, the unit tests and the layout, 13.9 minutes for the spec
rows of signoff/bioquad.toml, 1.1 minutes for its planted faults and a quarter of a minute for
signoff/core.toml. The run of commit 57cdca5, the same circuit and benches with the X loop's
budget rows on runs of their own, took 16.6 minutes and gave the same value for every figure.
Commit c471dcb, whose pd bench bisects to the best code where 005bc53 ran it at code 8, took 17.6
minutes, and only the pd figures changed.
Commit dcf8e73 took 12.4 minutes on this host, before the own searches, the typical mismatch
samples in CI, the power-down bench and the stab deck at two codes, and the CI of
older commits took 26.5 to 33.1 minutes on another 8-core host against 10.6 minutes here, so the
time depends on the host more than on the work. The slower host was not run for this commit. Each
bench's share in the run of 005bc53, summed over its runs from the run folders' file times (so a
minute here is a minute of one core), was:

| Bench | Runs | 4 MHz range (min) | 1 MHz range (min) | Both (min) |
|---|---|---|---|---|
| trim | 224 | 24.6 | 10.4 | 35.1 |
| testmode_mismatch | 30 | 13.7 | 0.0 | 13.7 |
| testmode | 10 | 4.3 | 7.1 | 11.3 |
| main | 10 | 3.9 | 3.9 | 7.8 |
| comp | 10 | 2.7 | 4.9 | 7.6 |
| once | 36 | 3.7 | 3.5 | 7.2 |
| thd | 10 | 3.3 | 3.8 | 7.1 |
| headroom | 10 | 2.1 | 2.0 | 4.2 |
| offset | 30 | 2.7 | 0.0 | 2.7 |
| startup | 20 | 1.3 | 1.3 | 2.6 |
| model | 10 | 1.0 | 1.0 | 2.1 |
| stab | 20 | 0.9 | 0.9 | 1.8 |
| pd | 10 | 0.9 | 0.8 | 1.7 |
| flow | 1 | 1.6 | 0.0 | 1.6 |
| bias | 10 | 0.7 | 0.7 | 1.4 |
| bandstep | 5 | 0.9 | 0.0 | 0.9 |
| negr | 10 | 0.3 | 0.3 | 0.7 |
| power | 2 | 0.2 | 0.2 | 0.4 |
| counter | 1 | 0.0 | 0.0 | 0.0 |

`make bench BENCH=trim CORNER=ss_cold` runs any one bench at one corner, `make layout` writes
build/gds/bq_core.gds, and `make layout-png` redraws doc/bq_core_layout.png from it. Longer runs
outside CI each write their record into doc/:

| Target | Record |
|---|---|
| `make crossings` | each block's shortest bench at five crossings of the ranges, doc/crossings.md |
| `make mismatch` | the 30 samples at tt of our own rows dc_gain_mismatch and testmode_freq_mismatch (which CI also runs), and 30 samples of test mode at ss_cold, doc/records/mismatch.md |
| `make supply` | f0 against supply at the code trimmed at 1.80 V, doc/supply.md |
| `make once-record` | f3db of 30 samples at ss_cold and ff_hot in both ranges, each trimmed once at 27 C and 1.80 V and read at the four ends of supply and temperature, doc/records/once.md |
| `make model-records` | the model over every code, THD against amplitude and f0 over mismatch, in both ranges, doc/records/ |
| `make stab-codes` | both common-mode loops at each of the 16 codes at ff_hot in the 1 MHz range, printed (doc/design_notes.rst keeps the run) |
| `make plots RESULTS=... RUN=...` | the datasheet's curves from a results folder of `signoff run` |
| `make counter`, `make flow` | the counter's Icarus benches and its OpenROAD flow alone |

The make targets and `.ci/run` build the same Python environment in build/venv (numpy, scipy,
matplotlib, pytest and klayout from PyPI). `.ci/run` also installs make, patch and python3-venv
where they are missing, and stops at once if ngspice, signoff, Icarus, Yosys, OpenROAD, KLayout,
the PDK or OpenROAD-flow-scripts are not on the machine.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). Two
configurations are signed off:

- `signoff/bioquad.toml` (kind models) runs the benches at every corner of the locked
  `signoff/bioquad.limits.toml`, with fixed-seed mismatch where a row asks, and holds each figure
  to its limit. The drawn core is extracted for every row that simulates it.
- `signoff/core.toml` (kind analog) holds the drawn core to zero DRC errors in KLayout and Magic,
  an LVS match and its locked row (f3db of the extracted core at its best code, with the bias on
  the schematic), and holds the extracted wiring of the filter nodes to its budget.

The limits files in signoff/ are unchanged copies of the specification's locked files, among
them those of the bias, the negative-conductance cell and the comparator, which no configuration
includes until those blocks are drawn. Only a last line of SIGNOFF PASS is signed off, and both
configurations end in it in the CI run of commit 57cdca5. A pending row that names a signoff item
turns the verdict into SIGNOFF OPEN. The rows that stand in `signoff/pending` are the project's
own and name no signoff item: the blocks and the top not yet drawn. CI prints them at its end.

Six planted faults, each a patch that signoff applies to a copy, must turn a passing row into a
failing one:

| Patch | Slip | Caught by |
|---|---|---|
| `feedback_bias_lines_swapped.patch` | the feedback cell's test-mode bias lines swapped, in the schematic and the layout | dc_gain |
| `g2_boost_tail_on_vbn.patch` | both g2 cells' boost tail gates on vbn instead of vss, in the schematic and the layout | model_q, on the model |
| `layout_doublet_gate.patch` | the lone side of one doublet pair drawn with its gates on the wrong input | lvs (core.toml) |
| `counter_fifteen_periods.patch` | the counter stops at the sixteenth edge, so it times 15 periods | counter_bench |
| `rb_segments_single_units.patch` | R_B's bit segments drawn with single resistor units instead of stacks worth seven units | f3db_1m, at the fast corners |
| `startup_pullup_free_in_pd.patch` | the start-up's pull-up gates left on vss, so the pull-up runs in power-down | pd_current_1m |

## Files

| Path | Contents |
|---|---|
| `cells/` | SPICE, one block a file: bq_ota, bq_cmfb, bq_bias, bq_negr, bq_comp, bq_core, bioquad, and bioquad_loops (the top with the loop lines as ports, for the stability bench) |
| `rtl/` | the counter bq_counter, its self-checking testbench and its reset test |
| `flow/` | the counter's OpenROAD-flow-scripts configuration and constraints |
| `layout/` | the drawing helpers (`draw.py`), the core's drawing script, the PNG script and the wiring measurement |
| `benches/` | plain ngspice decks (offset, power, stab with its fixture `loops.spice`, startup, bandstep, pd, bias, negr, comp), the bias lines' gate load (`filter_load.spice`), the shared fixture, the range's parameters (`band.spice`), the ADC load, the counter's d_cosim wrapper, the deck of the reference's branches against supply (`supply_branches.sp`, run from benches/supply.toml), and the configurations of the records outside CI (crossings, mismatch, supply, once, model records, the loops at every code) with their table scripts |
| `bioquad/` | the command benches (trim, once, main, thd, testmode, headroom, negr, comp, model, counter, flow, supply), the ranges (`band.py`), the model and the measurement code |
| `tests/` | unit tests, test inputs in `tests/cases/` (with `rc.sp`, the ngspice deck that wrote `rc_ac.txt` and `rc_tran.txt`), planted faults in `tests/faults/` and the planted patch of the model's tests in `tests/planted/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its plots and their script (`plots.py`), design review, design notes, the records of the longer runs and the layout picture |
