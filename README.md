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
                   [ll_sense: C_S 121 fF, M1 4/0.25 um]──GATE──[ll_gate_select]──┘ SEL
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

RESULTS_TABLE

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
