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

Every figure below comes from the extracted layout of ll_core unless its row says schematic, and
was simulated in ngspice by the run named in the last column. `make test` runs `signoff run` on
both configurations, which makes all of them again. Rows that are not met, and parts that are not
built, are listed in `signoff/pending`.

Runs, each with `signoff run` on the extracted core unless named schematic:

| Run | Command |
|---|---|
| E1 | `signoff run signoff/lumen_leak.toml` (sweep, convert, supply, mismatch, block benches, fault) |
| E2 | `signoff run signoff/ll_core.toml` (DRC, LVS, extraction, core_sweep, layout fault) |
| X1 | `make crossings` (doc/crossings.rst) |

| Row of the specification | Limit | Figure | Run |
|---|---|---|---|
| Log ratio falls at each temperature step, typical (function_typical) | at least 0.02 | 0.087 | E1 |
| The same at every corner (function_corners) | at least 0.02 | 0.087 (tt) to 0.092 (ff) | E1 |
| The extracted core alone, tt, ss, ff (function_drawn) | at least 0.02 | 0.087 (tt) to 0.092 (ff) | E2 |
| Error after trim at 20 and 90 C, 0 to 100 C (error_trimmed) | within 2.0 C | 1.97 C at ff; 0.68 C to 1.97 C over the corners | E1 |
| Mismatch, mean and 3 sigma, 1.08 V, 30 samples, 0 C | within 2.5 C | 0.90 to 1.62 C | E1 |
| The same at 50 C | within 2.5 C | -1.49 to -0.76 C | E1 |
| The same at 75 C | within 2.5 C | -1.15 to -0.57 C | E1 |
| The same at 100 C | within 2.5 C | 0.58 to 1.20 C | E1 |
| Shift of the reading over 1.08 to 1.32 V, 50 C (supply_shift) | at most 1.5 C | 0.091 C at fs | E1 |
| Conversion time, ss, 0 C, 1.08 V (conversion_time) | at most 30 ms | 18.9 ms | E1 |
| Mismatch samples finishing both discharges (mismatch_finishing) | at most 30 ms | not measured in E1: three samples ran past the bench's 30-minute limit with a solver setting since removed | E1 |
| Analog supply current, tt, 27 C (supply_current) | at most 4 uA | 2.95 uA | E1 |
| Stability of the core's feedback loops (stability) | at least 45 deg | no loop in the design, open | |
| Model against transistors (model_agreement) | within 0.5 C | not built | |
| Stretch: error after a gain trim at 50 C (error_one_point) | within 3 C | 5.58 C at ff (missed); 1.15 C at best | E1 |
| Stretch: quantisation step at 100 C (quantisation) | at most 0.5 C | not built | |

The project's own rows:

| Row | Limit | Figure | Run |
|---|---|---|---|
| Other current onto SENSE over M1's gate-at-ground current (other_current), schematic | at most 0.3% | 0.78% at sf (missed); 0.07% at best | E1 |
| Inversion coefficient of M1 at V_BIAS (inversion_coefficient), schematic | at most 0.05 | 0.022 at ff | E1 |
| trip_raw pulses other than one a discharge (trip_raw_pulses) | 0 | 0 | E1 |
| lnR change with a four times weaker precharge switch (precharge_switch), schematic | at most 0.1% | not measured in E1 (time-out, see above) | E1 |
| Reading shift for a 60 mV supply step between the discharges (supply_step) | at most 1.5 C | 0.22 C at sf | E1 |
| Detector window change between the two slopes on ramps (detector_window), schematic | at most 0.3% | 0.24% at tt | E1 |

Other figures of the same runs, all extracted:

| Quantity | Figure | Run |
|---|---|---|
| Core area (ll_core.area_um2) | 9445 um2 | E2 |
| Wiring capacitance of SENSE | 6.6 fF, 5.5 fF of it to VSS; 0.008 fF to PCHG_N, none to SEL or the trip outputs | E2 |
| VREF's DC load at the start of a conversion, tt, 27 C | 1.61 uA | E1 (convert) |
| Largest change of VREF's pin current during a conversion | 28.7 nA at tt, 27 C; 53 nA at ff (budget 20 nA, open) | E1 (convert, sweep) |
| VBIAS excursion in the second discharge's window | 624 uV at ff, 100 C (budget 20 uV, open) | E1 (sweep) |
| Detectors' share of the ratio error on the real discharge | 1.8% (ss) to 4.7% (ff) at 100 C (budget 0.3%, open) | E2 (core_sweep) |
| tB at 100 C | 181 ns tt, 47 ns ff, 917 ns ss, 395 ns sf, 93 ns fs | E1 (sweep) |

lnR is 3.97 at 0 C and 2.91 at 100 C at tt (E1). The whole of E1 took 129 minutes on 5 cores, with
a first solver attempt (KLU) that has since been removed because it ran on without end in some
cases, so its time is no estimate of CI's.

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
