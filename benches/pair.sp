* one test-mode conversion at one temperature: a discharge with m1's gate at ground, then one at vbias
* the pairs runner fills in the fields between @ signs and runs one deck a case, because the
* controller's co-simulation cannot be restarted within one ngspice session

.param level={vdd}

xcore vdda 0 vref pchg_n sel core_pd trip_hi trip_lo ll_core
xctrl vdd 0 rst_n test_mode start strobe test_sel pchg_n sel pd trip_hi trip_lo trip_raw busy done sdo ctrl_io

* the core's power-down: the controller's pd, or in the wake cases a drive of the bench's own
@CORE_PD@

* core supply of the tile and the reference rise together from 0 V in 10 us; the step source is
* moved by the tester between the discharges, and the ripple sources are zero but in the ripple cases
vsupply supply_source 0 pwl(0 0 10u {level})
vripple supply_rippled supply_source @VDD_RIPPLE@
vstep supply_stepped supply_rippled 0
rvdd supply_stepped vdd 1
vvdda supply_stepped vdda_meter 0
rvdda vdda_meter vdda 1
cdecap supply_stepped 0 100p
vvref vref_source 0 pwl(0 0 10u {vref})
vvref_ripple vref_rippled vref_source @VREF_RIPPLE@
rvref vref_rippled vref 10k

* tester pins: the strobe period is the normal precharge of 4096 clk
vrst rst_source 0 pwl(0 0 15u 0 15.001u {level})
rrst rst_source rst_n 1k
* test_mode rises within the first microsecond: the controller holds pd high until it sees test mode, and a
* release of the core's pd in the middle of the supply ramp met time reversals in the co-simulation
vtest test_source 0 pwl(0 0 1u {level})
rtest test_source test_mode 1k
vstart start_source 0 pwl(0 0 18u 0 18.001u {level} 22u {level} 22.001u 0)
rstart start_source start 1k
vstrobe strobe_source 0 pulse(0 {level} 20u 1n 1n 8.192u 16.384u)
rstrobe strobe_source strobe 1k
vsel sel_source 0 0
rsel sel_source test_sel 1k

* tester loads
ctrip_raw trip_raw 0 2p
cbusy busy 0 2p
cdone done 0 2p
csdo sdo 0 2p

.control
save v(xcore.vbias) v(xcore.sense) v(xcore.vh) v(xcore.vl) v(pchg_n) v(trip_hi) v(trip_lo) v(trip_raw) v(busy) v(done) v(supply_source) i(vvdda) i(vvref)
option temp=@CELSIUS@
@SWITCH_ALTER@
let tmax = 10u

* the tester holds the strobe low from each release to the lower trip and until sense is below both
* level taps, because a detector may trip above its tap, then steps on;
* once the second precharge has begun it selects vbias and, in the step cases, moves the supply
* The held strobe gets a 1 s period, because a pulse of zero height still sets breakpoints at
* every edge (four in five timepoints of a conversion at ss, 0 C).
stop when v(pchg_n) > 0.75
* Every source starts at 0 V, so the all-zero state at t = 0 is the operating point. uic skips the
* op, whose matrix has no capacitors, so Sparse orders the extracted core for the transient (four
* times as fast at tt, 0 C).
tran 1n 200m 0 $&tmax uic
delete all
let high = v(supply_source)[length(v(supply_source))-1]
alter @vstrobe[pulse] = [ 0 0 20e-6 1e-9 1e-9 8.192e-6 1 ]
stop when v(trip_raw) > 0.75
resume
delete all
stop when v(trip_raw) < 0.3
resume
delete all
stop when v(xcore.sense) < 0.15
resume
delete all
alter @vstrobe[pulse] = [ 0 $&high 20e-6 1e-9 1e-9 8.192e-6 16.384e-6 ]
stop when v(pchg_n) < 0.3
resume
delete all
alter vsel dc=$&high
alter vstep dc=@STEP@
stop when v(pchg_n) > 0.75
resume
delete all
alter @vstrobe[pulse] = [ 0 0 20e-6 1e-9 1e-9 8.192e-6 1 ]
stop when v(trip_raw) > 0.75
resume
delete all
stop when v(trip_raw) < 0.3
resume
delete all
stop when v(xcore.sense) < 0.15
resume
delete all
alter @vstrobe[pulse] = [ 0 $&high 20e-6 1e-9 1e-9 8.192e-6 16.384e-6 ]
stop when v(done) > 0.75
resume
delete all
stop when v(done) < 0.3
resume
delete all

* phase edges and trip times
let half = high/2
meas tran start0 when v(busy)=$&half rise=1 from=16u
meas tran release0 when v(pchg_n)=$&half rise=1 from=$&start0
meas tran high0 when v(trip_hi)=0.6 rise=1 from=$&release0
meas tran low0 when v(trip_lo)=0.6 rise=1 from=$&release0
meas tran start1 when v(pchg_n)=$&half fall=1 from=$&low0
meas tran release1 when v(pchg_n)=$&half rise=1 from=$&low0
meas tran high1 when v(trip_hi)=0.6 rise=1 from=$&release1
meas tran low1 when v(trip_lo)=0.6 rise=1 from=$&release1
* meas keeps seven significant digits of what it finds, so each window is measured as a
* difference (trig, targ) and not taken from two absolute times, which would round it to 1 ns
meas tran t0_@LABEL@ trig v(trip_hi) val=0.6 rise=1 td=$&release0 targ v(trip_lo) val=0.6 rise=1 td=$&release0
meas tran tb_@LABEL@ trig v(trip_hi) val=0.6 rise=1 td=$&release1 targ v(trip_lo) val=0.6 rise=1 td=$&release1
print t0_@LABEL@ tb_@LABEL@

* the windows that sense itself takes between the two level taps, for the detectors' share of the error
meas tran upper0 find v(xcore.vh) at=$&release0
meas tran lower0 find v(xcore.vl) at=$&release0
meas tran ideal0_@LABEL@ trig v(xcore.sense) val=$&upper0 fall=1 td=$&release0 targ v(xcore.sense) val=$&lower0 fall=1 td=$&release0
meas tran upper1 find v(xcore.vh) at=$&release1
meas tran lower1 find v(xcore.vl) at=$&release1
meas tran ideal1_@LABEL@ trig v(xcore.sense) val=$&upper1 fall=1 td=$&release1 targ v(xcore.sense) val=$&lower1 fall=1 td=$&release1
print ideal0_@LABEL@ ideal1_@LABEL@

* trip_raw pulse widths against the analog windows
meas tran raw0_@LABEL@ trig v(trip_raw) val=$&half rise=1 td=$&release0 targ v(trip_raw) val=$&half fall=1 td=$&release0
meas tran raw1_@LABEL@ trig v(trip_raw) val=$&half rise=1 td=$&release1 targ v(trip_raw) val=$&half fall=1 td=$&release1
print raw0_@LABEL@ raw1_@LABEL@

* reference pin: its load at the start of the conversion and its largest change up to the last trip
meas tran vref_start find i(vvref) at=$&start0
meas tran vref_top max i(vvref) from=$&start0 to=$&low1
meas tran vref_bottom min i(vvref) from=$&start0 to=$&low1
let vref_load_ua_@LABEL@ = -1e6*vref_start
let vref_change_na_@LABEL@ = 1e9*(vref_top - vref_start)
if vref_start - vref_bottom > vref_top - vref_start
  let vref_change_na_@LABEL@ = 1e9*(vref_start - vref_bottom)
end
print vref_load_ua_@LABEL@ vref_change_na_@LABEL@

* vbias during the timed window of the second discharge, against its value at release
meas tran bias_set find v(xcore.vbias) at=$&release1
meas tran bias_high max v(xcore.vbias) from=$&high1 to=$&low1
meas tran bias_low min v(xcore.vbias) from=$&high1 to=$&low1
let excursion = bias_high - bias_set
if bias_set - bias_low > excursion
  let excursion = bias_set - bias_low
end
echo "vbias_excursion_@LABEL@ = $&excursion"

* conversion at the normal phase lengths: two precharges of 4096 clk, both discharges to the
* lower trip, two clk of synchroniser after each
let conv_time_ms = 1e3*(2*4096*4e-9 + (low0 - release0) + (low1 - release1) + 4*4e-9)
echo "conv_time_ms_@LABEL@ = $&conv_time_ms"

* analog current over both precharge-and-discharge spans, divider and detectors included
meas tran charge0 integ i(vvdda) from=$&start0 to=$&low0
meas tran charge0_ref integ i(vvref) from=$&start0 to=$&low0
meas tran charge1 integ i(vvdda) from=$&start1 to=$&low1
meas tran charge1_ref integ i(vvref) from=$&start1 to=$&low1
* the meter takes vdda current as positive, the reference source as negative
let iavg_ua = 1e6*(charge0 - charge0_ref + charge1 - charge1_ref)/((low0 - start0) + (low1 - start1))
echo "iavg_ua_@LABEL@ = $&iavg_ua"

* trip_raw over the conversion and the precharge after it, for the pulse count
wrdata raw_@LABEL@.txt v(trip_raw)
.endc
