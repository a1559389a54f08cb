Design failures
===============

Each failure met while building the first cut is kept here with its cause and its fix. Figures
come from schematic runs of ``signoff sim`` named in each note.

Detector memory after a short precharge
---------------------------------------

The first detector design gave a tB 3% longer at tt, 0 C when the precharge before the second
discharge lasted 16.4 us (convert bench) than when it lasted 0.5 ms (sweep bench). At ss, 0 C the
second discharge of the convert bench did not trip at all. The cause was the detector's internal
stage node, which was reset after each trip only through one starve unit carrying picoamperes at
cold corners, so it was still near 0.58 V when SENSE was released again.

Fix: the detector was redesigned with a trip current about 500 times higher (lv starve device
w=0.3u l=3u on a 0.3 V tap) and a regulated source node for the input pmos. A comparison of tB
between the convert and sweep benches at tt, 0 C was made on that design by hand and is not
repeated by any current run. The detector has since been replaced (below), and its precharge
recovery is exercised by every sweep and convert run, whose precharge lasts one strobe period.

Detectors at two operating points
---------------------------------

In the second detector design the upper detector's input source node sat at VREF, while the
lower one's was regulated only near its trip, and both ran from VREF. On ramps at ff, 100 C the
window was 0.17% wider at the first discharge's slope and 1.35% narrower at the second's, and
through a 2 kOhm VREF line the error after trim at ff reached 2.63 C. The detector was replaced by
one design for both instances: the input source node is a thick-oxide follower from the level tap,
fed from VDDA by a mirrored bias current, so both detectors work at one operating point and VREF
feeds only the strings and gates. The trip_pair bench shows the window change between the two
slopes at every corner (own row detector_window).

Convergence at picoampere currents
----------------------------------

Transient runs stopped with "timestep too small" at tt, 0 C, first at the trip of the upper
detector and then at the reset edge at ff, 0 C, with trouble reported on a divider node. The
default abstol of 1 pA is larger than the currents that decide these nodes. The options were set
to reltol=1e-4, abstol=1e-15, chgtol=1e-16 with Gear integration for every bench. The point of
failure still moves with the tolerances: mismatch sample 21 at tt, 1.08 V stopped at the release
edge of its 90 C case with these options and ran with chgtol=1e-17. A case that stops with
"timestep too small" is therefore run again by ``benches/pairs.py`` with chgtol=1e-17,
abstol=1e-16 and chgtol=1e-18 in turn. Every attempt keeps its log, the number of retries is
printed as ``retries_<case>``, and a case that fails every attempt fails the bench.

Controller co-simulation cannot be restarted
--------------------------------------------

A deck that looped over the six temperatures ran the first conversion and then hung: after the
second ``tran`` (with or without ``reset``) the Icarus controller behind d_cosim no longer
responded, and the transient ran on to its stop time. Fix: every conversion is one ngspice deck,
written from ``benches/pair.sp`` and run in turn by ``benches/pairs.py``. The sweep, supply and
precharge benches are therefore command benches.

Start-up trips taken as discharge trips
---------------------------------------

The first benches stopped at the first rise of TRIP_LO, which came at power-up, before the
bridges of the controller had defined levels. Fix: the benches stop on trip_raw, which is gated
by the registered PCHG_N, and every trip measure starts at the release that it belongs to.

Loop variable named temp
------------------------

A ``foreach temp`` loop in a .control block printed its figures under the label of 27 C, because
``option temp`` also sets the shell variable temp. The loop variable is now ``celsius``.

Conversion time after the detector redesign
-------------------------------------------

The redesigned detector trips lower (V_H 0.52 to 0.71 V, V_L 0.12 to 0.38 V), so the first
discharge runs further. With M1 at w=3u the conversion at ss, 0 C, 1.08 V took 32.0 ms against the
30 ms limit (convert bench). At w=4u it took 21.1 ms, but mismatch sample 23 took 30.3 ms. M1 is
now w=4.5u, which gives 17.7 ms nominal.

Gate tunnelling of M1
---------------------

The gate-drain tunnelling of M1 itself does not scale with VBIAS, so it acts as other current on
SENSE. With it counted, the sense_other bench gives 1.9% of M1's gate-at-ground current at ss,
0 C against a budget of 0.3% (first detector levels, V_H near 0.8 V). With the redesigned
detector's lower levels and M1 at w=4.5u the figure is 0.84% at ss, 0 C and 0.61% at sf, where
the off current of the precharge switch adds to it at 100 C (``signoff run``, schematic). The
budget is not met, and the row stays open.

Differential comparator too slow for the fast discharge
--------------------------------------------------------

A first replacement detector was a differential pair with a starved tail of about 150 nA. Its
current can only be steered, so the overdrive needed grows with the slope. On a ramp of 7 V/us at
tt it tripped 210 mV late and the lower detector reached ground first, so the window changed by 11%
between the slopes (scratch ramp run). The follower-fed inverter stage replaced it, because its
input current grows without limit with the overdrive.

Shared VBN between the detectors
--------------------------------

With 150 fF on VBN the upper detector's trip kicked the shared bias tap, and at ff, 100 C the
lower detector tripped about 0.5 ns later on the fast slope than on the slow one, a window change
of 0.64% (scratch ramp runs of the detector pair). VBN now has 1.35 pF and the keeper's bias device
a gate of 0.9 um2 in place of 3 um2, which gives 0.28% at ff, 100 C in trip_pair.

Trip times rounded by meas
--------------------------

ngspice's meas keeps seven significant digits of the time it finds. The benches took each window
as the difference of two absolute times of about 1 ms, so tB at 100 C was rounded to 1 ns, 0.5% of
a 200 ns window. The sweep, supply, precharge and convert decks now measure each window as one
trig and targ difference, which keeps seven significant digits of the window itself, and print it
with print at ten digits.

Analog configuration without the solver options
-----------------------------------------------

The first core_sweep run on the extracted core gave windows of exactly 390 us and 120 us and a
negative tB at 20 C. signoff/ll_core.toml had no [spice] options, so ngspice ran with its default
abstol of 1 pA against picoampere currents and stepped 120 us at a time over both trips. The
configuration now sets the same options as the models configuration.

Plots lost across analyses in a deck
------------------------------------

In trip_pair a vector made with let before a transient could not be read after it, because each
analysis opens a new plot. Values that must outlive an analysis are kept in shell variables.

Truncation tolerance and trip times
-----------------------------------

At the ss_bcs crossing core_sweep gave tB at 0 C of 60.07 us with the default trtol, 59.71 us with
abstol=1e-16 and 63.01 us with trtol=1, tmax=1 us or chgtol=1e-17, so the default settings left a
5% error in the fast window (scratch reruns of that case). Every configuration now sets trtol=1.

KLU on the extracted core
-------------------------

KLU factors the extracted core three times as fast as Sparse, but in about half of the sweep
cases it stopped on "timestep too small" at the release edge, and in some convert and precharge
cases it ran on for the bench's 30-minute limit without an answer (a whole run of
signoff/lumen_leak.toml with KLU first, 129 minutes on 5 cores). The 1 Ohm supply resistors and
rshunt were tried and did not cure it. The benches use Sparse again.

Other current at the lower levels
---------------------------------

The redesigned detector lowered the timed window to 0.15 to 0.30 V, which brought the other
current at ss, 0 C from 0.84% to 0.21% of M1's gate-at-ground current, because M1's gate-drain
tunnelling falls with the drain voltage. At sf, 100 C it rose from 0.61% to 0.78%, because the
off current of the precharge switch grows with its drain-source voltage (sense_other, schematic
leaves). The row stays open.

Bench time on the extracted core
--------------------------------

CI took 64 minutes with every sweep, convert and supply case on the extracted core. Three causes
were found in scratch runs with ngspice's rusage (tt, 0 C and 100 C sweep cases, ss, 0 C convert
case). Sparse spent two thirds of each case factoring, about 1.5 ms a factorisation. That cost
follows the coupling capacitors between the resistor strings and the other nets (with those
coupling capacitors taken to ground in a scratch copy it fell thirty-fold). It moved erratically
with which couplings were kept, so no layout change was made for it. The held strobe still set a
breakpoint at each edge of its zero-height pulse, which gave 4 in 5 timepoints of the ss, 0 C
conversion (270 s, 108 s without). Kit buffers on the tester pins added about 120 timepoints an
edge and loaded nothing of the core (75 s, 41 s without, tt, 100 C, the same t0 and tB within
2e-5). The held strobe now has a 1 s period, the tester pins and the busy, done and sdo outputs
go through the bridges alone, and a bench runs its cases side by side.

Starting the supplies from the operating point in place of the 10 us ramp saved another 11% in
the scratch case, but on the schematic at tt, 90 C it stopped on "timestep too small" in a string
resistor after the last trip, with every retry setting. The ramp was put back, and that case
then passes with the same t0 and tB. With these changes CI takes 41.5 minutes (C2 in the README),
above the 30 minutes aimed at.

The erratic factoring cost was the pivot order. Sparse chooses it at the first factorisation,
which is the operating point, where the capacitors are open and the coupling capacitors carry no
value. The order then suits the DC matrix and fills in badly once the transient stamps the
couplings. Every source of the conversion bench starts at 0 V, so the all-zero state at t = 0 is
its operating point, and the transient now starts with uic. Sparse then orders the matrix with the
capacitors in it. In the scratch case (tt, 0 C sweep) the factoring time fell from 36.7 s to 2.1 s
and the case from 56 s to 14 s, and t0 and tB moved by less than 2e-6. Rerun with uic (`signoff
sim` of sweep at tt and ff, convert at ss with 30 samples, precharge at tt), the figures
compared agreed with C2 to its printed digits (err_abs_max_c 1.97362 at ff, mismatch_finishing
28.1077 ms).

Source stepping in the model's decks
------------------------------------

In the model bench's first core decks at ss, 20 and 50 C, the operating point fell back on source
stepping. With the default gmin of 1e-12 S the whole discharge at ss, 20 C then ran 12% fast
(window0 1.15305 ms against 1.22072 ms), and model_err_c read 4.37 C. In the large DC deck the
same fallback left M1's current 0.7% high at tt, 0 C. Every deck of the model bench now sets gmin
to 1e-15 S, which gives the same result as 1e-13 S. Its core decks later took the conversion
bench's start, supplies ramped from 0 V and uic, so they have no operating point at all. With uic
the lower detector's output rose for a moment during the supply ramp and stopped the run at once,
so the stop on the lower trip is now set only after the release. Without an operating point gmin
no longer mattered (lnR within 8e-5 of core_sweep's, which keeps the default, at tt, ss and ff),
so the model bench now runs core_sweep's own deck, one temperature a deck.

Detectors fitted on the schematic leaves
----------------------------------------

The model's detectors were first fitted from the schematic leaves (ll_trip, ll_bias and ll_sense)
around a sense node discharged by a bench current. At ff the model then missed the extracted core
by 1.2 C (the bench current was cut off below V_L), 0.54 C once that was mended, 0.52 C with C_S
lowered to about 124 fF, and 1.03 C with the extracted wire capacitances put on the detectors'
inner nets. The trips depend on the real impedance of SENSE and of the detectors' inner nodes. The
fit now runs the extracted core with M1's two devices taken out and SENSE brought out, with M1's
drain capacitance beside it from an AC run, and model_err_c at ff fell to 0.14 C (make
model-params).

Tap count of the release line
-----------------------------

The first normal-mode controller counted the ones of the 56 tap samples in one clk. Through the
flow this path missed setup by 0.85 ns at the slow corner with the 5% derate (signoff sim of
flow), and the code difference and the ends of the counter and phase timer were within 0.4 ns of
failing in other runs. The count now takes two clk (seven-tap groups, then their sum), the ends of
the counter and of the phase timer are registered, and the code difference is registered before
code is written, so ENCODE lasts 27 clk. Setup slack became 0.226 ns (signoff sim of flow). The
delay line's instances were first named cell, a keyword of SystemVerilog, which the flow's reader
refused.

Output pad in ngspice
---------------------

A bench of trip_raw through the kit's sg13g2_IOPadOut4mA stopped on "timestep too small" in the
pad's antenna diode at the first edge, at tt, ss and ff, with the project's tolerances, with
abstol 1e-12, with reltol 1e-3 and with trapezoidal integration. The pad skew in the datasheet
is taken from the kit's Liberty tables of that pad instead.

An accidental coupling that hid part of the error
-------------------------------------------------

The drawn core passed error_trimmed at ff (1.97 C) only because the Metal4 bus channel ran TRIP_HI
two tracks from VL. The extraction held 1.76 fF from TRIP_HI to VL, 0.64 fF from TRIP_LO to VL and
0.56 fF from TRIP_HI to VH. The TRIP_HI edge lifted VL by about 3.5 mV, which decays with the tap's
0.1 us time constant, so on the fast second discharge the lower detector tripped early. With that
capacitor removed from the extraction the ff error was 2.30 C. The trip outputs are now routed
away from the level nets and SENSE with supply tracks between, and the own row trip_coupling
holds every coupling from a trip output to VH, VL, VBN, VBIAS, VREF or SENSE under 0.1 fF
(couplings bench on the extraction).

Untimed fall from VDDA
----------------------

74% of the conversion at ss, 0 C (13.9 of 18.9 ms) was the fall of SENSE from VDDA to V_H, which
is not timed. M1's current rises with its drain voltage, but not enough to make the 0.8 V fall
short against the 0.15 V window. The hot discharges could not be made slower without missing the
conversion time. ll_drop now takes SENSE from VDDA to about a third of VDDA at the release of the
first discharge through a capacitor whose lower plate falls, and M1 and the sense capacitance were
resized for a window about three times as long (tB at ff, 100 C from 47 ns to 0.17 us on the
schematic, signoff sim of core_sweep).

Detectors tripping below their taps
-----------------------------------

With the drop in place the first discharge at ss, 0 C still took 4.75 ms from the release to the
upper trip, for a fall of 60 mV to the tap (signoff sim of convert on the schematic). Each detector
tripped 40 mV below its tap at ss, 0 C and 64 mV below at ff, 100 C, so the lower trip at ff,
100 C sat at 82 mV, under 4 kT/q. At the trip the input PMOS carried twice the bias current and its
follower once, so the input needed a larger source-gate voltage than the follower that set its
source. The head current is now four times the bias, so both carry two at the trip, and the taps
moved up by two units (V_L 200 mV, V_H 350 mV). The trips now sit 2 to 21 mV below the taps, and
the lower trip at ff, 100 C is at 179 mV (core_sweep on the schematic).

Detector bias tripled
---------------------

To shorten the detectors' lag on the fast discharge, the bias device was made three times as wide.
The detectors then tripped above their taps (the upper at up to 0.47 V at ff, 100 C), the log ratio
at 100 C fell to 2.1, and the analog current at tt, 27 C reached 6.39 uA against 4 uA (core_sweep
and convert on the schematic). The bias device was set back to w=0.6u.

Co-simulation time reversal
---------------------------

One of 30 mismatch samples of the convert bench at ss, 0 C stopped with "time reversal in Icarus
Shim VPI", when ngspice took back a time step across a controller event. The conversion runner
now runs such a case again with the next solver tolerances, as it does for "timestep too small",
and reports the retries.

Finger width and the inversion coefficient
------------------------------------------

M1 at w=9u, l=0.3u in two fingers gave an inversion coefficient of 0.053 at ff, 100 C (m1_ic on the
schematic), where w=4.5u in two fingers had given 0.039 at the same length, because the wider
fingers carry more current at the same gate voltage. The length was cut to 0.27u (0.040), and the
capacitors were resized for the lower current.

Model without the release drop
------------------------------

The real-number model first started both discharges at the precharge level. With 1.57 pF on
SENSE its first discharge at ss, 0 C then spent most of its time in the fall from VDDA, which the
core no longer makes, so the logic bench's 1 C sweeps at ss ran on for minutes of Icarus time per
conversion and were stopped. The model bench now reads the level that the release drop leaves
from one more detector run with SEL low (v_drop in the parameter sets), and the model starts its
first discharge there. The detector runs themselves keep SEL high, so their trips are still timed
from a fall through the start level.

Clock lost beyond the idle gate
-------------------------------

The runs named flow1 to flow13 in the notes below are runs of ``python3 benches/flow.py`` on the
working tree while the power-down and the gated controller were built, after commit f736c5e; their
folders were not kept.

The first gated controller held clk high with an or gate placed ahead of the test multiplexer. The
routed design then timed only strobe paths (worst setup 6.8 ns at slow, run flow1 of the power
work), because OpenSTA dropped clk beyond a gate whose enable comes from flip-flops that the gate
clocks, ahead of a second clock's multiplexer; a five-cell case reproduced it. Each clock is now
held high by its own or gate and the two are joined by an and gate. With the clocks still defined
at their ports and kept apart by false paths, a later routing again timed strobe alone (flow8), so
both clocks are now defined at the join gate's output, where nothing can lose them.

A clock tree on the gated nets
------------------------------

With the stock tree builder the controller drew 604 uW averaged over a conversion at 27 C, of which
387 uW went into the buffers that the builder put on every gated net, including the root and the
synchroniser's three flip-flops (gate-level power run on flow1). The clocks are now removed before
the placement's repair (flow/unclocked.tcl), which buffers the wide nets like any other net, and no
tree is built; post_cts.tcl reads the clocks again for the repair of hold. With the held count, the
code and the encoder gated behind the sequence's gate, their placement-buffered clocks came late
enough that the repair of hold put chains of buffers into the encoder's adder, and setup missed by
0.15 to 0.68 ns at slow (flow9 to flow12). Each of them has its own gate from the root again, which
closed setup (flow13).

Upper count bits at the end of the cascade
------------------------------------------

With every count and timer bit up to bit 6 in the cascade and the upper bits clocked from its last
gate, the upper bits changed up to seven gates and a placement buffer after the root. The timer's
enable then missed setup by 3.2 ns at slow, and hold by 4 ns into the upper bits (flow4). The upper
bits are now clocked through one gate from bit 0's clock, enabled when the six low bits are all
ones, and the phase ends test single bits (timer bits 8, 12 and 22) or three (the count's top).

Gate-level run from unknown gate latches
----------------------------------------

The kit's models of sg13g2_lgcp_1 start with an unknown latch, and the controller's root clock is
held high from reset, so no latch ever opened and the first start made every flip-flop unknown in
the gate-level run. The power testbench raises start during reset, which lets clk through while the
flip-flops are held; silicon needs no such step, because a latch that powers up either way gates
nothing until the root clock first falls.

Discharge end seen only through the window
------------------------------------------

A controller that ended each discharge on the synchronised window closing stalled in the test-mode
conversions of the transistor benches, where the tester holds the strobe low from the release to
the lower trip, so no strobe ever sampled the window. TRIP_LO has its own synchroniser again, and
the discharge ends on it.

A keyword as an instance name
-----------------------------

The first clock gate named its kit cell instance ``cell``, a keyword of SystemVerilog that the
flow's slang front end refused while Icarus accepted it. It is now ``kit_gate``.

Timer restart through the repeat test
-------------------------------------

The runs flowA to flowD in this note and the next are runs of ``python3 benches/flow.py`` on the
working tree after commit 26afc62, while the held register was taken out; their folders were not
kept. The timer restarted on any change of the next phase, which passes the repeat test (an
incrementer of the discharge number and a compare with 2^octaves), and the end of a discharge
had grown a multiplexer for test mode. The path leaves a flip-flop of the sequence, one gate deep,
and ends at the timer's gate, whose latch closes at the root edge. Setup missed by 1.7 ns at slow,
and the flow's repair strung some 30 buffers on one net of the incrementer (flowA). The timer now
restarts on start, on the end of each precharge and on the end of each discharge, and the repeat
test compares the discharge number with 2^octaves - 1 directly.

Incrementer and squarer at the slow corner
------------------------------------------

The count's 17 upper bits gained a shift input for the normalisation in place, and their ripple
incrementer then missed setup before the clock stage by 0.55 ns at slow, as did the squarer's
14-bit adder. The repair again strung chains of 25 to 30 buffers, which after routing left setup
at -0.88 and -0.74 ns (flowB, flowC). The squarer now takes a step every second clk and is timed
as a two-cycle path, and the count and the timer keep their upper bits in two gated groups of 8
and 9 bits (flowD, 0.18 ns).

A single window flip-flop
-------------------------

The window was taken by one flip-flop whose output the clock gates' latches and the sequence's
flip-flops sampled a period later, and the discharge ended when the synchronised window closed.
The review (X1, X2) found that this leaves the MTBF to an uncharacterised time constant, and that
a TRIP_HI pulse at a release ends the discharge with a few counts. The window has two root-clocked
flip-flops again, and TRIP_LO is read on the clk after the window closes; trip_hi_pulses in the
logic bench makes four releases of the conversion where two are due without that reading.

Parallel layout builds sharing the kit's temp modules
-----------------------------------------------------

Sign-off builds the two circuit faults with ``make layout`` in two copies of the tree at once. The
kit's pycell library writes each preprocessed pycell module to a fixed name in the temp folder
(``/tmp/ntap1_code_pre.py`` and the like), imports it and deletes it, so one KLayout run can delete
a module that the other is still loading. C17 failed so: its two fault builds ended 0.3 s apart, and
trip_input_thin_oxide's stopped with FileNotFoundError on ``/tmp/ntap1_code_pre.py``. Six copies
built at once failed 4 of 30 times (B1). The Makefile now runs KLayout with TMPDIR in the tree's own
``build/klayout_tmp``: the same six copies then built 60 of 60 times (B2), and the one GDS compared
against one from B1 was identical.
