# lumen-leak

lumen-leak is a leakage-ratio temperature sensor macro for dynamic thermal management in IHP
SG13G2. A precharged sense node discharges through the subthreshold leakage of one sg13_lv NMOS
(M1), once with its gate at ground and once at V_BIAS = 125 mV. The log of the ratio of the two
discharge times is V_BIAS/(n kT/q), so capacitance, trip levels and threshold voltage cancel
(Ituero and López-Vallejo, "Ratio-Based Temperature-Sensing Technique Hardened Against Nanometer
Process Variations", Section II). The reading in kelvin is T = A/lnR + B + C/lnR², with A and B
from a two-point trim at 20 and 90 C and C = c0 + c1 (A - A_ref) a fixed function of A that takes
out the curvature of M1's own law (constants in benches/reading.py and in the datasheet). It is
specified for 0 to 100 C within 2 C on a 1.08 to 1.32 V supply.

```
 VREF ──[ll_bias]──┬── VBIAS string, 48 rhigh units ── VBIAS 125 mV (1.9 pF) ───────────┐
                   └── detector string, 48 units ── VH 325 mV, VL 175 mV, VBN 275 mV     │
                                                      │            │                   │
 VDDA ──[ll_precharge]──┐                             │            │                   │
           PCHG_N ──────┤ SENSE ──┬──[ll_trip on VH]──┼── TRIP_HI ─┼──> ll_ctrl        │
      PCHG_N, SEL ──[ll_drop]──┤  └──[ll_trip on VL]──┴────────────┴── TRIP_LO ──>     │
                   [ll_sense: C_S 0.50 pF, M1 9/0.27 um]──GATE──[ll_gate_select]──────┘ SEL
```

The analog core `ll_core` (circuit/) holds six leaf blocks, each a hand-written SPICE subcircuit,
and is drawn by one klayout.db script (layout/ll_core.py). The controller `ll_ctrl` (rtl/) is
synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow (flow/). It counts each
discharge from the TRIP_HI edge to the TRIP_LO edge with a 250 MHz clock, so everything before
V_H cancels (the precharge level, the drop across the precharge switch, its release kick and the
release drop), and encodes both counts as log2, so that its 14-bit code is log2(t0/tB) with 9
fractional bits. A real-number model of the core (rtl/ll_core_model.sv), fitted from block runs
at each corner, carries the long sweeps. `doc/datasheet.rst` is the reference manual of the
macro.

At the release of a discharge with M1's gate at ground, ll_drop pulls the lower plate of a 1.04 pF
capacitor on SENSE from VDDA to ground, so SENSE falls from VDDA to about a third of VDDA, 45 mV
or more above the upper trip at 1.08 V and 0 C on the schematic, and the untimed fall before V_H is
short. With the gate at V_BIAS nothing moves, so VBIAS never sees the drop. SENSE carries 1.57 pF
in all, which makes the hot discharges slow (tB at ff, 100 C about 0.15 us) while the slowest
mismatch sample at ss, 0 C still converts within 24 ms.

VBIAS has a string of its own and serves M1's gate alone. The detectors' levels and their bias tap
VBN come from a second string, so a detector that switches does not kick VBIAS. The two detectors
are one design. Each is a current-starved Schmitt trigger whose thick-oxide input PMOS takes its
source from a follower on its level tap, with a head current of four times the bias, so that the
input and the follower carry equal currents at the trip and the trip sits within about 20 mV of
the tap. Their bias and switching current comes from VDDA through a mirror biased from VBN, and
VREF feeds only the strings and gates. TRIP_HI and TRIP_LO run between VSS tracks, away from
every level net and SENSE.

![layout of ll_core](doc/ll_core_layout.png)

`doc/ll_core_layout.png` is written by `make layout-plot` from the GDS.

## Results

Every figure below names the run that made it. "Extracted" figures come from the extracted layout
of ll_core with the controller in test mode in ngspice, "schematic" ones from the schematic
leaves, and "model" ones from the real-number model with the RTL in Icarus. `make test` runs
`signoff run` on both configurations and makes them again. Rows that are not met, and budgets of
the plan that are not met, are listed in `signoff/pending`.

| Run | Command |
|---|---|
| C9 | `.ci/run` on a clean clone of commit 905b637 with an empty HOME, which runs `signoff run` on signoff/ll_core.toml and signoff/lumen_leak.toml |
| C10 | `.ci/run` on a clean clone of commit 414dbc2 (this README's figures and the datasheet written in), with an empty HOME; every figure of signoff's values table equal to C9's |
| S2 | `signoff sim signoff/lumen_leak.toml sweep` on the tree of commit 66b8e17 (extracted core, every corner and 30 mismatch samples), then `python3 benches/curvature.py` on its folders, which fitted the reading's constants |
| C13 | `.ci/run` on a clean clone of commit 44027ea with an empty HOME (the power-down, the gated controller and the log2 encoder) |
| I1 | `signoff sim signoff/lumen_leak.toml idle --corner tt,ff` on the tree of commit 553763d |
| F2 | `make flow` (`signoff sim signoff/lumen_leak.toml flow --corner tt`) on the tree of commit f6840f8 |
| F3 | the same on the tree of commit c2d8741 |
| L2 | `python3 benches/logic.py` on the tree of commit c2d8741 |
| N1 | `python3 benches/logic.py --encoder` on the tree of commit baaff87, whose encoder is that of f6840f8 |
| RP1 | `make ripple` on the tree of commit c78d1e2 |
| SP2 | `make spread` at commit 905b637 |
| C17 | `.ci/run` on a clean clone of commit c156cef with an empty HOME; it failed in the build of the fault trip_input_thin_oxide (doc/failures.rst) |
| B1 | six clean clones of commit c156cef, `make layout` in all six at once, five rounds |
| B2 | the same six clones with the Makefile of commit 284e0fc, ten rounds; the last GDS of one clone compared with KLayout's LayoutDiff against one from B1 |
| XR2 | `make crossings` on the tree of commit 905b637, with sense_other and m1_ic run by hand after the target stopped on trip_pair's miss at ff_hot_low (doc/crossings.rst) |

signoff's own tables (build/signoff/NAME/spec/table.md) print "met on the schematic" for the rows
of signoff/lumen_leak.toml whose benches simulate ll_core, and its notes name the kit buffers of
the benches as simulated from their SPICE netlists. The ll_core in those runs is the extraction
(cells.spice in each run folder). The margin is the figure's distance from its limit, as a share of
the limit.

| Row of the specification | Limit | Figure (C9) | Margin | Source |
|---|---|---|---|---|
| Log ratio falls at each temperature step, typical (function_typical) | at least 0.02 | 0.0863 | 331% | extracted |
| The same at every corner (function_corners) | at least 0.02 | 0.0860 (sf) to 0.0931 (ff) | 330% | extracted |
| The extracted core alone, tt, ss, ff (function_drawn) | at least 0.02 | 0.0863, 0.0872, 0.0930 | 331% | extracted |
| Error after trim at 20 and 90 C, 0 to 100 C (error_trimmed) | within 2.0 C | 0.47 C at ff; 0.24 C at best (1.82 C at ff without the curvature term) | 77% | extracted |
| Mismatch, mean and 3 sigma, 1.08 V, 30 samples, 0 C | within 2.5 C | -0.46 to 0.27 C | 81% | extracted |
| The same at 50 C | within 2.5 C | -0.39 to 0.19 C | 84% | extracted |
| The same at 75 C | within 2.5 C | -0.36 to 0.07 C | 85% | extracted |
| The same at 100 C | within 2.5 C | -0.02 to 0.47 C | 81% | extracted |
| Shift of the reading over 1.08 to 1.32 V, 50 C (supply_shift) | at most 1.5 C | 0.11 C at fs | 93% | extracted |
| Conversion time, ss, 0 C, 1.08 V (conversion_time) | at most 30 ms | 17.9 ms | 40% | extracted |
| Slowest of 30 mismatch samples, ss, 0 C (mismatch_finishing) | at most 30 ms | 23.9 ms | 20% | extracted |
| Analog supply current, tt, 27 C (supply_current) | at most 4 uA | 3.24 uA | 19% | extracted |
| Model against transistors (model_agreement) | within 0.5 C | 0.025 tt, 0.015 ss, 0.088 ff, 0.015 sf, 0.037 fs C | 82% | model and extracted |
| Failed checks of the controller's testbench (logic_bench), L2 | 0 | 0 of 2003 | met | model and RTL |
| Raw counts against the pulse widths (raw_counts), L2 | at most 1 count | 0.77 | 23% | model and RTL |
| Outputs unknown after reset in Icarus (logic_reset), L2 | 0 | 0 | met | RTL |
| Setup slack, slow and fast, 5% derate (flow_setup), F3 | at least 0 | 0.263 ns (slow) | 0.263 ns | routed netlist |
| Hold slack, slow and fast, 5% derate (flow_hold), F3 | at least 0 | 0.023 ns (fast) | 0.023 ns | routed netlist |
| Routing and antenna violations (flow_violations), F3 | 0 | 0 | met | routed layout |
| Stretch: error after a one-point trim at 50 C (error_one_point) | within 3 C | 3.53 C at ff (missed); 0.11 C at tt | -18% | extracted |
| Stretch: quantisation step at 100 C, tt (quantisation), C13 | at most 0.5 C | 0.33 C (0.49 C in C9 with the log2 table) | 35% | model |

The project's own rows, from C9 unless a row names another run:

| Row | Limit | Figure | Margin |
|---|---|---|---|
| Error after trim, the design target (error_margin), extracted | at most 1.0 C | 0.47 C at ff | 53% |
| The same through the controller's code, 1 C steps (error_margin_code), model, L2 | at most 1.0 C | 0.56 C at ff | 44% |
| Detectors' share of the ratio error on the real discharge (detector_error), extracted | at most 0.3% | 1.81% at ff (missed); 0.50% at best | -503% |
| VBIAS excursion in the second window (vbias_excursion), extracted | at most 20 uV | 362 uV at ff (missed); 29 uV at best | -1710% |
| Largest coupling from a trip output to a level net or SENSE (trip_coupling), extracted | at most 0.1 fF | 0.018 fF | 82% |
| Other current onto SENSE over M1's gate-at-ground current (other_current), schematic | at most 0.3% | 0.25% at sf | 15% |
| Inversion coefficient of M1 at V_BIAS (inversion_coefficient), schematic | at most 0.05 | 0.040 at ff | 21% |
| trip_raw pulses other than one a discharge (trip_raw_pulses), extracted | 0 | 0 | met |
| lnR change with a four times weaker precharge switch (precharge_switch), schematic | at most 0.1% | 0.011% at tt | 89% |
| Reading shift for a 60 mV supply step between the discharges (supply_step), extracted | at most 1.5 C | 0.54 C at fs | 64% |
| Detector window change between the two slopes on ramps (detector_window), schematic | at most 0.3% | 0.295% at ff | 2% |
| Core current in power-down, tt, 27 C (idle_current), extracted, C13 | at most 10 nA | 3.2 nA | 68% |
| First reading after power-down against a settled one (wake_shift), extracted, C13 | at most 0.1 C | 2e-5 C at ss, 0.0013 C at ff | 99% |
| Log code against 512 log2 of the count (log_encoding), RTL, N1 | at most 1 LSB | 0.72 LSB | 28% |
| Controller power between conversions (controller_idle_power), routed netlist, F3 | at most 1 uW | 0.26 uW | 74% |
| Controller power over a conversion, tt, 27 C (controller_power), routed netlist, F3 | at most 100 uW | 199 uW (missed; 248 uW in C13) | -99% |
| Controller area (controller_area), synthesis, F3 | at most 13000 um2 | 19970 um2 (missed; 22104 um2 in C13) | -54% |

Other figures:

| Quantity | Figure | Source, run |
|---|---|---|
| Core area (ll_core.area_um2) | 11967 um2 (9445 um2 at commit 977086c, before the drop and sense capacitors grew) | layout, C9 |
| Controller area | 19970 um2 of cells (F3); 22104 um2 in C13, with a held copy of the first count and a parallel dither product; 39316 um2 in C9, with the log2 table and the 56-flip-flop line measurement | synthesis, F3, C13 and C9 |
| Core current in power-down at ff, 100 C | 260 nA, mostly M1's leakage from SENSE held at VDDA | extracted, I1 |
| Energy of one conversion, tt, 27 C | 95.53 nJ, of which the controller takes 93.70 nJ and the core 1.827 nJ with its wake-up (flow bench) | routed netlist and extracted, F3 |
| tB at 100 C | 581 ns tt, 2.78 us ss, 154 ns ff, 1.22 us sf, 307 ns fs (47 ns at ff at commit 977086c) | extracted, C9 |
| The reading's constants | c0 = -778.3858 K, c1 = -2.276117, A_ref = 1589.278 K; one-point B0 = -81.80573 K, C = -868.686 K | extracted, S2 |
| Calibration spread, 3 sigma, trimmed from 1 and from 16 conversions, tt | 0.50 C and 0.14 C | model (current noise onto SENSE alone, estimated from .noise; the detectors' noise is not included), SP2 |
| VREF's DC load | 1.61 uA at tt, 27 C; 1.19 to 2.52 uA over the corners | extracted, C9 |
| Largest change of VREF's pin current during a conversion | 2.6 nA at tt, 27 C; 5.4 nA at ff; budget 20 nA | extracted, C9 |
| VBIAS excursion in the second discharge's window | 362 uV at ff, 100 C; budget 20 uV, open | extracted, C9 |
| Ripple of 20 mV on VDD, 0.1 to 10 MHz, shift of one test-mode conversion at 100 C | up to 0.99 C at tt, 1.44 C at ff | extracted, RP1 |
| Ripple of 1 mV on VREF, 0.1 to 10 MHz, the same | up to 0.15 C at tt, 0.26 C at ff | extracted, RP1 |
| Wall time of C9 | 34.2 min (spec stage of lumen_leak 26.7 min, its faults 5.5 min), with make spread running beside it for about 20 of them | C9 |
| Wall time of C10 | 31.1 min (spec stage of lumen_leak 23.8 min, its faults 5.7 min), alone on the machine | C10 |

## Use

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, KLayout, Magic, Netgen, OpenROAD
with its flow scripts under `FLOW_HOME`, Yosys, signoff and the IHP SG13G2 PDK under `PDK_ROOT`):

    make layout           # draws build/gds/ll_core.gds
    make rtl              # builds the controller for the ngspice benches
    make sweep            # reading table at the typical corner: trip times, lnR and trimmed error at 0 to 100 C
    make logic            # the controller's testbench around the model, every corner's parameters
    make flow             # the controller through OpenROAD's flow, timed at the slow and fast corners,
                          # and the energy of one conversion with the extracted core; signoff sim ends
                          # with an error while one of the bench's rows is missed
    make spread           # calibration spread of the trim from the model's shot noise (outside CI)
    make model-params     # refits tests/cases/model_params from the model bench at every corner
    make test             # unit tests, then signoff run on every configuration in signoff/, then signoff/pending
    make datasheet-plots  # the datasheet's plots from the run folder that make test leaves
    make crossings        # each block's shortest bench at the crossings of the ranges (outside CI)
    make ripple           # conversions at 100 C with ripple on VDD and on VREF, tt and ff (outside CI)
    python3 benches/curvature.py build/signoff/lumen_leak/spec/sweep/*
                          # fits the reading's curvature constants from a finished sweep

`.ci/run` installs the packages that these commands use and then runs `make test`. Python's
matplotlib, which only the plot script and its tests use, comes from PyPI.

`signoff` is a tool that the project needs. It is installed on the machine, and the project
neither writes nor changes the checks that it makes. Only its last line, SIGNOFF PASS, means that
a configuration is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/ll_core.toml | analog | DRC with the kit's deck, LVS, capacitance extraction, and function_drawn from core_sweep on the extracted core at tt, ss and ff |
| signoff/lumen_leak.toml | models | every row of the specification and the project's own rows; sweep, convert and supply simulate the extracted core with the controller, model fits the model and compares it with its own sweep of the extracted core, logic runs the controller's testbench, flow the OpenROAD flow, and couplings reads the extracted netlist |

The block benches sense_other, m1_ic and trip_pair, and the precharge bench (which alters the
precharge switch of the schematic), run on the schematic leaves.

The planted faults are patches that signoff applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/gate_select_swapped.patch | the gate selector's control swapped in schematic and layout | function_typical |
| tests/faults/trip_input_thin_oxide.patch | each detector's input PMOS in thin oxide, in schematic and layout; this moves the trip levels that the model fits | detector_window |
| tests/faults/vh_tap_low.patch | the layout takes VH one string unit low (two would land on VBN's node) | LVS (signoff/ll_core.toml) |
| tests/faults/window_count_early.patch | the count started on the first stage of the window synchroniser and stopped on the second | raw_counts |
| tests/faults/log2_squaring_off_by_one.patch | the squarer normalises one clk early, so the multiplier's leading one is never added | log_encoding |

## Controller

In normal mode the controller runs from clk. It precharges for 4097 clk, discharges with M1's
gate at ground, precharges for 4097 clk with the gate at V_BIAS, discharges again, and encodes
each count by repeated squaring. The core is powered down and the clock held between
conversions; kit clock gates clock each part only while it works.
Each discharge phase repeats its discharge, doubling the number of repeats up to 64 until the
count reaches 1024, and each repeat is released from a tap of a line of kit delay cells, measured
against clk at the start of the conversion, so that the releases are spread evenly over one clock
period. In test mode the strobe pin clocks the controller, each phase advances one strobe at a
time, test_sel sets the gate level, trip_raw shows the timed pulse, and the two 23-bit raw counts
shift out on sdo. The datasheet gives the pins, both modes with their timing and the trim.

## Documents

- `doc/datasheet.rst`: the macro's reference manual, with its characteristics and plots.
- `doc/design_review.rst`: the review findings, with their fixes and the runs that cover them.
- `doc/crossings.rst`: the block benches at the crossings of the ranges.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `signoff/lumen_leak.toml`, `signoff/ll_core.toml`: benches, cells, the project's own rows and the planted faults.
