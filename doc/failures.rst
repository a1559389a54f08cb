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
w=0.3u l=3u on a 0.3 V tap) and a regulated source node for the input pmos. In the convert bench
tB then agrees with the sweep within 0.004% at tt, 0 C.

Detector delay difference
-------------------------

The two detector instances differ in their operating point, so their delays cancel only in part.
In block runs of the first design, d_LO - d_HI reached -4.2% of the window at ff, 100 C and +5.1%
at fs, 0 C on the fast slope of the second discharge. The redesign holds it within 0.13% at tt, ss,
sf and fs, but not at ff, 100 C, where it is -2.25% on the fast slope and -0.49% on the slow one.
Most of that difference follows temperature smoothly and is removed by the two-point trim: the
sweep at ff reads within 1.12 C after trim. It stays an open item, because it is not small at the
source and the model must carry it.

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
