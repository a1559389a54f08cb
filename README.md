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
 VREF ──[ll_bias: 48 rhigh units]──┬── VBIAS 125 mV (1.9 pF cmim) ───────────┐
            │                      └── VBN, VBP taps ─────┬───────────┐        │
            ├──────────────────── detector supply ─────┐   │           │        │
 VDDA ──[ll_precharge]──┐                              │   │           │        │
           PCHG_N ──────┤ SENSE ──┬──[ll_trip, VBP = 0]───── TRIP_HI ──┼──> ll_ctrl
                        │         └──[ll_trip, VBP tap]──── TRIP_LO ───┘        │
                   [ll_sense: C_S 121 fF, M1 4.5/0.25 um]──GATE──[ll_gate_select]──┘ SEL
```

The analog core `ll_core` (circuit/) holds five leaf blocks, each a hand-written SPICE
subcircuit. The controller `ll_ctrl` (rtl/) is SystemVerilog. The two detectors are one design,
supplied from VREF, so their trip levels V_H and V_L do not move with VDDA. Timing runs from the
TRIP_HI edge to the TRIP_LO edge of each discharge.

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice by the
run named in the last column. `make test` runs `signoff run signoff/lumen_leak.toml`, which makes
all of them again. Rows that are not met, and parts that are not built, are listed in
`signoff/pending`.

| Row of the specification | Limit | Schematic figure | Run |
|---|---|---|---|
| Log ratio falls at each temperature step, typical (function_typical) | at least 0.02 | 0.081 | S1 |
| The same at every corner (function_corners) | at least 0.02 | 0.081 (tt) to 0.087 (ff) | S1, S2 |
| Error after trim at 20 and 90 C, 0 to 100 C (error_trimmed) | within 2.0 C | 1.12 C at ff; tt 0.82, ss 0.51, sf 0.56, fs 1.08 | S1, S2 |
| Mismatch, 3 sigma about the mean, 1.08 V, 30 samples, 0 C | within 2.5 C | 0.54 to 1.00 C | S3 |
| The same at 50 C | within 2.5 C | -0.72 to -0.38 C | S3 |
| The same at 75 C | within 2.5 C | -0.50 to -0.19 C | S3 |
| The same at 100 C | within 2.5 C | 0.14 to 0.46 C | S3 |
| Shift of the reading over 1.08 to 1.32 V, 50 C (supply_shift) | at most 1.5 C | 0.040 C at ff | S2, S4 |
| Conversion time, ss, 0 C, 1.08 V (conversion_time) | at most 30 ms | 17.7 ms | S6 |
| Mismatch samples finishing both discharges (mismatch_finishing) | at most 30 ms | 14.4 to 25.0 ms | S6 |
| Analog supply current, tt, 27 C (supply_current) | at most 4 uA | 1.12 uA | S7 |
| Model against transistors (model_agreement) | within 0.5 C | not built | |
| Stretch: error after a gain trim at 50 C (error_one_point) | within 3 C | 3.75 C at tt (missed); ss 2.24, ff 3.53, sf 3.09, fs 3.20 | S1, S2 |
| Stretch: quantisation step at 100 C (quantisation) | at most 0.5 C | not built | |

The project's own rows:

| Row | Limit | Schematic figure | Run |
|---|---|---|---|
| Other current onto SENSE over M1's gate-at-ground current (other_current) | at most 0.3% | 0.84% at ss, 0 C; 0.61% sf, 0.33% tt, 0.27% fs, 0.23% ff (missed at ss, sf, tt) | S9 |
| Inversion coefficient of M1 at V_BIAS (inversion_coefficient) | at most 0.05 | 0.037 at ff, 100 C | S9 |
| trip_raw pulses other than one a discharge (trip_raw_pulses) | 0 | 0 at every corner | S1, S2 |
| lnR change with a four times weaker precharge switch (precharge_switch) | at most 0.1% | 0.022% | S4 |
| Reading shift for a 60 mV supply step between the discharges (supply_step) | at most 1.5 C | 0.041 C at ff | S2, S4 |

Other figures of the same runs: lnR is 4.04 at 0 C and 3.01 at 100 C at tt. tB at 100 C is
237 ns at tt, 47 ns at ff, 1.49 us at ss, 508 ns at sf and 127 ns at fs. The largest VBIAS
excursion in the timed window of the second discharge is 0.42 mV (fs), against a budget of 20 uV.

Runs, each on the schematic, S1 to S7 with `signoff sim signoff/lumen_leak.toml`:

| Run | Arguments |
|---|---|
| S1 | `sweep --corner tt --samples 0` |
| S2 | `sweep supply --corner ss,ff,sf,fs --samples 0` |
| S3 | `sweep --corner tt` (30 mismatch samples at 1.08 V) |
| S4 | `supply precharge --corner tt` |
| S6 | `convert --corner ss` (30 mismatch samples) |
| S7 | `convert --corner ss,tt --samples 0` |
| S9 | `make test` on a clean clone through `.ci/run`, that is `signoff run signoff/lumen_leak.toml`; it gave the same figures for every row that S1 to S7 measured |

## Use

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, signoff and the IHP SG13G2 PDK
under `PDK_ROOT`):

    make sweep    # reading table at the typical corner: trip times, lnR and trimmed error at 0 to 100 C
    make test     # unit tests, then signoff run on every configuration in signoff/, then signoff/pending

`.ci/run` installs the packages that these commands use and then runs `make test`.

`signoff` is a tool that the project needs. It is installed on the machine, and the project
neither writes nor changes the checks that it makes. Only its last line, SIGNOFF PASS, means that
a configuration is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Test mode

In test mode the controller is clocked by the strobe pin, and each phase advances on a strobe
edge. PRE0 and PRE1 last one strobe period, which must be long enough for VBIAS to settle (the
benches use 16.384 us, the normal precharge of 4096 clk). A discharge phase ends on the first
strobe edge after the synchronised TRIP_LO. SEL follows test_sel, and the tester changes test_sel
only during a precharge. trip_raw is TRIP_HI and not TRIP_LO, gated with the discharge phase, so
it gives exactly one pulse for each discharge. The benches hold the strobe low from each release
to the end of the trip_raw pulse, as a tester can, so that the slow discharges cost no clock
edges.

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
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `signoff/lumen_leak.toml`: benches, cells, the project's own rows and the planted fault.
