# lumen-leak

lumen-leak is a leakage-ratio temperature sensor macro for dynamic thermal management in IHP
SG13G2. A precharged sense node discharges through the subthreshold leakage of one sg13_lv NMOS
(M1), once with its gate at ground and once at V_BIAS = 125 mV. The log of the ratio of the two
discharge times is V_BIAS/(n kT/q), so capacitance, trip levels and threshold voltage cancel
(Ituero and López-Vallejo, "Ratio-Based Temperature-Sensing Technique Hardened Against Nanometer
Process Variations", Section II). The reading in kelvin is T = A/lnR + B, with A and B from a
two-point trim at 20 and 90 C. It is specified for 0 to 100 C within 2 C on a 1.08 to 1.32 V
supply.

```
 VREF ──[ll_bias]──┬── VBIAS string, 48 rhigh units ── VBIAS 125 mV (1.9 pF) ───────────┐
                   └── detector string, 48 units ── VH 300 mV, VL 150 mV, VBN 275 mV     │
                                                      │            │                   │
 VDDA ──[ll_precharge]──┐                             │            │                   │
           PCHG_N ──────┤ SENSE ──┬──[ll_trip on VH]──┼── TRIP_HI ─┼──> ll_ctrl        │
                        │         └──[ll_trip on VL]──┴────────────┴── TRIP_LO ──>     │
                   [ll_sense: C_S 121 fF, M1 4.5/0.25 um]──GATE──[ll_gate_select]──────┘ SEL
```

The analog core `ll_core` (circuit/) holds five leaf blocks, each a hand-written SPICE
subcircuit, and is drawn by one klayout.db script (layout/ll_core.py). The controller `ll_ctrl`
(rtl/) is synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow (flow/). It
counts each discharge from the TRIP_HI edge to the TRIP_LO edge with a 250 MHz clock, so the
precharge level, the drop across the precharge switch and the release kick cancel, and encodes
both counts as log2, so that its 14-bit code is log2(t0/tB) with 9 fractional bits. A real-number
model of the core (rtl/ll_core_model.sv), fitted from block runs at each corner, carries the long
sweeps. `doc/datasheet.rst` is the reference manual of the macro.

VBIAS has a string of its own and serves M1's gate alone. The detectors' levels and their bias tap
VBN come from a second string, so a detector that switches does not kick VBIAS. The two detectors
are one design. Each is a current-starved Schmitt trigger whose thick-oxide input PMOS takes its
source from a follower on its level tap, so the trip sits near the tap and both detectors work at
one operating point. Their bias and switching current comes from VDDA through a mirror biased from
VBN, and VREF feeds only the strings and gates.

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
| C5 | `.ci/run` on a clean clone of commit 89e09f6 with an empty HOME, which runs `signoff run` on signoff/ll_core.toml and signoff/lumen_leak.toml |
| C6 | `.ci/run` on a clean clone of commit e73d6f4 with an empty HOME |
| SP1 | `make spread` at commit 7d1d31e |

signoff's own tables (build/signoff/NAME/spec/table.md) print "met on the schematic" for the rows
of signoff/lumen_leak.toml whose benches simulate ll_core, and its notes name the kit buffers of
the benches as simulated from their SPICE netlists. The ll_core in those runs is the extraction
(cells.spice in each run folder).

| Row of the specification | Limit | Figure (C5) | Source |
|---|---|---|---|
| Log ratio falls at each temperature step, typical (function_typical) | at least 0.02 | 0.0871 | extracted |
| The same at every corner (function_corners) | at least 0.02 | 0.0871 (tt) to 0.0918 (ff) | extracted |
| The extracted core alone, tt, ss, ff (function_drawn) | at least 0.02 | 0.0871, 0.0881, 0.0917 (C6: 0.0870, 0.0881, 0.0917) | extracted |
| Error after trim at 20 and 90 C, 0 to 100 C (error_trimmed) | within 2.0 C | 1.97 C at ff; 0.68 C at best | extracted |
| Mismatch, mean and 3 sigma, 1.08 V, 30 samples, 0 C | within 2.5 C | 0.90 to 1.61 C | extracted |
| The same at 50 C | within 2.5 C | -1.48 to -0.76 C | extracted |
| The same at 75 C | within 2.5 C | -1.15 to -0.57 C | extracted |
| The same at 100 C | within 2.5 C | 0.58 to 1.20 C | extracted |
| Shift of the reading over 1.08 to 1.32 V, 50 C (supply_shift) | at most 1.5 C | 0.094 C at fs | extracted |
| Conversion time, ss, 0 C, 1.08 V (conversion_time) | at most 30 ms | 18.9 ms | extracted |
| Slowest of 30 mismatch samples, ss, 0 C (mismatch_finishing) | at most 30 ms | 28.1 ms | extracted |
| Analog supply current, tt, 27 C (supply_current) | at most 4 uA | 2.95 uA | extracted |
| Stability of the core's feedback loops (stability) | at least 45 deg | no loop in the design, open | |
| Model against transistors (model_agreement) | within 0.5 C | 0.090 tt, 0.042 ss, 0.139 ff, 0.026 sf, 0.098 fs C | model and extracted |
| Failed checks of the controller's testbench (logic_bench) | 0 | 0 of 1383 | model and RTL |
| Raw counts against the pulse widths (raw_counts) | at most 1 count | 0.82 | model and RTL |
| Outputs unknown after reset in Icarus (logic_reset) | 0 | 0 | RTL |
| Setup slack, slow and fast, 5% derate (flow_setup) | at least 0 | 0.226 ns (slow) | routed netlist |
| Hold slack, slow and fast, 5% derate (flow_hold) | at least 0 | 0.108 ns (fast) | routed netlist |
| Routing and antenna violations (flow_violations) | 0 | 0 | routed layout |
| Stretch: error after a gain trim at 50 C (error_one_point) | within 3 C | 5.59 C at ff, 3.17 C at fs (missed); 1.15 C at best | extracted |
| Stretch: quantisation step at 100 C, tt (quantisation) | at most 0.5 C | 0.35 C | model |

The project's own rows, all from C5:

| Row | Limit | Figure |
|---|---|---|
| Other current onto SENSE over M1's gate-at-ground current (other_current), schematic | at most 0.3% | 0.78% at sf (missed); 0.07% at best |
| Inversion coefficient of M1 at V_BIAS (inversion_coefficient), schematic | at most 0.05 | 0.022 at ff |
| trip_raw pulses other than one a discharge (trip_raw_pulses), extracted | 0 | 0 |
| lnR change with a four times weaker precharge switch (precharge_switch), schematic | at most 0.1% | 0.034% at tt |
| Reading shift for a 60 mV supply step between the discharges (supply_step), extracted | at most 1.5 C | 0.23 C at sf |
| Detector window change between the two slopes on ramps (detector_window), schematic | at most 0.3% | 0.24% at tt |

Other figures:

| Quantity | Figure | Source, run |
|---|---|---|
| Core area (ll_core.area_um2) | 9445 um2 | layout, C5 |
| Controller area | 39316 um2 of cells in a 94618 um2 die | routed layout, C5 |
| Error after trim over 1 C steps through the code | 2.08 C at ff, 0 C; 0.80 C at ss | model, C5 (logic bench) |
| Code at 100 C, ff, with and without the release dither | 2090 and 2070 (quantisation step 0.51 C and 11.7 C) | model and RTL, C5 |
| Calibration spread, 3 sigma, trimmed from 1 and from 16 conversions, tt | 1.40 C and 0.32 C | model (noise estimated from .noise), SP1 |
| VREF's DC load | 1.61 uA at tt, 27 C; 1.22 to 2.52 uA over the corners | extracted, C5 |
| Largest change of VREF's pin current during a conversion | 28.3 nA at tt, 27 C; 52.8 nA at ff; budget 20 nA, open | extracted, C5 |
| VBIAS excursion in the second discharge's window | 624 uV at ff, 100 C; budget 20 uV, open | extracted, C5 |
| tB at 100 C | 181 ns tt, 47 ns ff, 917 ns ss, 395 ns sf, 93 ns fs | extracted, C5 |
| Wall time of the model bench at one corner | 169 s (ff) to 309 s (tt, with the quantisation sweep) | C5 |
| Wall time of the flow | 10.6 min | C5 |

C5 took 30.8 minutes on this machine's 8 cores. The spec stage of signoff/lumen_leak.toml took
21 minutes and its three faults 6.5 minutes. The conversion decks start their transient with uic,
which made each extracted case about four times as fast (doc/failures.rst, "Bench time on the
extracted core"). C6 took 25.8 minutes, after core_sweep (signoff/ll_core.toml) also started with
uic. Every figure of signoff/lumen_leak.toml in C6 is the same as in C5; function_drawn moved by
less than 4e-5. After C6 the model bench runs core_sweep's own deck, one temperature a deck, in
place of a copy of it, and `signoff sim signoff/lumen_leak.toml model` then gave model_err_c of
0.089 (tt), 0.042 (ss), 0.139 (ff), 0.026 (sf) and 0.098 C (fs), each within 3e-4 C of C5, with
quant_step_c unchanged.

## Use

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, KLayout, Magic, Netgen, OpenROAD
with its flow scripts under `FLOW_HOME`, Yosys, signoff and the IHP SG13G2 PDK under `PDK_ROOT`):

    make layout           # draws build/gds/ll_core.gds
    make rtl              # builds the controller for the ngspice benches
    make sweep            # reading table at the typical corner: trip times, lnR and trimmed error at 0 to 100 C
    make logic            # the controller's testbench around the model, every corner's parameters
    make flow             # the controller through OpenROAD's flow, timed at the slow and fast corners
    make spread           # calibration spread of the trim from the model's shot noise (outside CI)
    make model-params     # refits tests/cases/model_params from the model bench at every corner
    make test             # unit tests, then signoff run on every configuration in signoff/, then signoff/pending
    make datasheet-plots  # the datasheet's plots from the run folder that make test leaves
    make crossings        # each block's shortest bench at the crossings of the ranges (outside CI)

`.ci/run` installs the packages that these commands use and then runs `make test`. Python's
matplotlib, which only the plot script and its tests use, comes from PyPI.

`signoff` is a tool that the project needs. It is installed on the machine, and the project
neither writes nor changes the checks that it makes. Only its last line, SIGNOFF PASS, means that
a configuration is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/ll_core.toml | analog | DRC with the kit's deck, LVS, capacitance extraction, and function_drawn from core_sweep on the extracted core at tt, ss and ff |
| signoff/lumen_leak.toml | models | every row of the specification and the project's own rows; sweep, convert and supply simulate the extracted core with the controller, model fits the model and compares it with its own sweep of the extracted core, logic runs the controller's testbench and flow the OpenROAD flow |

The block benches sense_other, m1_ic and trip_pair, and the precharge bench (which alters the
precharge switch of the schematic), run on the schematic leaves.

The planted faults are patches that signoff applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/gate_select_swapped.patch | the gate selector's control swapped in schematic and layout | function_typical |
| tests/faults/trip_input_thin_oxide.patch | each detector's input PMOS in thin oxide, in schematic and layout; this moves the trip levels that the model fits | detector_window |
| tests/faults/vh_tap_low.patch | the layout takes VH two string units low | LVS (signoff/ll_core.toml) |
| tests/faults/sync_unequal.patch | the upper trip taken from the first stage of its synchroniser | raw_counts |

## Controller

In normal mode the controller runs from clk. It precharges for 4096 clk, discharges with M1's
gate at ground, precharges for 4096 clk with the gate at V_BIAS, discharges again, and encodes.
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
