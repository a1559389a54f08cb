lumen-leak temperature sensor
=============================

lumen-leak is a leakage-ratio temperature sensor macro for dynamic thermal management in IHP
SG13G2. A precharged sense node discharges through the subthreshold leakage of one sg13_lv NMOS
(M1), once with its gate at ground and once with its gate at V_BIAS (125 mV). In weak inversion
the ratio of the two discharge times is exp(V_BIAS/(n kT/q)), so the sense capacitance, the trip
levels and M1's threshold voltage cancel (Ituero and López-Vallejo, "Ratio-Based
Temperature-Sensing Technique Hardened Against Nanometer Process Variations", Section II). The
controller counts both discharges with a 250 MHz clock and encodes each count as log2, so the
output code is log2 of the ratio with 9 fractional bits. The reading in kelvin is
T = A/lnR + B + C/lnR², with lnR = code ln2/512, A and B from a two-point trim at 20 and 90 C,
and C a fixed function of A (see Trim).

The macro reads 0 to 100 C within 2 C after the trim, on a supply of 1.08 to 1.32 V. A test mode
lets a production tester step the controller, select M1's gate level, see the timed pulse and
read the raw counts. Between conversions the analog core is powered down and the controller's
clock is held, so an idle sensor draws leakage only.

Block diagram
-------------

::

   VREF ──[ll_bias]──┬── VBIAS string ── VBIAS 125 mV, 1.9 pF ──────────────────┐
                     └── detector string ── VH 325 mV, VL 175 mV, VBN 275 mV     │
                                                 │             │               │
   VDDA ──[ll_precharge]──┐                      │             │               │
            PCHG_N ───────┤ SENSE ──┬──[ll_trip on VH]── TRIP_HI ──┐           │
   PCHG_N, SEL ──[ll_drop]┤         └──[ll_trip on VL]── TRIP_LO ──┤           │
                     [ll_sense: C_S, M1]──GATE──[ll_gate_select]───│───────────┘
                                                       SEL ▲       ▼
                                                 ┌─────────┴───────────┐
        clk, rst_n, start, test_mode, strobe, ──►│ ll_ctrl             │──► busy, done, code[13:0],
        test_sel                                 │ synchronisers,      │    overflow, trip_raw, sdo
                                                 │ gated 23-bit count, │
                                                 │ log2 encoder,       │
                                                 │ release delay line, │
                                                 │ PD to the core      │
                                                 └─────────────────────┘

The analog core ll_core contains six leaf blocks. ll_bias holds two strings of 48 equal rhigh
units from VREF: one makes VBIAS and serves M1's gate alone, the other makes the detector levels
VH (13/48 of VREF) and VL (7/48) and the detector bias VBN (11/48). ll_precharge is a
thick-oxide PMOS switch that charges SENSE to VDDA while PCHG_N is low. ll_drop holds a 1.04 pF
cap_cmim from SENSE to a node that is high only in a precharge with SEL low, so at the release of
a discharge with M1's gate at ground SENSE falls from VDDA to about a third of VDDA. ll_sense
holds C_S (cap_cmim, 0.50 pF) and M1 (sg13_lv_nmos, W = 9 um in two fingers, L = 0.27 um).
ll_gate_select connects M1's gate to ground or to VBIAS through two transmission gates, break
before make. Two instances of ll_trip, one design, detect SENSE falling through VH and VL. Each is
a current-starved Schmitt trigger whose thick-oxide input PMOS takes its source from a follower
on its level tap, with a head current of four times its bias so that the trip sits within about
20 mV of the tap. The controller ll_ctrl is synthesised from SystemVerilog with the kit's
standard cells.

The core's input PD powers it down. A thick-oxide PMOS (w = 120 um, l = 0.6 um, 8 fingers) from
VREF feeds the top of both strings; with PD high the strings drain to VSS, VBIAS, VH, VL and VBN
fall to 0 V, and with VBN at 0 V the detectors' bias mirrors, head currents and starved pull-downs
carry leakage only. A thick-oxide NMOS in each detector then holds its stage node low, so both trip
outputs are low, as after a precharge. The switch drops 0.32 mV at tt, 27 C and at most 0.48 mV
(ff, 100 C), the same share of every level, so the ratios of the taps do not move (schematic).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V core supply (1.08 to 1.32 V) and ground, for the analog core (VDDA) and the controller
   * - VREF
     - analog in
     - 1.2 V reference, feeds the two resistor strings and the gate selector only
   * - clk
     - in
     - 250 MHz count clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - starts a conversion (sampled on the controller clock in IDLE); launched from a rising clk
       edge and settled within 1 ns, low while rst_n is low and until a clk edge after its rise
   * - test_mode
     - in
     - static; when high the controller is clocked by strobe
   * - strobe
     - in
     - controller clock in test mode
   * - test_sel
     - in
     - M1's gate level in test mode (0 ground, 1 V_BIAS)
   * - busy
     - out
     - high from the clock edge after start until the conversion ends
   * - done
     - out
     - one controller clock period high when code and overflow are valid
   * - code[13:0]
     - out
     - log2(t0/tB) with 9 fractional bits, held until the next conversion ends
   * - overflow
     - out
     - a discharge phase did not end within the counter range; cleared by start
   * - trip_raw
     - out
     - TRIP_HI and not TRIP_LO during a discharge, not synchronised (the timed pulse)
   * - sdo
     - out
     - raw counts in test mode, most significant bit first

Normal operation
----------------

With test_mode low the controller runs from clk. A conversion has the phases below. Each
discharge phase releases SENSE and counts the clk periods in which the window (TRIP_HI high and
TRIP_LO low) is open. The window passes a two-flip-flop synchroniser, so the count equals the
time from VH to VL in clock periods within one count. The discharge ends when the synchronised
window closes and TRIP_LO, read on the next clk, is high. A window that closes with TRIP_LO low (a
pulse or a dropout on TRIP_HI) is taken as not yet open, and the count goes on when it opens
again.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 50

   * - Phase
     - PCHG_N
     - SEL
     - Duration
   * - PRE0
     - 0
     - 0
     - 4097 clk (16.4 us); the core wakes at its start, and the release delay line is measured at
       clk 16 to 58
   * - DIS0
     - 1
     - 0
     - 1 to 64 discharges, each after a precharge of 257 clk; each release drops SENSE to about a
       third of VDDA
   * - PRE1
     - 0
     - 1
     - 4097 clk, so that VBIAS settles from the gate switch; the DIS0 count is encoded meanwhile
   * - DIS1
     - 1
     - 1
     - 1 to 64 discharges, as DIS0
   * - ENCODE
     - 0
     - 0
     - at most 335 clk; the DIS1 count is encoded and code is written
   * - IDLE
     - 0
     - 0
     - the core is powered down (PD high) and SENSE is held at VDDA; the controller's clock is held

Repeats. A discharge phase starts with one discharge. While the accumulated count is below 1024
and fewer than 64 discharges were made, further discharges follow so that their number doubles
(1, 2, 4 up to 64). At 0 C both phases end after one discharge; at 100 C the second phase takes up
to 64 short ones, which brings its count above 1024 and lowers its noise by the square root of
their number.

Release dither. Releases that all fell on a clk edge would count the same at 100 C, ff, where tB
is about 39 clk periods, and the repeats would add no resolution. Each release therefore leaves
through a tap of a line of 56 sg13g2_dlygate4sd1_1 cells. In PRE0 an edge is launched into the
line and the tap selected by the line's own multiplexer is sampled by one flip-flop one clk
later. Six such trials, eight clk apart so that the line is empty before each, find by successive
approximation P, the number of taps in one clock period (28 at tt, 17 at ss, 44 at ff from the
kit's Liberty delays). The k-th discharge of a phase leaves from tap floor(bitreverse6(k) P/64),
so every power-of-two run of repeats is spread evenly over one clock period. The tap of a repeat
is formed by shift and add in six clk from the middle of its precharge, while the line is empty.
Only the release edge is delayed; a precharge starts on the clk edge.

Encoding. At the end of a phase the count N is encoded as 512 e + f - 512 r, where e is the
position of N's leading one, 2^r is the number of discharges and f = round(512 log2(x)) for the
16 bits x of N from its leading one, read as a number in [1, 2). f is found by repeated squaring
(ll_log2): x is squared by a shift-and-add over 13 steps of two clk each, and each square at or
above 2 gives a fractional bit of one and is halved. Eleven bits are formed and the result rounded
to nine, in 309 clk. The count is normalised in place before it is encoded, so the first phase's
count is encoded during PRE1 and the count is cleared at the end of PRE1. The code of a phase is
within 0.72 LSB (1/512 octave) of 512 log2 of its count for every count over all octaves (encoder
bench, N1). code is the first phase's value less the second's. A negative difference, which no
working core gives, is written as 0.

Overflow. A discharge phase whose count reaches 7 x 2^20 (29.4 ms), or a discharge whose time
outside the window, precharge included, reaches 2^22 clk (16.8 ms), sets overflow and ends the
conversion. code is then 3FFF, done is pulsed and busy falls. A TRIP_LO that never rises or a
TRIP_HI that never rises therefore ends the conversion. start during
a conversion is ignored, and a strobe has no effect while test_mode is low.

Timing of a normal conversion (one discharge in each phase)::

   clk      _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_
   start    _|‾‾‾|_____________________________________________________________________
   busy     _____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________
   PCHG_N  ______________________|‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________|‾‾‾‾‾|______________________
   SEL     ____________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________
   TRIP_HI ____________________________|‾‾‾‾‾‾‾|______________________|‾‾|________________
   TRIP_LO ___________________________________|‾|________________________|‾|______________
   done    _____________________________________________________________________|‾|_____
            <- PRE0 4096 clk -> <- DIS0 ->  <- PRE1 4096 clk -> <DIS1> <-ENCODE->

Power-down and clocking
-----------------------

The controller drives PD high after reset and from the clock edge that ends a conversion, and low
from the edge that takes start, so the core is on from the first precharge to the end of the
conversion. In test mode PD stays low from the moment test_mode is high, and the tester must give
the core the same 16.4 us to settle before the first release. VH, VL and VBN settle within a few
tenths of a microsecond, far inside the first precharge, and VBIAS is first used after the second
precharge. The first conversion after power-down reads like a settled one to within 2e-5 C at ss,
0 C and 0.0013 C at ff, 100 C (wake bench, C13, extracted). In power-down the core draws 3.2 nA
from VDDA and VREF together at tt, 27 C (idle bench, C13, extracted) and 260 nA at ff, 100 C (I1),
almost all of it M1's own leakage from SENSE, which the precharge switch holds at VDDA.

The controller's clock is held between conversions. clk passes an or gate that holds it high
unless start, busy or done is high, and strobe one that holds it high outside test mode; an and
gate joins the two. Nothing after clk's or gate toggles between conversions, because a kit clock
gate whose clock runs costs 4 uW by itself. During a conversion the joined clock reaches the
window synchroniser directly, and kit clock gates (sg13g2_lgcp_1) make the other domains:

.. list-table::
   :header-rows: 1
   :widths: 18 50

   * - Domain
     - Clocked
   * - window synchroniser
     - every clk of a conversion, without a gate (two flip-flops)
   * - count
     - while the synchronised window is open; bits 1 to 5 each through their own gate on a carry,
       bits 6 to 13 on the carry out of the low six, bits 14 to 22 on the carry out of bits 6 to 13
   * - timer
     - through precharges, recharges and each discharge until its window opens, built as the count
   * - sequence
     - only on the edges where the phase logic changes (start, a timer end, a window opening or
       closing, the line measurement, the dither's six steps, encoding); the encoder and the code
       register share its gate

The routed controller draws 0.26 uW between conversions and 199 uW averaged over one conversion
at tt, 27 C (471 us), which is 93.7 nJ (flow bench, F3, typical Liberty, activity from a
gate-level run of the routed netlist with its typical delays). In F2, whose design differed only
in the count and the timer written out twice, the count took 61 uW of 198 uW, the timer 44 uW,
the window synchroniser 30 uW and the gates that hold and join the clocks 21 uW. The conversion
power misses its 100 uW row, because a counter stage whose clock runs at 250 MHz costs about
25 uW in the kit's typical Liberty and a kit clock gate 4 to 12 uW (see the open items).

The flow bench also prints the energy of one conversion at tt, 27 C and 1.2 V, core and
controller together. The core's part comes from a transient of the extracted core driven through
kit buffers (benches/core_energy.sp). The charge over the wake and the first precharge is
integrated, the settled current 5 to 15 us after the release is applied to the rest of the
conversion, and each release adds an upper bound of its refill, measured on a second precharge
with SEL high. The wake costs nothing extra, because the core draws less than its settled current
while VBN rises.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - Quantity (flow bench figure)
     - Value
     - Source
   * - Controller energy (controller_energy_nj)
     - 93.70 nJ
     - routed netlist
   * - Core charge over the wake and the first precharge (core_wake_charge_pc)
     - 49.885 pC
     - extracted
   * - Settled core current (core_settled_ua)
     - 3.2229 uA
     - extracted
   * - Refill bound for each release (core_refill_pc)
     - 3.393 pC
     - extracted
   * - Releases in the conversion (core_releases)
     - 2
     - routed netlist with the core's model
   * - Core energy (core_energy_nj)
     - 1.8271 nJ
     - extracted
   * - Energy of one conversion (conversion_energy_nj)
     - 95.53 nJ
     - routed netlist and extracted

The figures come from hand run F3 (signoff sim flow, tt).

Sensors that share VREF must be powered up and down together, or share it through less than
100 Ohm: each draws 1.6 uA from VREF while on, and through the 10 kOhm line of the benches a
neighbour that wakes during a conversion would step VREF by some 16 mV (not simulated).

Test mode
---------

With test_mode high the whole controller is clocked by strobe. Each phase advances on a strobe
edge: PRE0 and PRE1 last one strobe period, a discharge phase ends on the first strobe edge after
a strobe edge has taken TRIP_LO high, and each discharge phase holds a single discharge. SEL
follows test_sel directly, so the tester sets the gate level and must change it only during a
precharge. The strobe period during a precharge must be long enough for VBIAS to settle (16.4 us
in every bench). trip_raw shows the timed pulse, TRIP_HI and not TRIP_LO gated with PCHG_N,
exactly once for each discharge. The release delay line is bypassed.

The controller counts the strobe edges at which the synchronised window is open, 23 bits for each
discharge. count0 stays in the count register and countB is counted in the timer, which test mode
does not otherwise use. When the second discharge ends, sdo shows bit 22 of count0, and each strobe
edge in IDLE shifts the two registers by one, the timer into the count. The tester reads 46 bits:
count0 then countB, most significant bit first. A count that reaches 7 x 2^20 stops there and sets
overflow, without ending the phase.

Trim
----

A part is trimmed at two temperatures, 20 and 90 C. At each, the tester takes the mean code of at
least 16 conversions (or the mean lnR of 16 raw-count pairs). The reading in kelvin is

   T = A/lnR + B + C/lnR²,   C = c0 + c1 (A - A_ref)

with the fixed constants below. C takes out the curvature of M1's own law (its slope factor n
falls by about 1.3% from 0 to 50 C), which follows A. Because C is linear in A, the difference of
the two trim equations is linear in A: the tester solves it for A, then takes C and B. The mean
matters because each discharge carries noise, from the current onto SENSE and from the detectors
(the calibration spread below counts only the first).

.. list-table::
   :header-rows: 1
   :widths: 14 16 50

   * - Constant
     - Value
     - Use
   * - c0
     - -778.3858 K
     - curvature at A = A_ref
   * - c1
     - -2.276117
     - change of C with A
   * - A_ref
     - 1589.278 K
     - the trimmed A of the typical corner
   * - B0
     - -81.80573 K
     - one-point reading only
   * - C_1p
     - -868.686 K
     - one-point reading only

c0 and c1 were fitted by benches/curvature.py on the extracted core's sweeps at tt, ss and ff and
its 30 mismatch samples at tt, 1.08 V (run S2), to the least worst error over those corners and the
mean and 3 sigma of the samples. sf and fs were left out of the fit, and their errors below show
how the reading holds on corners that it was not fitted to. Without the curvature term (C = 0)
the same sweeps give up to 1.82 C at ff (plain_err_abs_max_c, C9).

The one-point reading T = A/lnR + B0 + C_1p/lnR² takes A from a single reading at 50 C, with B0
and C_1p fitted on tt alone (S2).

Trimming from raw counts or from the trip_raw pulse widths avoids the log encoding. The raw count
holds the pulse width in strobe periods within one count, so the strobe period sets the
resolution (a count of at least 1000 at each trip point keeps the rounding below 0.1%). A tester
that times trip_raw through an output pad sees the pad's rise and fall delays. For the kit's
sg13g2_IOPadOut4mA into 10 pF, with an input edge of 0.1 ns, the pulse comes out 0.22 ns short
at the typical Liberty corner, 0.04 ns at the slow one and 0.16 ns at the fast one (fall delay less
rise delay in the kit's Liberty tables, printed by doc/datasheet_plots.py). At 90 C, ff, where tB is
about 0.2 us, 0.16 ns is 0.08% of tB. The tester subtracts the figure from each width or trims from
raw counts.

Requirements on VREF and VDD
----------------------------

VREF must be 1.2 V and held at every supply voltage. It may be shared by the sensors of a tile
through a line of up to 10 kOhm, with no capacitor needed outside the macro, if they are powered
up and down together (see Power-down and clocking): every bench drives it through 10 kOhm. Its DC load is 1.61 uA at tt, 27 C (convert, C9), and 1.19 uA (ss, 0 C) to
2.52 uA (ff, 100 C) over the corners and temperatures (convert and sweep, C9). Its pin current
changes by up to 2.6 nA within a conversion at tt, 27 C (convert, C9) and by up to 5.4 nA at ff
(sweep, C9), within the 20 nA that keeps the change at VBIAS within 20 uV through 10 kOhm. At ff,
100 C the largest change comes at the start of the second precharge, when the gate selector puts
M1's gate on VBIAS and the string recharges the tap (the sweep's deck of S2 rerun with the pin
current written out). Before the trip outputs were shielded the change reached 53 nA at ff (sweep
at commit 977086c); the old layout was not traced.

VDD may be anywhere from 1.08 to 1.32 V. The reading trimmed at 1.2 V moves by at most 0.111 C
over that range at 50 C, and a step of 60 mV between the two discharges moves the 50 C reading by
at most 0.54 C (supply, C9, extracted). The analog core draws 3.24 uA averaged over a conversion
at tt, 27 C (convert, C9). The test-mode sweep, whose conversions at 100 C are mostly precharge,
gives up to 5.2 uA at tt and 8.7 uA at ff, both at 100 C (sweep, C9, and the conversion plot).

Ripple. A sine on a pin from the release of the first discharge on shifts a single test-mode
conversion at 100 C, where the discharges are fastest, by the amounts below (trim from clean
conversions at 20 and 90 C, one phase of the sine, extracted core, run RP1). A fast discharge
samples a ripple rather than averaging it. In normal mode the short discharges at 100 C are
repeated up to 64 times, which averages a ripple that is not locked to clk again, so the figures
below bound a single discharge. Other phases of the sine and wideband noise on the pins were not
run.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14

   * - Ripple
     - 100 kHz
     - 1 MHz
     - 10 MHz
   * - 20 mV on VDD, tt
     - -0.26 C
     - -0.99 C
     - 0.20 C
   * - 20 mV on VDD, ff
     - -0.26 C
     - -0.36 C
     - 1.44 C
   * - 1 mV on VREF, tt
     - 0.15 C
     - 0.13 C
     - 0.00 C
   * - 1 mV on VREF, ff
     - -0.05 C
     - 0.26 C
     - -0.02 C

Electrical characteristics
--------------------------

Every figure below is the worst over the five corners (tt 1.2 V, ss 1.08 V, ff 1.32 V, sf 1.08 V,
fs 1.32 V, with VREF at 1.2 V through 10 kOhm) unless its condition names fewer. The source says
whether it comes from the extracted layout of ll_core with the controller in ngspice (extracted),
from the schematic leaves (schematic), or from the real-number model in Icarus (model). The runs
are:

.. list-table::
   :header-rows: 1
   :widths: 8 70

   * - Run
     - Command
   * - C9
     - ``.ci/run`` on a clean clone of commit 905b637 with an empty HOME, which runs ``signoff run``
       on signoff/ll_core.toml and signoff/lumen_leak.toml
   * - S2
     - ``signoff sim signoff/lumen_leak.toml sweep`` on the tree of commit 66b8e17 (the extracted
       core at every corner and its 30 mismatch samples), then ``python3 benches/curvature.py``
       on its run folders, which gave the reading's constants
   * - C13
     - ``.ci/run`` on a clean clone of commit 44027ea with an empty HOME
   * - I1
     - ``signoff sim signoff/lumen_leak.toml idle --corner tt,ff`` on the tree of commit 553763d
   * - F2
     - ``signoff sim signoff/lumen_leak.toml flow --corner tt`` (``make flow``) on the tree of
       commit f6840f8
   * - F3
     - the same on the tree of commit c2d8741
   * - L2
     - ``python3 benches/logic.py`` on the tree of commit c2d8741
   * - N1
     - ``python3 benches/logic.py --encoder`` on the tree of commit baaff87, whose encoder is that
       of f6840f8
   * - RP1
     - ``make ripple`` on the tree of commit c78d1e2
   * - SP2
     - ``make spread`` at commit 905b637 (the model with its shot noise, 40 parts at tt)
   * - D2
     - ``python3 doc/datasheet_plots.py`` on the run folder of C9 (pad skew from the kit's Liberty)

.. list-table::
   :header-rows: 1
   :widths: 34 14 20 10 6

   * - Quantity and condition
     - Limit
     - Figure
     - Source
     - Run
   * - Fall of lnR at each step of 0, 20, 50, 75, 90, 100 C, tt (function_typical)
     - at least 0.02
     - 0.0863
     - extracted
     - C9
   * - The same at every corner (function_corners)
     - at least 0.02
     - 0.0860 (sf) to 0.0931 (ff)
     - extracted
     - C9
   * - Error after trim at 20 and 90 C, 0 to 100 C, six temperatures (error_trimmed)
     - within 2.0 C
     - 0.47 C at ff; 0.24 C tt, 0.30 C ss, 0.24 C sf, 0.40 C fs
     - extracted
     - C9
   * - The same with T = A/lnR + B, no curvature term (plain_err_abs_max_c)
     - (none)
     - 1.82 C at ff; 0.55 C at ss
     - extracted
     - C9
   * - The same over 1 C steps through the controller's code (error_margin_code)
     - within 1.0 C
     - 0.56 C at ff
     - model
     - L2
   * - Trimmed error under mismatch, mean and 3 sigma, 30 samples, tt, 1.08 V, at 0, 50, 75, 100 C
     - within 2.5 C
     - -0.46 to 0.27 C, -0.39 to 0.19 C, -0.36 to 0.07 C, -0.02 to 0.47 C
     - extracted
     - C9
   * - Shift of the reading trimmed at 1.2 V, 1.08 to 1.32 V, 50 C (supply_shift)
     - at most 1.5 C
     - 0.11 C at fs
     - extracted
     - C9
   * - Shift of the 50 C reading for a 60 mV supply step between the discharges (supply_step)
     - at most 1.5 C
     - 0.54 C at fs
     - extracted
     - C9
   * - Conversion time, ss, 0 C, 1.08 V (conversion_time)
     - at most 30 ms
     - 17.9 ms
     - extracted
     - C9
   * - Slowest of 30 mismatch samples, ss, 0 C (mismatch_finishing)
     - at most 30 ms
     - 23.9 ms
     - extracted
     - C9
   * - Analog supply current over a conversion, divider included, tt, 27 C (supply_current)
     - at most 4 uA
     - 3.24 uA
     - extracted
     - C9
   * - Model against transistors on lnR, in degrees (model_agreement)
     - within 0.5 C
     - 0.088 C at ff; 0.015 C at ss
     - model and extracted
     - C9
   * - Quantisation step at 100 C, tt (quantisation, stretch)
     - at most 0.5 C
     - 0.33 C
     - model
     - C13
   * - Error after a one-point trim at 50 C (error_one_point, stretch)
     - within 3 C
     - 3.53 C at ff (missed); 0.11 C at tt
     - extracted
     - C9
   * - Detectors' share of the ratio error on the real discharge (detector_error)
     - at most 0.3%
     - 1.81% at ff, 100 C (missed); 0.50% at ss
     - extracted
     - C9
   * - VBIAS excursion in the second discharge's timed window (vbias_excursion)
     - at most 20 uV
     - 362 uV at ff, 100 C (missed); 29 uV at ss
     - extracted
     - C9
   * - Largest extracted coupling from TRIP_HI or TRIP_LO to VH, VL, VBN, VBIAS, VREF or SENSE (trip_coupling)
     - at most 0.1 fF
     - 0.018 fF (TRIP_LO to VL)
     - extracted
     - C9
   * - Other current onto SENSE over M1's gate-at-ground current (other_current)
     - at most 0.3%
     - 0.25% at sf, 100 C
     - schematic
     - C9
   * - Inversion coefficient of M1 at V_BIAS
     - at most 0.05
     - 0.040 at ff
     - schematic
     - C9
   * - trip_raw pulses other than one a discharge, sweep and following precharge
     - 0
     - 0
     - extracted
     - C9
   * - Change of lnR with a precharge switch four times as resistive, tt
     - at most 0.1%
     - 0.011%
     - schematic
     - C9
   * - Change of the detector window between the two slopes, on ramps
     - at most 0.3%
     - 0.295% at ff
     - schematic
     - C9
   * - Failed checks of the controller's testbench (logic_bench)
     - 0
     - 0 of 2003
     - model and RTL
     - L2
   * - Raw counts against the trip_raw pulse widths (raw_counts)
     - at most 1 count
     - 0.77 count
     - model and RTL
     - L2
   * - Controller outputs unknown after reset, Icarus (logic_reset)
     - 0
     - 0
     - RTL
     - L2
   * - Setup and hold slack of the routed controller, slow and fast, 5% derate
     - at least 0
     - 0.263 ns (setup, slow), 0.023 ns (hold, fast)
     - routed netlist
     - F3
   * - Routing and antenna violations of the routed controller
     - 0
     - 0
     - routed layout
     - F3
   * - Calibration spread, 3 sigma of the error after trim over 0 to 100 C, tt, trimmed from 1
       conversion and from the mean of 16 (from the current noise onto SENSE alone; the
       detectors' own noise is not included)
     - (none)
     - 0.50 C and 0.14 C
     - model (noise estimated from .noise)
     - SP2
   * - One sigma of a reading from single discharges, 100 C, from the current noise onto SENSE
       alone (the detectors' own noise is not included)
     - (none)
     - 0.19 C (ss) to 0.26 C (ff)
     - model (estimate from .noise)
     - C9
   * - tB at 100 C
     - at least 0.2 us at ff (plan)
     - 581 ns tt, 2.78 us ss, 154 ns ff, 1.22 us sf, 307 ns fs
     - extracted
     - C9
   * - Code at 100 C, ff, with the release dither and with it forced off
     - (none)
     - 2125 and 2119; quantisation step 0.31 C and 3.0 C
     - model and RTL
     - C9
   * - Taps of the release line in one clk period
     - more than 1, fewer than 56
     - 28 tt, 17 ss and sf, 44 ff and fs
     - model and RTL (Liberty delays)
     - C9
   * - Pulse width change through sg13g2_IOPadOut4mA into 10 pF
     - (none)
     - -0.22 ns typical, -0.04 ns slow, -0.16 ns fast
     - kit Liberty
     - D2
   * - Area of the analog core
     - reported
     - 11967 um2
     - layout
     - C9
   * - Area of the controller's cells (controller_area)
     - at most 13000 um2
     - 19970 um2 (missed; 22104 um2 in C13 with a held copy of the first count, 39316 um2 in C9
       with the log2 table)
     - synthesis
     - F3

Noise. ngspice's devices are silent in a transient, so every noise figure here is an estimate: the
model's shot noise is sized from .noise runs of M1 and SENSE at each gate level at each corner,
and applied to each discharge through a seeded generator. Only the current noise onto SENSE is
estimated. Each detector's own input noise also moves its trip and is not included, so these
figures are lower bounds. The repeats of normal mode lower the noise of the short discharge by
the square root of their number. A trim from single conversions leaves a 3-sigma spread of
0.50 C, and the mean of 16 conversions at each trim point brings it to 0.14 C (SP2).

Model. The real-number model (rtl/ll_core_model.sv) integrates the discharge of SENSE with M1's
weak-inversion current, whose slope factor n, prefactor and dependence on its drain voltage are
fitted from DC runs of M1 at both gate levels, with the other current on SENSE from a DC run of
SENSE with M1 removed, with C_S and the pull of M1's drain on VBIAS from AC runs, and with each
detector's offset and delay fitted from the extracted core with M1 taken out, its SENSE discharged
by a bench current that follows M1's modelled current. The first discharge starts at the level
that the release drop leaves, read from one more run of that core with SEL low. Every fit runs at
the corner, in the model bench, before the model is held against that bench's own transistor
sweep. The fitted n is 1.26 (ss) to 1.32 (ff) at 0 C and 1.25 to 1.31 at 100 C, and the
capacitance on SENSE is 1.41 pF (ff) to 1.72 pF (ss) (C9).

Plots
-----

The plots are written by ``make datasheet-plots`` (doc/datasheet_plots.py) from the run folder of
C9: the transistor points from each corner's sweep, the model's lines from the logic bench's 1 C
sweeps through the controller's code.

.. image:: datasheet_lnr.png

lnR against temperature at every corner. Lines: model through the code. Points: extracted core.

.. image:: datasheet_error.png

Error after the trim at 20 and 90 C at every corner. Lines: model through the code, 1 C steps.
Points: extracted core (trip times).

.. image:: datasheet_mismatch.png

Error after trim of each of the 30 mismatch samples (tt, 1.08 V, extracted).

.. image:: datasheet_conversion.png

Conversion time at the normal phase lengths and analog supply current averaged over the
conversion, against temperature at every corner (test-mode sweep, extracted).

.. image:: ll_core_layout.png

Layout of ll_core, 11967 um2 (``make layout-plot``). The sense and drop capacitors lie below the
guard ring, and the trip outputs leave to the right between VSS buses.

Open items
----------

The list ``signoff/pending`` holds every figure not met. For the user of the macro these matter:

- The detectors' share of the ratio error on the real discharge is up to 1.81% at ff, 100 C
  against a 0.3% budget. It is a smooth function of temperature, and the trimmed figures above
  include it.
- VBIAS moves by up to 362 uV during the second discharge's window at ff, 100 C, against a 20 uV
  budget. The figures above include it.
- tB at ff, 100 C is 154 ns, below the plan's 0.2 us, so that the slowest mismatch sample at ss,
  0 C still converts within 24 ms.
- The one-point trim at 50 C (error_one_point, a stretch row) misses its 3 C at ff (3.53 C).
- The controller draws 199 uW averaged over a conversion against a 100 uW budget, and has
  19,970 um2 of cells against a 13,000 um2 target (F3). Between conversions it draws 0.26 uW.
