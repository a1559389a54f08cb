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
(rtl/) is SystemVerilog. Timing runs from the TRIP_HI edge to the TRIP_LO edge of each discharge,
so the precharge level, the drop across the precharge switch and the release kick cancel.

VBIAS has a string of its own and serves M1's gate alone. The detectors' levels and their bias tap
VBN come from a second string, so a detector that switches does not kick VBIAS. The two detectors
are one design. Each is a current-starved Schmitt trigger whose thick-oxide input PMOS takes its
source from a follower on its level tap, so the trip sits near the tap and both detectors work at
one operating point. Their bias and switching current comes from VDDA through a mirror biased from
VBN, and VREF feeds only the strings and gates.

![layout of ll_core](doc/ll_core_layout.png)

`doc/ll_core_layout.png` is written by `make layout-plot` from the GDS.

## Results

Every figure below was simulated in ngspice by the run that its column or table names. The column
"Extracted" comes from the extracted layout of ll_core, and the column "Schematic" from the same
benches on the schematic of ll_core. The block benches (rows marked "block") run on the schematic
leaves in every run. `make test` runs `signoff run` on both configurations, which makes the
extracted figures again. Rows that are not met, and parts that are not built, are listed in
`signoff/pending`.

| Run | Command |
|---|---|
| C2 | `.ci/run` on a clean clone of commit daa7c86 with an empty HOME, which runs `signoff run` on signoff/ll_core.toml and signoff/lumen_leak.toml |
| S1 | `signoff sim signoff/lumen_leak.toml sweep convert supply --schematic`, the same benches, corners and 30 mismatch samples on the schematic of ll_core, at the same commit |
| X1 | `make crossings` (doc/crossings.rst) |

signoff's own tables (build/signoff/NAME/spec/table.md) print "met on the schematic" for the rows
of signoff/lumen_leak.toml, and its notes name the kit buffers of the benches as simulated from
their SPICE netlists. The ll_core in those runs is the extraction (cells.spice in each run folder).

| Row of the specification | Limit | Extracted (C2) | Schematic (S1) |
|---|---|---|---|
| Log ratio falls at each temperature step, typical (function_typical) | at least 0.02 | 0.0871 | 0.0869 |
| The same at every corner (function_corners) | at least 0.02 | 0.0871 (tt) to 0.0918 (ff) | 0.0862 (sf) to 0.0920 |
| The extracted core alone, tt, ss, ff (function_drawn) | at least 0.02 | 0.0871, 0.0881, 0.0917 | |
| Error after trim at 20 and 90 C, 0 to 100 C (error_trimmed) | within 2.0 C | 1.97 C at ff; 0.68 C at best | 2.03 C at ff (missed); 0.65 C at best |
| Mismatch, mean and 3 sigma, 1.08 V, 30 samples, 0 C | within 2.5 C | 0.90 to 1.61 C | 0.90 to 1.38 C |
| The same at 50 C | within 2.5 C | -1.48 to -0.76 C | -1.26 to -0.76 C |
| The same at 75 C | within 2.5 C | -1.15 to -0.57 C | -1.02 to -0.59 C |
| The same at 100 C | within 2.5 C | 0.58 to 1.20 C | 0.61 to 1.13 C |
| Shift of the reading over 1.08 to 1.32 V, 50 C (supply_shift) | at most 1.5 C | 0.094 C at fs | 0.054 C at fs |
| Conversion time, ss, 0 C, 1.08 V (conversion_time) | at most 30 ms | 18.9 ms | 18.3 ms |
| Slowest of 30 mismatch samples, ss, 0 C (mismatch_finishing) | at most 30 ms | 28.1 ms | 24.3 ms |
| Analog supply current, tt, 27 C (supply_current) | at most 4 uA | 2.95 uA | 2.95 uA |
| Stability of the core's feedback loops (stability) | at least 45 deg | no loop in the design, open | |
| Model against transistors (model_agreement) | within 0.5 C | not built | |
| Stretch: error after a gain trim at 50 C (error_one_point) | within 3 C | 5.59 C at ff (missed); 1.15 C at best | 5.75 C at ff (missed) |
| Stretch: quantisation step at 100 C (quantisation) | at most 0.5 C | not built | |

The project's own rows, all from C2:

| Row | Limit | Figure |
|---|---|---|
| Other current onto SENSE over M1's gate-at-ground current (other_current), block | at most 0.3% | 0.78% at sf (missed); 0.07% at best |
| Inversion coefficient of M1 at V_BIAS (inversion_coefficient), block | at most 0.05 | 0.022 at ff |
| trip_raw pulses other than one a discharge (trip_raw_pulses), extracted | 0 | 0 (S1: 0) |
| lnR change with a four times weaker precharge switch (precharge_switch), block | at most 0.1% | 0.034% at tt |
| Reading shift for a 60 mV supply step between the discharges (supply_step), extracted | at most 1.5 C | 0.22 C at sf (S1: 0.23 C) |
| Detector window change between the two slopes on ramps (detector_window), block | at most 0.3% | 0.24% at tt |

Other figures of C2, all extracted:

| Quantity | Figure |
|---|---|
| Core area (ll_core.area_um2) | 9445 um2 |
| Wiring capacitance of SENSE | 6.6 fF, 5.5 fF of it to VSS; 0.008 fF to PCHG_N, none to SEL or the trip outputs |
| VREF's DC load at the start of a conversion, tt, 27 C (convert) | 1.61 uA; 1.22 uA (ss, 0 C) to 2.52 uA (ff, 100 C) over the sweep |
| Largest change of VREF's pin current during a conversion | 28.3 nA at tt, 27 C (convert); 52.8 nA at ff (sweep); budget 20 nA, open |
| VBIAS excursion in the second discharge's window (sweep) | 624 uV at ff, 100 C; budget 20 uV, open |
| Detectors' share of the ratio error on the real discharge (core_sweep) | 1.8% (ss) to 4.7% (ff) at 100 C; budget 0.3%, open |
| tB at 100 C (sweep) | 181 ns tt, 47 ns ff, 917 ns ss, 395 ns sf, 93 ns fs |
| lnR at 0 and 100 C, tt (sweep) | 3.97 and 2.91 |

C2 took 41.5 minutes on this machine's 8 cores: 2.9 minutes for the install, the build, the unit
tests and signoff/ll_core.toml, 37.5 minutes for the rows of signoff/lumen_leak.toml, and 1.1
minutes for its fault. That is above the 30 minutes aimed at, because each conversion deck of the
extracted core takes 40 to 110 s and the mismatch rows alone need 210 of them (doc/failures.rst,
"Bench time on the extracted core").

## Use

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, KLayout, Magic, Netgen, signoff
and the IHP SG13G2 PDK under `PDK_ROOT`):

    make layout     # draws build/gds/ll_core.gds
    make sweep      # reading table at the typical corner: trip times, lnR and trimmed error at 0 to 100 C
    make test       # unit tests, then signoff run on every configuration in signoff/, then signoff/pending
    make crossings  # each block's shortest bench at the crossings of the ranges (outside CI)

`.ci/run` installs the packages that these commands use and then runs `make test`.

`signoff` is a tool that the project needs. It is installed on the machine, and the project
neither writes nor changes the checks that it makes. Only its last line, SIGNOFF PASS, means that
a configuration is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/ll_core.toml | analog | DRC with the kit's deck, LVS, capacitance extraction, and function_drawn from core_sweep on the extracted core at tt, ss and ff |
| signoff/lumen_leak.toml | models | every row of the specification and the project's own rows; sweep, convert and supply simulate the extracted core with the controller |

The block benches sense_other, m1_ic and trip_pair, and the precharge bench (which alters the
precharge switch of the schematic), run on the schematic leaves.

## Test mode

In test mode the controller is clocked by the strobe pin, and each phase advances on a strobe
edge. PRE0 and PRE1 last one strobe period, which must be long enough for VBIAS to settle (the
benches use 16.384 us, the normal precharge of 4096 clk). A discharge phase ends on the first
strobe edge after the synchronised TRIP_LO. SEL follows test_sel, and the tester changes test_sel
only during a precharge, as the benches do. trip_raw is TRIP_HI and not TRIP_LO, gated with the
discharge phase, so it gives exactly one pulse for each discharge. The benches hold the strobe low
from each release to the end of the trip_raw pulse, as a tester can, so that the slow discharges
cost no clock edges.

| Pin | Direction | Function |
|---|---|---|
| test_mode | in | static, selects strobe as the controller clock |
| strobe | in | controller clock in test mode |
| start | in | starts a conversion on a strobe edge |
| test_sel | in | M1's gate level (0 ground, 1 V_BIAS) |
| trip_raw | out | timed pulse, TRIP_HI and not TRIP_LO during a discharge |
| busy, done | out | conversion under way, one-strobe pulse at its end |

Normal mode, the counter, the log2 encoding, repeated discharges and the shift-out of raw counts
are not built yet. Their outputs (code, overflow, sdo) are held at 0.

## Documents

- `doc/design_review.rst`: the review findings, with their fixes and the runs that cover them.
- `doc/crossings.rst`: the block benches at the crossings of the ranges.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `signoff/lumen_leak.toml`, `signoff/ll_core.toml`: benches, cells, the project's own rows and the planted faults.
