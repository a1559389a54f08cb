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
       The bits below the table's nine are truncated, so the code is within 1.9 LSB of log2.
     - logic bench: 1 C sweeps at every corner, monotonic code, and the code held within 0.5 C of
       the model's own window ratio after trim. quantisation row (model bench at tt).
   * - P2
     - Test mode shifted out log codes, so a 5000-count pulse came out as 4992.
     - serious
     - Raw 23-bit binary counts shift out on sdo.
     - logic bench, raw_counts row.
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
     - model bench, model_agreement row.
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
     - sweep prints tB at 100 C at every corner. logic bench checks the number of repeats of
       every conversion of its 1 C sweeps.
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
     - logic bench: the measured line spans more than one period at every corner, and the code
       at 100 C, ff is given with the dither and with it forced off.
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
     - None in the first cut (1.9 pF). The excursion is printed by the sweep, and the model
       carries the pull on M1's gate, fitted from AC runs of the core at each gate level.
     - sweep (vbias_excursion), open; model_agreement.
   * - C5
     - Shot noise of the 39 fC window charge gives 0.2% a discharge, about 1.2 C at 3 sigma for a
       trim from single discharges.
     - minor
     - The tester averages at least 16 conversions at each trim point. The noise is an estimate
       from .noise, not from the transient, which is noiseless.
     - make spread (the model with its shot noise, 40 parts at tt), datasheet.
   * - C5a
     - C5's estimate leaves out each detector's own input noise, which moves its trip directly, so
       the stated noise figures are too small.
     - minor
     - The datasheet states them as lower bounds.
     - No bench runs the detectors' noise.
   * - C6
     - Rise and fall skew of an output pad adds about 0.15 ns to trip_raw pulses, 0.25% of tB at
       90 C, ff.
     - minor
     - The datasheet tells the tester to trim from raw counts, or to correct the pad skew.
     - Datasheet, trim section (pad skew from the kit's Liberty of sg13g2_IOPadOut4mA); raw_counts.
   * - C7
     - A free-running strobe of 1 MHz costs 140 time points a period, and one ss sweep would
       overrun the CI budget.
     - minor
     - Benches run the strobe at 16.4 us or slower, and longer at cold.
     - Timed ss sweep, recorded in the datasheet.
   * - C8
     - Without repeats in the first cut, the step at 100 C, tt is about 2 C.
     - minor
     - Repeated discharges with dithered releases in normal mode.
     - quantisation row (model bench at tt).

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
     - logic bench (code at 100 C, ff with and without the dither, quant_step_c_ff), quantisation
       row.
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

Review of the first circuit
---------------------------

The first circuit was read as a design review: its netlists, the decks and logs of a clean
sign-off run, waveforms of the whole core, and sweeps with the benches changed in a copy. The
figures in the failing cases are from those schematic runs of the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Both detectors ran from VREF, which carried 9 to 17 uA for a few ns at each trip. Through
       2 kOhm in place of the benches' 200 Ohm the error after trim at ff reached 2.63 C, and
       trip_raw gave three pulses at ff, 0 C. Through 20 kOhm the error reached 12 C.
     - serious
     - Detectors redesigned: their current comes from VDDA through a mirrored bias, and VREF
       feeds only the two strings and gates. Every bench drives VREF through 10 kOhm with no
       capacitor outside the macro.
     - sweep, convert and supply print VREF's load and its largest change during a conversion
       (vref_load_ua, vref_change_na); trip_raw_pulses.
   * - F2
     - The detector bias taps sat on the VBIAS string. At ff, 50 C VBIAS moved 0.29 mV at the
       upper trip of the second discharge and 0.40 mV inside its window.
     - serious
     - VBIAS has a string of its own, which serves M1's gate alone. The levels and VBN come from
       a second string.
     - sweep prints the VBIAS excursion at each temperature (vbias_excursion_max_uv); the budget
       of 20 uV stays open, see D3.
   * - F3
     - The two detectors worked at different operating points. On ramps at ff, 100 C the window
       was 0.17% wider at the first discharge's slope and 1.35% narrower at the second's.
     - serious
     - One detector design for both levels, each input fed from a follower on its level tap.
     - trip_pair bench, own row detector_window (0.3%); see D1 and D2 for what ramps miss.
   * - F4
     - The source-node regulator inside each detector was a feedback loop whose stability no run
       showed.
     - serious
     - The redesigned detector has no feedback loop: the source node is an open-loop follower,
       the bias a plain mirror, and the hysteresis a switch. No other block of the core has one.
     - Locked row stability stays in ``signoff/pending`` with that reason.
   * - F5
     - ``timescale 1ns / 1ns`` rounded every edge through d_cosim to 1 ns, so trip_raw pulses were
       0.4% short at tt, 100 C.
     - minor
     - Precision 1 ps.
     - sweep prints raw_width_err_pct_max, trip_raw pulse widths against the trip windows.
   * - F6
     - The supply step source had its + node at the source side, so the cases step_down and
       step_up were swapped.
     - minor
     - Node order reversed.
     - supply bench, supply_step row.
   * - F7
     - The alter of the precharge switch's length in every deck erased its mismatch draw.
     - minor
     - The alter is written only in the weak case of the precharge bench.
     - tests/test_pairs.py.
   * - F8
     - Trip times were printed to five digits, a tenth of the mismatch sigma at 100 C. Worse, each
       window was the difference of two meas results, which keep seven significant digits, so
       tB was rounded to 1 ns (0.5% at 100 C, tt).
     - serious
     - Each window is one trig and targ measure, printed at ten digits.
     - Rerun of sweep, supply and convert.
   * - F9
     - The bench changed test_sel right after the first discharge's lower trip, so VBIAS settling
       within one strobe period was never simulated.
     - minor
     - test_sel and the supply step change once the second precharge has begun.
     - sweep and supply (the VBIAS excursion is measured against its value at release).
   * - F10
     - The design failures note claimed that convert and sweep agree on tB within 0.004% at tt,
       0 C, but no run compared them.
     - minor
     - Note corrected.
     - None.
   * - F11
     - Without a built controller, the sweep spun in ngspice for over 13 minutes.
     - minor
     - The runner stops at once with a message that names make rtl.
     - tests/test_pairs.py.
   * - F12
     - Other current onto SENSE was 0.84% of M1's gate-at-ground current at ss, 0 C, mostly M1's
       own gate-drain tunnelling at the first circuit's levels (V_H up to 0.71 V).
     - serious
     - The redesigned detector works at 0.15 to 0.30 V, which lowers the tunnelling.
     - sense_other bench, other_current row.

Review of the detector redesign
-------------------------------

The redesigned detector and strings were reviewed before they were drawn, by a reviewer who had
no part in them and read only the specification, the plan and the changed blocks. The reviewer
ran 50 schematic simulations of its own (single discharges of ll_core with VREF through 10 kOhm,
and ramps on four detectors). Those runs used the first cut of the redesign (VL at 125 mV, half
the present bias current), and their figures are quoted as found.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The trip points move with the slope, and M1's current is not flat in its drain voltage
       (DIBL, and V_L was only about 3.8 kT/q at 100 C). At ff, 100 C the trips sat at 259 and
       91 mV in the first discharge and 219 and 58 mV in the second, and the detectors' error
       in the ratio ln((1+e0)/(1+eB)) was 0.54% to 5.8% over the corners, against the 0.3%
       budget.
     - serious
     - In part: V_L raised to 150 mV and the bias current doubled. A schematic study of the
       input stage (a wider follower, the input current mirrored six times onto the trip node, a
       switched pull-up for the hysteresis) brought the error at ff, 100 C from -4.3% to -3.1%
       but was not adopted, because it changes the layout and was not yet reviewed. A resistive
       trip-node load cut the slope shift to 2.3 mV but does not track the bias. The remaining
       error is a smooth function of temperature, and error_trimmed holds it at every corner
       (1.97 C at ff, extracted).
     - core_sweep prints detector_error_pct at each temperature; error_trimmed. Open.
   * - D2
     - Ramps cannot see D1. On ramps at ff, 100 C the window changed by 0.39%, against 5.8% on
       the real discharge, so a model fitted from ramps would miss most of the detectors' error.
     - serious
     - The detectors' share of the error is taken from core runs on the real discharge.
     - core_sweep (detector_error_pct). The model fits each detector from the extracted core with
       M1 taken out, its SENSE discharged by a bench current that follows M1's modelled current,
       so that SENSE keeps its own impedance (model bench, model_agreement).
   * - D3
     - VBIAS falls 0.61 to 0.64 mV below its settled value during the second discharge's window
       at ff, 100 C, mostly through M1's drain overlap while SENSE falls from VDDA to V_H. The
       tap recovers in 0.18 us, longer than the fall to V_H.
     - serious
     - None yet. A larger C_dec alone would need about 68 pF. A lower tap impedance costs string
       current.
     - sweep (vbias_excursion_max_uv). Open.
   * - D4
     - A 60 mV supply step moves the relative trip points by 0.98 mV on ramps at ss, 0 C, because
       the bias current follows VDDA through the mirror's output conductance.
     - minor
     - None yet (a cascoded head source would remove it).
     - supply bench, supply_step row.
   * - D5
     - The strings draw 1.61 uA at tt, 27 C, over the plan's 1.5 uA divider line, and the
       detectors draw 0.74 uA with SENSE held high, so they are not idle in IDLE.
     - minor
     - Figures stated in the README. The 4 uA row holds.
     - convert bench, supply_current row.
   * - D6
     - Comments kept the first circuit's conversion time (17.7 ms) and spoke of V_H as high.
     - minor
     - Comments updated.
     - convert bench (conversion_time, mismatch_finishing).

Review of the drawn core
------------------------

The drawn core, the model, the controller and the flow were read as a design review (numbers 17
to 23 of the plan's review). Each finding below names the fix made and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The error after trim was 1.97 C at ff, 0 C (2.08 C through the code), one bow at every
       corner. M1's own DC ratio over the window gives most of it: n falls by about 1.3% from 0 to
       50 C, and T = A/lnR + B cannot follow.
     - serious
     - The reading is T = A/lnR + B + C/lnR², A and B from the 20 and 90 C trim, C = c0 +
       c1 (A - A_tt) with fixed c0 and c1 fitted on the tt, ss and ff sweeps and the 30 mismatch
       samples (benches/curvature.py).
     - sweep prints err_abs_max_c with the reading and plain_err_abs_max_c without the term. Own
       rows error_margin (sweep) and error_margin_code (logic bench), 1.0 C.
   * - 18
     - The detectors lagged on the fast discharge, up to -4.7% of the ratio at ff, 100 C, and the
       lower trip fell to 58 mV, where M1's current has rolled off. Ramps (detector_window) did not
       show it.
     - serious
     - Slower hot discharges (tB at ff, 100 C from 47 ns to about 0.15 us), the taps at 175 and
       325 mV, and a head current of four times the bias, so the input and its follower carry
       equal currents at the trip. The lower trip at ff, 100 C is about 160 mV, over 4 kT/q.
     - Own row detector_error (sweep, every corner, 0.3%). Open: the lag on the fast slope is
       still up to 1.4% at ff, 100 C.
   * - 19
     - The pass at ff depended on TRIP_HI coupled to VL in the bus channel (1.76 fF). Without it ff
       read 2.30 C.
     - serious
     - Trip outputs routed away from the level nets and SENSE with supply tracks between.
     - Own row trip_coupling (couplings bench on the extraction, 0.1 fF).
   * - 20
     - VBIAS was pulled 624 uV at ff, 100 C by M1's drain overlap, in proportion to the slope.
     - serious
     - Slower hot discharges. A cascode on M1's drain was not taken: the lower trip at 175 mV
       leaves no room for both the cascode and M1 to stay saturated. A wider M1 (for matching)
       doubles the overlap again.
     - Own row vbias_excursion (sweep, every corner, 20 uV). Open.
   * - 21
     - 74% of the conversion at ss, 0 C was the untimed fall from VDDA to V_H, and the slowest
       mismatch sample took 28.1 ms.
     - serious
     - ll_drop takes SENSE to about a third of VDDA at the first release, and the time won went
       into the window.
     - mismatch_finishing (convert, 30 samples); the sweep prints tB at 100 C.
   * - 22
     - The locked row stability had no loop to measure.
     - minor
     - The row left the lock; a feedback amplifier added later brings its row.
     - None needed.
   * - 23
     - Nothing gates the controller's clock (6.2 mW at typical with no activity).
     - serious
     - Not part of this change. Clock gating, power-down and a smaller controller come next.
     - Open.

Review of the release drop and the slower discharge
---------------------------------------------------

The changed blocks (ll_drop, ll_sense, ll_bias and ll_trip) were reviewed on the schematic before
they were drawn, by a reviewer who read only the specification, the plan and those blocks. The
reviewer ran core_sweep at ss, ff and fs, hand decks at every process at 1.08 V, 40 mismatch
samples at tt, 1.08 V, 0 and 100 C, and normal-mode repeats at ff, 100 C. Those runs used the
first cut of the change (taps at 200, 275 and 350 mV, drop capacitor 1.54 pF, C_S 0.73 pF), and
their figures are quoted as found.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.08 V the drop landed 15 to 17 mV above the upper trip, and in 6 of 40 mismatch
       samples at 0 C (and 6 of 40 at 100 C) TRIP_HI rose 48 to 200 ns after the release, so
       the first window started at the drop. One such sample moved 1.97 C over the supply range.
     - serious
     - V_H tap lowered to 325 mV. The drop now lands at 0.357 V at 1.08 V, 45 to 55 mV above the
       upper trip at every process at 0 C (core_sweep with --at vdd=1.08 on the
       schematic).
     - mismatch rows (30 samples at 1.08 V, extracted) and detector_error, since a trip at the
       release makes the first window longer than SENSE's own.
   * - R2
     - VBIAS is pulled -264 uV on average in the second window at ff, 100 C, 1.32 V.
     - serious
     - As 20. Open.
     - Own row vbias_excursion. Open.
   * - R3
     - At fs, 1.32 V the lower detector trips about 5 mV above its tap, core_sweep stopped at
       TRIP_LO before SENSE reached the tap, and its figures were not printed.
     - serious
     - core_sweep runs on to SENSE at 0.15 V, and the conversion bench holds the strobe until
       SENSE is below 0.15 V, so SENSE crosses both taps in every run.
     - core_sweep at every corner; sweep (detector_error) at every corner.
   * - R4
     - The upper detector's head sat at 1.00 V at ss, 0 C, 1.08 V, leaving its head source 78 mV,
       and its head current was 0.92 of the lower detector's (0.70 at fs).
     - serious
     - V_H tap lowered from 350 to 325 mV. Wider input devices were not taken in this change.
     - detector_error at every corner.
   * - R5
     - The level taps move more in the second discharge than in the first (VH +834 against
       +241 uV at the upper trip, ff, 100 C), part of the detectors' share at ff.
     - minor
     - None yet.
     - detector_error. Open.
   * - R6
     - The strings draw 1.61 uA at tt, 27 C against the plan's 1.5 uA line, and the detectors
       1.61 uA at every time, IDLE included.
     - minor
     - Figures stated in the README. The 4 uA row holds. Power-down comes next.
     - supply_current.
   * - R7
     - Comments gave tB at ff, 100 C and the drop's margin from the wrong runs.
     - minor
     - Comments corrected.
     - None needed.

Review of the power-down and the gated controller
-------------------------------------------------

A fresh reviewer had the specification, the plan and a description of the change (the core's
power-down switch and pull-downs, the held clocks and the kit clock gates, the cascaded count and
timer, the event-clocked sequence, one synchroniser on the window, the successive-approximation
line measurement and the squaring encoder) before it was built. Figures marked as estimates are
the reviewer's arithmetic; the others come from small ngspice and OpenSTA runs of the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Sensors that share VREF through a common 10 kOhm line step it by 1.8 uA x 10 kOhm = 18 mV
       when a neighbour wakes or sleeps, which moves VBIAS by 1.9 mV, about 5 C at 75 C
       (estimate).
     - serious
     - Sensors on one VREF line are powered up and down together (one request for all of them,
       no start until all are awake), or the common impedance stays below 100 Ohm. The rule is
       in the datasheet.
     - Datasheet only; no bench with two cores on one VREF line was run.
   * - W2
     - With the idle gate after the test multiplexer, the multiplexer still toggles at 250 MHz
       between conversions, about 6.5 uW against 1 uW (estimate from the typical Liberty).
     - serious
     - clk and strobe are each held high by their own or gate ahead of the and gate that joins
       them, so nothing after clk's own or gate toggles between conversions.
     - flow bench (idle_power_uw, controller_idle_power row).
   * - W3
     - A cascaded counter whose bits are clocked only on carries can be neither cleared nor
       shifted by a synchronous clear, so a second phase would count on from the first.
     - serious
     - The clear opens every gate of the cascade for one clock. The raw counts shift out of the
       held register, which takes the second count when the first has been shifted out.
     - logic bench (every sweep and test-mode conversion, raw_counts row).
   * - W4
     - If awake falls on the edge that raises done, done stays high with no clock.
     - minor
     - done is part of awake and of the sequence's enable, so one more edge clears it.
     - logic bench (done_pulse checks of width one clock on every conversion).
   * - W5
     - With only two synchroniser stages and no opening event a repeat could end at once; a
       stalled window could leave the sequence without a clock.
     - minor
     - TRIP_LO has its own synchroniser and ends the discharge; a full count is a time-out
       event of the sequence's enable.
     - logic bench (trip_lo_stuck, trip_hi_stuck).
   * - W6
     - A start that changes while clk is low could cut a clock pulse at the idle gate.
     - minor
     - start must come from a rising clk edge within 1 ns (the input delay of the constraints);
       the datasheet states it. The or gate's enable is not timed as a clock-gating check.
     - Constraints and datasheet; not checked by a tool.
   * - W7
     - A trial launched while an earlier edge is still in the line reads the old edge, and the
       measurement converges near three periods.
     - minor
     - Trials are eight clk apart, and the probe pulse is one clk long, so the line is empty for
       seven clk (13.4 ns long at slow) before each launch. Trials and releases use rising edges.
     - logic bench (taps a period at every corner within 1 and 56).
   * - W8
     - The conversion's power estimate leaves no margin to 100 uW.
     - minor
     - The encoder and the held and code registers were first clocked through the sequence's gate;
       that routing missed setup at slow, so each has its own gate from the root again. The row
       stays open.
     - flow bench (conversion_power_uw); the row is open.
   * - W9
     - About 13,900 um2 of cells is expected against 13,000 um2 (estimate).
     - minor
     - Area mapping in synthesis; the row stays open with its figure.
     - flow bench (cell_area_um2, controller_area row).
   * - W10
     - The transistor benches run the controller in test mode, where pd stays low, so no
       transistor bench sees pd fall from the controller.
     - minor
     - The wake bench drives the core's PD from a kit buffer with the controller's timing, and
       the logic bench checks that pd falls a whole precharge before the first release.
     - wake bench (wake_shift row), logic bench (power_down checks).

Review of the shared registers and the window synchroniser
----------------------------------------------------------

A fresh reviewer had the specification, the plan, the earlier change and a description of this
one: a single window flip-flop whose output the clock gates' latches sample, a discharge that ends
when the window closes (TRIP_LO read only in test mode), the first count normalised in place with
no held register, the second test-mode count kept in the timer, the dither's tap by shift and add,
a squarer that steps every second clk, and the count and timer in three gated groups. The
reviewer reasoned and calculated and ran nothing. The figures marked as estimates rest on values
the reviewer assumed. In the last column, "built" means the case was read against the RTL and the
built design already behaves as the fix asks.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - One flip-flop whose output several latches and sequence flip-flops sample leaves about 3 ns
       to settle. With an assumed time constant of 60 ps, 1e6 window edges a second and 5e7
       sensors, the fleet's MTBF is about 130 years, and 2 days at 75 ps (estimate). A late
       resolution can also clock the upper count bits without bit 0 (64 counts).
     - serious
     - Two root-clocked flip-flops again, whose second stage alone feeds the logic (198 uW against
       183 uW with one). The kit flip-flop's time constant was not characterised.
     - No bench; flow bench F2 for the cost.
   * - X2
     - A TRIP_HI pulse at a release, or a dropout inside a window, ends the discharge with a few
       counts, and the phase repeats or encodes a near-empty count.
     - serious
     - The sequence reads TRIP_LO on the clk after the synchronised window closes, when it has
       stood for two clk. A window that closed with TRIP_LO low is taken as not yet open.
     - logic bench, trip_hi_pulses (4 releases against 2 before the fix, 2 after).
   * - X3
     - The normal-mode end of a discharge is never run on transistors, which run test mode only.
     - minor
     - Both modes now end a discharge on TRIP_LO read high. The transistor benches still run test
       mode only.
     - trip_raw_pulses row (one pulse a discharge, extracted); no transistor run in normal mode.
   * - X4
     - If the timer restarted on every start, a start held high would restart PRE0 for good.
     - minor
     - Built: the timer restarts only on start in IDLE, and start during a conversion is ignored.
     - logic bench, start_during (a start in every phase).
   * - X5
     - In test mode a timer restart at the end of DIS1 would erase the second raw count.
     - serious
     - Built: in test mode the timer restarts only on start, the count is off in DIS1, and both are
       cleared on start.
     - logic bench, raw_counts (unequal widths at five temperatures).
   * - X6
     - The test-mode timing is not fully stated: which strobe puts bit 45 on sdo, the sdo delay,
       and what a fast strobe through PRE1 does.
     - minor
     - The datasheet gives the precharge's strobe period (at least 16.4 us) and the shift order.
       TRIP_LO's flip-flop is cleared in PRE1, so DIS1 cannot end on a stale reading. sdo is
       timed by the constraints at a 20 ns strobe.
     - flow bench (strobe paths); logic bench test_mode.
   * - X7
     - A dead detector could leave the count wrapping or normalisation without an end.
     - minor
     - Built: the count's top three bits end the phase at 7 x 2^20, a time-out skips encoding, and
       normalisation stops at exponent 0.
     - logic bench, trip_lo_stuck and trip_hi_stuck.
   * - X8
     - Without the held register, code could show the first code during a conversion.
     - minor
     - Built: the first code keeps its own 16-bit register, and code is written only at the end.
     - logic bench, strobe_in_idle (code unchanged between conversions).
   * - X9
     - A squarer step phase left over from the last encoding could take the adder one clk after
       its operands loaded, wrong at slow only.
     - minor
     - Built: the step phase is cleared whenever the squarer is idle, the first step comes two clk
       after the load, and the two-cycle exception runs from and to the squarer's own registers
       with hold at one. The load from the count stays a single-cycle path.
     - encoder bench; flow bench slacks. No gate-level run at the slow corner.
   * - X10
     - If the dither's steps were not sequence events, or k did not restart each phase, the
       repeats would share a release phase.
     - minor
     - Built: the six steps are sequence events, the repeat number restarts at each phase, and the
       tap is cleared at each phase's end.
     - logic bench, quant_step_c_ff with and without the dither.
   * - X11
     - The shift through the gated groups races hold at ff between neighbouring levels.
     - minor
     - Clocks are propagated through the gates in the routed timing, and the flow repairs hold.
     - flow bench, hold slack at fast.
   * - X12
     - A flip-flop without reset could leave sdo or an enable unknown after reset.
     - minor
     - Built: every flip-flop has an asynchronous reset, and sdo is gated with test_mode.
     - logic bench, reset and reset_during.
   * - X13
     - The power figure's activity source and the phase lengths are not stated in one place.
     - minor
     - The flow bench takes activity from a gate-level run; the datasheet's phase table gives the
       lengths once.
     - flow bench.
