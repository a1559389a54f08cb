Crossings of the ranges
=======================

The sign-off corners put the slow transistors at 1.08 V and 0 C and the fast ones at 1.32 V and
100 C, with the passives moved the same way. The specification's ranges also allow the crossings
below, where a block can fail although every corner passes. Each block's shortest bench was run
once at each crossing by ``make crossings`` (configuration ``benches/crossings.toml``), outside CI.
core_sweep simulates the extracted core. trip_pair, sense_other and m1_ic run on the schematic
leaves.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 6

   * - Crossing
     - Transistors, supply, temperature
     - Resistors and capacitors
     - Name
     - VREF
   * - slow and cold
     - ss, 1.08 V, 0 C
     - wcs
     - ss_cold
     - 1.2 V
   * - fast and hot at low supply
     - ff, 1.08 V, 100 C
     - bcs
     - ff_hot_low
     - 1.2 V
   * - fast transistors, slow passives
     - ff, 1.32 V, 100 C
     - wcs
     - ff_wcs
     - 1.2 V
   * - slow transistors, fast passives
     - ss, 1.08 V, 0 C
     - bcs
     - ss_bcs
     - 1.2 V

The bench sweeps temperature itself where its figure needs it (core_sweep at 0, 20, 50, 75, 90 and
100 C, trip_pair and sense_other at 0 and 100 C), so the temperature in the table applies to m1_ic.

.. list-table::
   :header-rows: 1
   :widths: 10 12 24 10 8

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Verdict
   * - ss_cold
     - core_sweep
     - lnr_step_min 0.087
     - at least 0.02
     - met
   * - ff_hot_low
     - core_sweep
     - lnr_step_min 0.093
     - at least 0.02
     - met
   * - ff_wcs
     - core_sweep
     - lnr_step_min 0.093
     - at least 0.02
     - met
   * - ss_bcs
     - core_sweep
     - lnr_step_min 0.087
     - at least 0.02
     - met
   * - ss_cold
     - trip_pair
     - window_shift_pct_max 0.059%
     - at most 0.3%
     - met
   * - ff_hot_low
     - trip_pair
     - window_shift_pct_max 0.312%
     - at most 0.3%
     - missed
   * - ff_wcs
     - trip_pair
     - window_shift_pct_max 0.167%
     - at most 0.3%
     - met
   * - ss_bcs
     - trip_pair
     - window_shift_pct_max 0.035%
     - at most 0.3%
     - met
   * - ss_cold
     - sense_other
     - other_ratio_max 0.11%
     - at most 0.3%
     - met
   * - ff_hot_low
     - sense_other
     - other_ratio_max 0.076%
     - at most 0.3%
     - met
   * - ff_wcs
     - sense_other
     - other_ratio_max 0.082%
     - at most 0.3%
     - met
   * - ss_bcs
     - sense_other
     - other_ratio_max 0.11%
     - at most 0.3%
     - met
   * - ss_cold
     - m1_ic
     - ic_vbias 0.0054
     - at most 0.05
     - met
   * - ff_hot_low
     - m1_ic
     - ic_vbias 0.040
     - at most 0.05
     - met
   * - ff_wcs
     - m1_ic
     - ic_vbias 0.040
     - at most 0.05
     - met
   * - ss_bcs
     - m1_ic
     - ic_vbias 0.0054
     - at most 0.05
     - met

The figures above come from ``make crossings`` on the tree of commit 905b637 (run XR2). The make
target stopped after trip_pair, whose row was missed at ff_hot_low, and sense_other and m1_ic were
then run by hand with the same command. Every block works at every crossing. detector_window is
missed at ff_hot_low (0.312% against 0.3%). That crossing runs at 1.08 V, where the review of the
release drop found the upper detector's head source shortest of headroom (finding R4 of the design
review), but the cause of the miss was not isolated. It stands in
``signoff/pending`` as crossing_detector_window. core_sweep also prints the detectors' share of the ratio error on the
real discharge (detector_error_pct_max): 0.50% at ss_cold, 1.60% at ff_hot_low, 1.51% at ff_wcs
and 0.54% at ss_bcs, which is the open row detector_error.
