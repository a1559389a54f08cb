Design review
=============

The plan of lumen-leak was reviewed before any circuit was designed, and the changes made to it
for the first circuit were reviewed again before they were built. Each reviewer had only the
specification and the plan, and reported only faults that could be shown by a worked case. The
findings are kept here with their severity, their fix (or the reason for none) and the test or run
that covers them. A case marked "open" stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A piecewise-linear log code (256 e + m) is up to 0.086 octave from log2. At 100 C, tt,
       counts of 256 and 5093 read 6.3 C hot, and 8 to 15 C stay after the two-point trim.
     - serious
     - Binary count, encoded by the leading one and a 512-entry log2 table (9 fractional bits).
     - Not built yet: logic bench and model sweep (open).
   * - P2
     - Test mode shifted out log codes, so a 5000-count pulse came out as 4992.
     - serious
     - Raw 23-bit binary counts shift out on sdo.
     - Not built yet: raw_counts row (open).
   * - P3
     - A transistor bench with a 250 MHz clock needs over 2e7 time points at ss, 0 C.
     - serious
     - Transistor benches step the controller in test mode by strobe. Conversion time is taken
       from the trip times and the normal phase lengths.
     - convert bench (conversion_time, mismatch_finishing).
   * - P4
     - A model fitted from M1 alone misses the detector delay and the other current on SENSE,
       about 1.5 C at 100 C, ff.
     - serious
     - The model integrates the discharge with I_M1 and I_x and adds the detectors' delay
       difference, each fitted from block runs.
     - Not built yet: model_agreement (open).
   * - P5
     - Timing from release makes the start level depend on the precharge switch, which is
       4 to 15 times too resistive at ff, 100 C.
     - serious
     - Timing runs from V_H to V_L with two detectors of one design.
     - precharge bench (precharge_switch row).
   * - P6
     - The tB floors of 1.0 us at tt and 0.3 us at ff contradict each other.
     - serious
     - One floor at ff (0.1 us), resolution restored by repeated discharges.
     - sweep prints tB at 100 C at every corner. Repeats not built yet (open).
   * - P7
     - Gate tunnelling of a thin-oxide detector input is about 5% of M1's current at ss, 0 C.
     - serious
     - Thick-oxide detector inputs, other current checked at ss, 0 C as well as at 100 C.
     - sense_other bench (other_current row).
   * - P8
     - A long M1 reaches an inversion coefficient of 0.3 at ff, 100 C, 1.32 V, and lnR is 2.5%
       short.
     - serious
     - L chosen first for an inversion coefficient of at most 0.05 there.
     - m1_ic bench (inversion_coefficient row), error_trimmed at ff.
   * - P9
     - M1's drain-gate overlap pulls charge off VBIAS as SENSE falls, 0.6 to 3 mV with 1 to 5 pF.
     - serious
     - Narrow M1 and a decoupling capacitor on VBIAS, budget 20 uV in the timed window.
     - sweep prints the VBIAS excursion at each temperature (open, see C4).
   * - P10
     - dT/dlnR at 0 C is 67 to 71 K, not 68 K.
     - minor
     - Budgets use n = 1.38.
     - None needed.

Review of the changes for the first circuit
-------------------------------------------

The changes were: detectors supplied from VREF with trip levels from divider taps (C1), the size
of M1 and C_S with the tB floor giving way (C2), the test-mode sequence (C3) and dithered repeats
in normal mode (C4).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With PRE1 one strobe long, the synchroniser still holds TRIP_LO from DIS0, and DIS1 ends
       on its first edge with the raw count at 0.
     - serious
     - The trip synchroniser is cleared while PCHG_N is low. The tester's strobe period must
       be long enough for VBIAS to settle in one period (16.4 us in every bench).
     - sweep runs both discharges to their trips at every corner.
   * - C2
     - A fixed standard-cell delay line spans 0.73 of a clock period at ff, 100 C and 1.64 at ss,
       so dithered repeats leave a ripple of about 2.5 C that no trim removes.
     - serious
     - The line is measured against clk at the start of each conversion and its taps are
       stepped by the measured share of a period.
     - Not built yet: normal mode (open).
   * - C3
     - M1's own gate-drain tunnelling is 0.5 to 1.7% of its gate-at-ground current at ss, 0 C,
       against a budget of 0.3%, and a model fitted from SENSE with M1 removed misses it.
     - serious
     - Counted as other current in the sense_other bench. Lower trip levels reduce it.
     - sense_other bench (other_current row, open).
   * - C4
     - M1's overlap kicks VBIAS by about 160 uV during the timed window at ff, 100 C with 10 pF.
       The 20 uV budget needs about 100 pF.
     - minor
     - None in the first cut (1.9 pF). The excursion is printed by the sweep, and the model is
       to carry the kick and its residual after trim.
     - sweep (vbias_excursion), open.
   * - C5
     - Shot noise of the 39 fC window charge gives 0.2% a discharge, about 1.2 C at 3 sigma for a
       trim from single discharges.
     - minor
     - The tester averages at least 16 conversions at each trim point. The noise is an estimate
       from .noise, not from the transient, which is noiseless.
     - Not built yet: model spread run (open).
   * - C6
     - Rise and fall skew of an output pad adds about 0.15 ns to trip_raw pulses, 0.25% of tB at
       90 C, ff.
     - minor
     - The datasheet tells the tester to trim from raw counts, or to correct the pad skew.
     - Not built yet: logic bench (open).
   * - C7
     - A free-running strobe of 1 MHz costs 140 time points a period, and one ss sweep would
       overrun the CI budget.
     - minor
     - Benches run the strobe at 16.4 us or slower, and longer at cold.
     - Timed ss sweep, recorded in the datasheet.
   * - C8
     - Without repeats in the first cut, the step at 100 C, tt is about 2 C.
     - minor
     - Normal mode and the quantisation row stay pending until built.
     - signoff/pending.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Repeats are released on clock edges, so at 100 C, ff every repeat counts the same and the
       resolution stays at one count in 25.
     - serious
     - Release edges dithered over one clock period (see C2).
     - Not built yet: normal mode, model quantisation (open).
   * - S2
     - A supply change between the discharges (1.20 V to 1.14 V) shortens tB by 5% when the trip
       levels follow VDDA, about 5 C at 50 C.
     - serious
     - Detectors run from VREF and their levels come from VREF divider taps (C1).
     - supply bench, cases step_down and step_up (supply_step row).
   * - S3
     - During every precharge TRIP_LO falls before TRIP_HI and trip_raw gives a second, false
       pulse.
     - serious
     - trip_raw is gated with the registered PCHG_N.
     - sweep counts trip_raw pulses over each conversion and the precharge after it
       (trip_raw_pulses row).
