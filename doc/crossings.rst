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
     - lnr_step_min 0.088
     - at least 0.02
     - met
   * - ff_hot_low
     - core_sweep
     - lnr_step_min 0.091
     - at least 0.02
     - met
   * - ff_wcs
     - core_sweep
     - lnr_step_min 0.091
     - at least 0.02
     - met
   * - ss_bcs
     - core_sweep
     - lnr_step_min 0.088
     - at least 0.02
     - met
   * - ss_cold
     - trip_pair
     - window_shift_pct_max 0.16%
     - at most 0.3%
     - met
   * - ff_hot_low
     - trip_pair
     - window_shift_pct_max 0.25%
     - at most 0.3%
     - met
   * - ff_wcs
     - trip_pair
     - window_shift_pct_max 0.14%
     - at most 0.3%
     - met
   * - ss_bcs
     - trip_pair
     - window_shift_pct_max 0.14%
     - at most 0.3%
     - met
   * - ss_cold
     - sense_other
     - other_ratio_max 0.21%
     - at most 0.3%
     - met
   * - ff_hot_low
     - sense_other
     - other_ratio_max 0.21%
     - at most 0.3%
     - met
   * - ff_wcs
     - sense_other
     - other_ratio_max 0.23%
     - at most 0.3%
     - met
   * - ss_bcs
     - sense_other
     - other_ratio_max 0.21%
     - at most 0.3%
     - met
   * - ss_cold
     - m1_ic
     - ic_vbias 0.0071
     - at most 0.05
     - met
   * - ff_hot_low
     - m1_ic
     - ic_vbias 0.022
     - at most 0.05
     - met
   * - ff_wcs
     - m1_ic
     - ic_vbias 0.022
     - at most 0.05
     - met
   * - ss_bcs
     - m1_ic
     - ic_vbias 0.0071
     - at most 0.05
     - met

Every block works at every crossing and no row is missed there, so no crossing became a row of
its own. The first run of core_sweep at ss_bcs stopped on "timestep too small", and a run of the same
case with the default truncation tolerance gave a tB 5% off the converged one. Every configuration
now sets trtol=1, with which core_sweep ran at all four crossings. The trip_pair, sense_other and
m1_ic figures above were made before trtol=1 was set. core_sweep also prints the detectors' share of
the ratio error (detector_error_pct_max): 1.8% at ss_cold, 4.6% at ff_hot_low, 3.8% at ff_wcs and 2.0%
at ss_bcs, which is the open item detector_error of ``signoff/pending``.
