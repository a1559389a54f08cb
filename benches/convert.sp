lumen-leak convert: supply ramp, then one conversion stepped at the normal phase lengths

.include ../circuit/ll_core.sp
.include ctrl_io.sp

xcore vdda 0 vref pchg_n sel trip_hi trip_lo ll_core
xctrl vdd 0 rst_n test_mode start strobe test_sel pchg_n sel trip_hi trip_lo trip_raw busy done sdo ctrl_io

* supplies and reference rise together from 0 V in 10 us
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 1
vvdda vdda_source 0 pwl(0 0 10u {vdd})
rvdda vdda_source vdda 1
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 200

* tester pins: the strobe period is the normal precharge of 4096 clk
vrst rst_source 0 pwl(0 0 15u 0 15.001u {vdd})
rrst rst_source rst_n 1k
vtest test_source 0 pwl(0 0 10u {vdd})
rtest test_source test_mode 1k
vstart start_source 0 pwl(0 0 18u 0 18.001u {vdd} 22u {vdd} 22.001u 0)
rstart start_source start 1k
vstrobe strobe_source 0 pulse(0 {vdd} 20u 1n 1n 8.192u 16.384u)
rstrobe strobe_source strobe 1k
vsel sel_source 0 0
rsel sel_source test_sel 1k

* tester loads
ctrip_raw trip_raw 0 2p
cbusy busy 0 2p
cdone done 0 2p
csdo sdo 0 2p

.control
save v(pchg_n) v(trip_raw) v(trip_hi) v(trip_lo) v(busy) v(done) v(vdd_source) i(vvdda) i(vvref)

* the tester holds the strobe low from each release to the lower trip, then steps on;
* after the first discharge it selects vbias
stop when v(pchg_n) > 0.75
tran 1n 200m 0 2u
delete all
let high = v(vdd_source)[length(v(vdd_source))-1]
alter @vstrobe[pulse] = [ 0 0 20e-6 1e-9 1e-9 8.192e-6 16.384e-6 ]
stop when v(trip_raw) > 0.75
resume
delete all
stop when v(trip_raw) < 0.3
resume
delete all
alter @vstrobe[pulse] = [ 0 $&high 20e-6 1e-9 1e-9 8.192e-6 16.384e-6 ]
alter vsel dc=$&high
stop when v(pchg_n) < 0.3
resume
delete all
stop when v(pchg_n) > 0.75
resume
delete all
alter @vstrobe[pulse] = [ 0 0 20e-6 1e-9 1e-9 8.192e-6 16.384e-6 ]
stop when v(trip_raw) > 0.75
resume
delete all
stop when v(trip_raw) < 0.3
resume
delete all
alter @vstrobe[pulse] = [ 0 $&high 20e-6 1e-9 1e-9 8.192e-6 16.384e-6 ]
stop when v(done) > 0.75
resume
delete all

* phase edges and trip times
let half = high/2
meas tran start0 when v(busy)=$&half rise=1 from=16u
meas tran release0 when v(pchg_n)=$&half rise=1 from=$&start0
meas tran high0 when v(trip_hi)=0.6 rise=1 from=$&release0
meas tran low0 when v(trip_lo)=0.6 rise=1 from=$&release0
meas tran start1 when v(pchg_n)=$&half fall=1 from=$&release0
meas tran release1 when v(pchg_n)=$&half rise=1 from=$&low0
meas tran high1 when v(trip_hi)=0.6 rise=1 from=$&release1
meas tran low1 when v(trip_lo)=0.6 rise=1 from=$&release1
let t0 = low0 - high0
let tb = low1 - high1
print t0 tb

* conversion at the normal phase lengths: two precharges, both discharges to the trip, the synchronisers
let conv_time_ms = 1e3*(2*4096*4e-9 + (low0 - release0) + (low1 - release1) + 4*4e-9)
print conv_time_ms

* analog current over both precharge-and-discharge spans, divider included
meas tran charge0 integ i(vvdda) from=$&start0 to=$&low0
meas tran charge0_ref integ i(vvref) from=$&start0 to=$&low0
meas tran charge1 integ i(vvdda) from=$&start1 to=$&low1
meas tran charge1_ref integ i(vvref) from=$&start1 to=$&low1
let iavg_ua = -1e6*(charge0 + charge0_ref + charge1 + charge1_ref)/((low0 - start0) + (low1 - start1))
print iavg_ua
.endc
.end
