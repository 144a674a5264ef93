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
     - the counter bench (not built yet, listed in signoff/pending)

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

Three changes to the plan came out of the first simulations, and no independent reviewer has
read them yet. Each is in doc/design_notes.rst with the runs that led to it.

- The transconductor cell is a multi-tanh doublet, not a single pair, because the single pair
  missed the THD limit by 6 dB at tt. The boost is a half-size doublet.
- The unit current is about 3 uA, not 6 uA, to keep f0 with the doublet's larger gm.
- The comparator reads X, not the outputs, because the 20 mV test step leaves a 30 mV
  differential DC level on the outputs while the filter oscillates.
