* one test-mode conversion at one temperature: a discharge with m1's gate at ground, then one at vbias
* the pairs runner fills in the fields between @ signs and runs one deck a case, because the
* controller's co-simulation cannot be restarted within one ngspice session

.param level={vdd}

xcore vdda 0 vref pchg_n sel trip_hi trip_lo ll_core
xctrl vdd 0 rst_n test_mode start strobe test_sel pchg_n sel trip_hi trip_lo trip_raw busy done sdo ctrl_io

* core supply of the tile, with a step source that the tester moves between the discharges
vsupply supply_source 0 {level}
vstep supply_source supply_stepped 0
rvdd supply_stepped vdd 1
rvdda supply_stepped vdda 1
cdecap supply_stepped 0 100p
vvref vref_source 0 {vref}
rvref vref_source vref 200

* tester pins
vrst rst_source 0 pwl(0 0 2u 0 2.001u {level})
rrst rst_source rst_n 1k
vtest test_source 0 {level}
rtest test_source test_mode 1k
vstart start_source 0 pwl(0 0 3u 0 3.001u {level} 6u {level} 6.001u 0)
rstart start_source start 1k
vstrobe strobe_source 0 pulse(0 {level} 5u 1n 1n 8.192u 16.384u)
rstrobe strobe_source strobe 1k
vsel sel_source 0 0
rsel sel_source test_sel 1k

* tester loads
ctrip_raw trip_raw 0 2p
cbusy busy 0 2p
cdone done 0 2p
csdo sdo 0 2p

.control
save v(xcore.vbias) v(pchg_n) v(trip_hi) v(trip_lo) v(trip_raw) v(done) v(supply_source)
option temp=@CELSIUS@
alter @n.xcore.xpre.xmp.nsg13_hv_pmos[l] = @SWITCH_LENGTH@
let tmax = 10u

* the tester holds the strobe low from each release to the lower trip, then steps on;
* after the first discharge it selects vbias and, in the step cases, moves the supply
stop when v(pchg_n) > 0.75
tran 1n 200m 0 $&tmax
delete all
let high = v(supply_source)[length(v(supply_source))-1]
alter @vstrobe[pulse] = [ 0 0 5e-6 1e-9 1e-9 8.192e-6 16.384e-6 ]
stop when v(trip_raw) > 0.75
resume
delete all
stop when v(trip_raw) < 0.3
resume
delete all
alter @vstrobe[pulse] = [ 0 $&high 5e-6 1e-9 1e-9 8.192e-6 16.384e-6 ]
alter vsel dc=$&high
alter vstep dc=@STEP@
stop when v(pchg_n) < 0.3
resume
delete all
stop when v(pchg_n) > 0.75
resume
delete all
alter @vstrobe[pulse] = [ 0 0 5e-6 1e-9 1e-9 8.192e-6 16.384e-6 ]
stop when v(trip_raw) > 0.75
resume
delete all
stop when v(trip_raw) < 0.3
resume
delete all
alter @vstrobe[pulse] = [ 0 $&high 5e-6 1e-9 1e-9 8.192e-6 16.384e-6 ]
stop when v(done) > 0.75
resume
delete all
stop when v(done) < 0.3
resume
delete all

* trip times
let half = high/2
meas tran release0 when v(pchg_n)=$&half rise=1 from=3u
meas tran high0 when v(trip_hi)=0.6 rise=1 from=$&release0
meas tran low0 when v(trip_lo)=0.6 rise=1 from=$&release0
meas tran release1 when v(pchg_n)=$&half rise=1 from=$&low0
meas tran high1 when v(trip_hi)=0.6 rise=1 from=$&release1
meas tran low1 when v(trip_lo)=0.6 rise=1 from=$&release1
let t0 = low0 - high0
let tb = low1 - high1
echo "t0_@LABEL@ = $&t0"
echo "tb_@LABEL@ = $&tb"

* vbias during the timed window of the second discharge, against its value at release
meas tran bias_set find v(xcore.vbias) at=$&release1
meas tran bias_high max v(xcore.vbias) from=$&high1 to=$&low1
meas tran bias_low min v(xcore.vbias) from=$&high1 to=$&low1
let excursion = bias_high - bias_set
if bias_set - bias_low > excursion
  let excursion = bias_set - bias_low
end
echo "vbias_excursion_@LABEL@ = $&excursion"

* trip_raw over the conversion and the precharge after it, for the pulse count
wrdata raw_@LABEL@.txt v(trip_raw)
.endc
