Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand, recomputed the budgets and reported only faults they could show. Every fix below is
in the plan and in the circuit, and no limit was eased. The last column names the bench or row
that covers each case.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot the res_high_po sheet is 13.8% high and rises 514 ppm/K, so R*C is 1.31 of tt. A
       current trim (gm proportional to I^0.7) with code 8 set for a bare 5 pF reaches only 3.5 to
       3.7 MHz at code 15.
     - serious
     - Trim the constant-gm resistor in binary segments, every cell device at the reference's
       current density, R from R_min to 2.0*R_min in steps of at most 7%, code 8 centred on the
       loaded tt response.
     - ``trim`` at every corner (best_code, f3db at codes 0 and 15), row ``best_code``
   * - R2
     - With 50% negative-conductance margin the g2 cells compress as the oscillation grows and the
       test-mode frequency falls about 10% below f0.
     - serious
     - Negative conductance in weak inversion at 10 to 25% over g2, boost as a matched half-width
       pair, bias lines taken after the trim.
     - ``testmode`` (freq_err_pct, x_peak_mv, y_peak_mv) at every corner; ``negr`` block bench
   * - R3
     - At ss_cold the boost and negative-conductance tails pull the X and Y common mode 45 to 90 mV
       low when only the CMFB loads supply them.
     - serious
     - Every test-mode tail draws from its own matched PMOS leg on vpt.
     - rows ``testmode_x_cm``, ``testmode_y_cm``, ``cmfb_x_pm_test``, ``cmfb_y_pm_test``
   * - R4
     - A gm transconductor built as a differential-difference pair holds an input common mode
       0.1 V off vcm as a DC imbalance, and f0 drops 21% after trim.
     - serious
     - Input cell on (inp, inn) and feedback cell on (outp, outn), input common mode 0.95 to
       1.10 V.
     - row ``f3db_input_cm`` at tt and ss_cold
   * - R5
     - At ss_cold, code 15 and test high, the boosted pairs and the oscillation use up the 50 mV
       of tail headroom.
     - serious
     - Budget Vds >= Vdsat + 50 mV for every tail at the trough of the oscillation.
     - row ``testmode_headroom``
   * - R6
     - Offset from the eight loads and both g2 tails was left out of the budget; with 2 um2 loads
       sigma reaches 6.5 mV.
     - minor
     - Loads of at least 8 um2 at gm/Id of 8 or less (24 um2 used).
     - row ``offset`` (30 fixed-seed samples)
   * - R7
     - With no oscillation the counter never raises done.
     - minor
     - Time-out output, saturating 16-bit count, bench case with osc held low.
     - row ``counter_bench`` (dead and stuck oscillator cases in rtl/bq_counter_tb.sv)

Faults in the specification's wording
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 35 20

   * - Failing case
     - Fix
     - Covered by
   * - One pair as the gm OTA can't read both inputs and both outputs, so an input common mode
       0.1 V off vcm becomes a 0.2 V output error.
     - gm from two cells (R4).
     - row ``f3db_input_cm``
   * - g2 OTAs at half current give half gm only in weak inversion, so Q drifts toward 0.6.
     - All four cells at one current, g2 from self-connected cells.
     - ``trim`` peak_db at every corner
   * - A negative conductance alone can't make this biquad oscillate near f0: the damping reaches
       zero no higher than f0/sqrt(2), and on one node pair the circuit latches.
     - Negative conductance on both node pairs and gm' = 3*g2 in test mode.
     - ``testmode`` freq_err_pct
   * - A fixed bias current moves gm 1.45 times over -40 to 85 C, beyond a 4-bit trim.
     - Constant-gm bias, f0 proportional to 1/(R*C).
     - ``trim`` at ss_hot and ff_cold

Second review
-------------

A second reading of the plan found two cases that held for it.

.. list-table::
   :header-rows: 1
   :widths: 45 35 20

   * - Failing case
     - Fix
     - Covered by
   * - The constant-gm reference has a zero-current state. If "final" is read as the value at the
       end of the run, a bias that never starts on the 100 us ramp reads as settled at once, and
       the AC benches can still start from a live operating point.
     - The start-up bench takes the final current from a separately solved live operating point
       and prints it as bias_ua. A ramped current that never reaches its 2% band leaves the
       figure missing, so the row fails.
     - row ``startup`` at both ramps, row ``bias_current``
   * - No trim procedure is defined. Trimming on the test-mode frequency ships a chip with
       Q = 0.74 about 8% high, while every row still passes.
     - The procedure is the gain ratio: the code whose gain at 4 MHz is nearest 3 dB below its
       gain at 400 kHz. The trim bench runs it on the 16 responses.
     - row ``trim_procedure``

Changes since the review
------------------------

Three changes to the plan came out of the first simulations. Each is in doc/design_notes.rst with
the runs that led to it. The reviewer of the revised plan (below) has read all three.

- The transconductor cell is a multi-tanh doublet, not a single pair, because the single pair
  missed the THD limit by 6 dB at tt. The boost is a half-size doublet.
- The unit current is about 3 uA, not 6 uA, to keep f0 with the doublet's larger gm.
- The comparator reads X, not the outputs, because the 20 mV test step leaves a 30 mV
  differential DC level on the outputs while the filter oscillates.

Review of the revised plan
--------------------------

After the first cut the circuit was run at the five corners, at four crossings and with
fixed-seed mismatch (M1 to M3 come from those runs). One reviewer with no part in the design then
read the revised plan and the cells, and found S1, S2 and the minor cases by reading and by hand
calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Sixteen fixed-seed samples of the trim at ss_cold gave best codes 11 to 15, two of them at
       3.758 MHz on code 15, and at ff_hot codes 0 to 4, one at 4.330 MHz on code 0. The
       reference was one unit against four near gm/Id of 20, with one PMOS unit a side and a
       one-unit vbn diode, so sigma(f0) before trim was about 6%.
     - serious
     - Reference and mirrors sized for sigma(f0) of at most 2.5% (which ones as in S1), trim
       re-centred.
     - locked row ``f3db_mismatch`` (30 samples at four corners)
   * - M2
     - Over the same 16 samples at ss_cold the DC gain spread from -0.83 to +0.03 dB against
       -1.0 to +0.3 dB.
     - minor
     - Input and feedback tails matched better.
     - row ``dc_gain_mismatch`` (30 samples at all five corners)
   * - M3
     - The test-mode row compared f_osc with f3db, where the specification names f0. At
       Q = 0.694 f3db sits 2% below f0, so -5.6 to -6.6% against f3db were -7.5 to -8.7% against
       f0, and a mismatch sample was expected near -10.6%.
     - serious
     - Row referred to f0 (phase of -90 degrees), f_osc brought within 5% of f0 with the boost
       ratio or the negative-conductance margin.
     - locked row ``testmode_freq``, row ``testmode_freq_mismatch`` (30 samples at tt)
   * - S1
     - Running every mirror at gm/Id of 10 or less to fix M1 takes the tails to about 0.19 V of
       Vdsat, and the 97 mV of test-mode tail headroom at ss_cold falls to about 5 mV.
     - serious
     - Only the reference's PMOS mirror and the PMOS copy legs run long at low gm/Id. Tails,
       diodes and the CMFB turn stay at the unit density, and the diode-to-tail match comes from
       N diode units fed by N copy legs.
     - row ``testmode_headroom`` at every corner
   * - S2
     - With bq_core drawn, the command benches would still include the schematic core after
       signoff's netlist, and the top level used the schematic-only bq_core_loops, so rows would
       simulate the schematic while the table said extracted. The testmode bench probed tail
       devices by hierarchical name, which the flat extraction does not have.
     - serious
     - One bq_core with the loop lines as ports. A bench includes a schematic only where
       signoff's netlist does not define that cell, and stops if any subcircuit is defined
       twice. Device probes moved to a schematic-only bench.
     - unit tests of ``bioquad.simulate``; bench ``headroom``

Minor cases from the same review:

- The 200 uA supply budget was already exceeded (208 uA), and a reference of N units adds
  2(N-1) units of current and lowers R, so the trim switches' share of R_min rises unless they
  widen. The budget is now 230 uA, the locked 0.6 mW limit is unchanged, and the row
  ``trim_switches`` holds the switches' share.
- A best code of 1 to 14 for every mismatch sample can't hold at ff_hot, where codes 0 and 1
  lie within 1.4% of each other. The row ``best_code`` holds the nominal corners, and every
  sample is held to the 5% window by ``f3db_mismatch``.
- The start-up bench loaded vbn, vbt and vpt with only part of their gates. It now carries every
  gate on those lines (row ``startup``).
- Sixteen rising edges bound only 15 periods, 6.25% off at 3.8 MHz. The counter counts from the
  first to the seventeenth edge.
- With the cells in the order g2p, in, fb, g2n, one output runs about a cell pitch longer than
  the other (about 8 fF), past the 5 fF budget for p against n. No row depends on it.
- Only the flat core is extracted, so the model's block benches measure at the core's ports.
- f0 moves about 4% from 1.62 to 1.98 V at a fixed code, so the datasheet names the trim supply.

Review of the two ranges
------------------------

Before the 1 MHz range was built, one reviewer with no part in the plan read it with the cells,
the sign-off configuration and the datasheet, and found D1 to D4 and the minor cases by hand
calculation. D4, the single trim at test, was built after the 1 MHz range.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In the 1 MHz range at ff_cold, near code 2, I_u is about 0.47 uA while the start-up's
       pull-up gives about 0.6 uA into a sense of one U_n at I_u. The kick never releases, so
       I_u stays near 0.6 uA below about code 9 and no code reaches the window.
     - serious
     - Sense of four U_n, at least 2.5 times the pull-up in both ranges. The kick current is
       printed and held under 1% of I_u once the core runs.
     - rows ``startup_1m``, ``startup_kick``, ``startup_kick_1m`` and ``f3db_1m`` at ff_cold;
       row ``band_step`` (lowband 0 to 1 and back while powered)
   * - D2
     - In the 1 MHz range the first negr pair (w=10 l=0.5 at 2*I_u) and the l=1 units reach
       weak inversion at different rates, so its ratio to g2 falls to about 1.07, and with 30 mV
       held on Y the loop stays damped.
     - serious
     - One U_n a side at 2.5*I_u on a tail of five U_n (doc/design_notes.rst), 2.21*g2 or more
       over X and Y with 30 mV on Y in both ranges. The pair is now w=7.5 on a tail of 4.8 units,
       which holds the ratio at 1.17 to 1.23 (doc/design_notes.rst, negative-conductance ratio at
       the top of its band).
     - rows ``negr_margin``, ``negr_margin_1m``, ``negr_xy``, ``negr_xy_1m``,
       ``testmode_start_1m``, ``testmode_freq_1m``
   * - D3
     - The testmode bench waited 15 us before counting and took 8442 of about 11,700 CPU
       seconds of CI. With the 1 MHz rows CI was estimated at 43 to 54 minutes.
     - serious
     - The bench follows the datasheet's procedure (count from 1 us after the step at 4 MHz
       and 4 us at 1 MHz) and checks the decay over the counted window.
     - a timed ``bash .ci/run`` on a clean clone (README)
   * - D4
     - Each corner was trimmed at its own supply and temperature, so no row read a part trimmed
       once at 27 C and 1.80 V at the far ends. At 4 MHz a reading at 1.62 V fell about 2.2% below
       the trim, and in the 1 MHz range the top step is about 6.4%.
     - serious
     - The ``once`` bench trims by the production procedure at 27 C and 1.80 V and reads f3db at
       the four ends of supply and temperature. M2 of the reference is cascoded and the mirror
       legs are l=4, which takes the supply term at a fixed code from 2.3 to 3.6% down to under
       1% over 1.62 to 1.98 V. The once bench also showed the 1 MHz range 4 to 5% low at -40 C,
       and part of R_B is now n+ diffusion (doc/design_notes.rst).
     - rows ``f3db_once``, ``f3db_once_1m``, ``f3db_supply``, ``f3db_supply_1m``; the
       30-sample record doc/records/once.md (``make once-record``); doc/supply.md

Minor cases from the same review:

- THD in the 1 MHz range does not hold by matching, because the level stays while Id/gm falls.
  It is -50.3, -43.2 and -42.1 dBc at tt, ss_cold and ff_cold (locked row ``thd_1m``). The case
  ran just after R_B was fixed rather than before, and it did not move R_B.
- gm*R of the reference rises less than estimated toward weak inversion, so R_B/R_A is 3.5
  rather than 3.7 to 4.0. Every nominal corner's 1 MHz code is within two of its 4 MHz code and
  on codes 1 to 14 (rows ``best_code`` and ``best_code_1m``).
- A code kept across ranges would be off by up to two steps, so the datasheet gives a code per
  range and switching ranges rewrites trim0 to trim3 (row ``trim_procedure_1m``).
- vpt settles slowly in the 1 MHz range, so the count starts 4 us after the step there (rows
  ``testmode_freq_1m`` and ``testmode_count_1m``).
- The top's wires add about 4 fF to X. The top is not drawn yet (``bioquad_layout`` in
  ``signoff/pending``).

Review of the last circuit pass
-------------------------------

With both ranges met in CI, the stab deck was run with its code set (codes 0, 1, 8 and 15, five
corners, both ranges, test low and high). One reviewer with no part in the plan then read the
revised plan (common-mode loops at every code, power-down, shared drawing helpers) with the cells
and benches, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - In the 1 MHz range at ff_hot the filter runs at code 1, where the X loop had 44.07 degrees
       against the locked 45 (43.87 at code 0, 45.92 at code 8, where the stab deck sat). At
       4 MHz, ff_hot at code 0 had 59.6 degrees, so a degeneration switched in the 1 MHz range
       alone could not reach the 60 degree budget.
     - serious
     - The stab deck runs both loops at codes 0 and 15 and prints the worse. The X CMFB's
       degeneration is 56 um of poly in the 4 MHz range and 56 + 170 um in the 1 MHz range,
       switched by an NMOS on lowband's complement made inside bq_cmfb, which with bq_core gained
       a lowband port. The X loop keeps 66.0 to 76.5 degrees on the extracted core, and a run over
       all 16 codes shows codes 0 and 15 bound it (doc/design_notes.rst).
     - locked rows ``cmfb_x_pm`` and ``cmfb_x_pm_1m``; own rows ``cmfb_x_pm_budget`` and
       ``cmfb_x_pm_budget_1m`` (60 degrees, test low and high); ``make stab-codes``
   * - P2
     - After pd is held high for a millisecond, X and Y have drifted toward a rail, the loads
       mirror a decaying diode current into X, and no bench timed the filter's return. With test
       high in power-down the comparator's output floated.
     - serious
     - A pd pin on bq_bias and bioquad. The bias pulls its gate lines to the rails, cuts the
       start-up's pull-up at its gates, and clamps vbn and vbt to vss and vpt to vdd. Each CMFB
       clamps its load line to vdd. The comparator takes ``ten`` (test and not pd) from the bias.
       The wake time is measured on the whole IP with the ADC load from outputs held at 0 V and at
       vdd. The first cut leaked 254 nA at ff_hot through short PMOS with their gates at vdd,
       which are now l=0.25.
     - own rows ``pd_current``, ``pd_tmout``, ``pd_bias_settle``, ``pd_wake`` and their ``_1m``
       twins; planted fault ``startup_pullup_free_in_pd`` (row ``pd_current_1m``)
   * - P3
     - CI after this pass on the slower CI machine (26.5 minutes before it): an own search in
       every bench, the typical mismatch samples back in CI and the once rows were estimated at
       about 48 minutes.
     - serious
     - Benches that need only the best code bisect: f3db rises with the code, so one ngspice
       session driven from Python sweeps four or five codes and returns the code of the full
       sweep, and a code that does not rise stops the bench. The trim, once and supply benches
       keep all sixteen codes. No row left CI for time. CI took 15.8 minutes on 8 cores on a
       clean clone of commit 005bc53, against 12.4 minutes for commit dcf8e73 on the same host.
       The slower host was not run.
     - a timed ``bash .ci/run`` on a clean clone (README, minutes per bench)
   * - P4
     - The largest supply lever (halving each CMFB's turn output and load diode, 224 uA) costs
       the X loop 3 to 5 degrees, against P1.
     - serious
     - Each CMFB's reference-side mirror output and turn diode are halved, which spends no loop
       margin, and the turn output and load diode stay whole. The supply at tt and code 8 is
       228.4 uA on the extracted core, inside the 230 uA budget at the second attempt.
     - own rows ``supply_budget`` and ``supply_budget_1m``
   * - P5
     - The planted faults were patches against the core script and bq_bias.spice, so a redrawn
       core script or a changed bias breaks them.
     - moderate
     - The core script was redrawn on the shared helpers in layout/draw.py and its faults made
       again against it (the doublet gate, the feedback cell's bias lines and the g2 boost
       tails), as were the R_B fault against the bias with its power-down switches and a new
       fault that leaves the start-up's pull-up running in power-down. Each applies without fuzz
       and fails its named row.
     - signoff's faults check in both configurations

Minor cases from the same review:

- The power-down leakage was estimated at 10 to 30 nA at ff_hot from the NMOS at Vgs = 0. The
  first cut read 254 nA, all of it in short PMOS with the gate at vdd (a w=1 l=0.15 pfet leaks
  about 57 nA at ff_hot), and those devices are now l=0.25 (doc/design_notes.rst).
- No current flows in the degeneration at balance, so switching it moved neither the operating
  point nor THD.
- Within a range the X loop's margin rises with the code at every step, so codes 0 and 15 bound
  it. The Y loop's margin moves by 0.7 degrees over the codes and its least lies 0.03 degrees
  under code 15's (``make stab-codes``).

Found after the last pass
-------------------------

- The datasheet's trim let the gains be read from the ADC's samples, which read the high tone high
  near Nyquist and can pick a code one step low. It now reads them on outp and outn, ADC in track.
