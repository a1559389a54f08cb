lumen-leak analog core powered down: current from vdda and vref, and the nodes it leaves

xcore vdda 0 vref pchg_n sel pd trip_hi trip_lo ll_core

* pins through kit buffers as the controller drives them when idle: pd high, pchg_n and sel low
xbuf_pd pd pd_in vdd 0 sg13g2_buf_2
xbuf_pchg_n pchg_n pchg_n_in vdd 0 sg13g2_buf_2
xbuf_sel sel sel_in vdd 0 sg13g2_buf_2
xload_hi load_hi trip_hi vdd 0 sg13g2_buf_1
xload_lo load_lo trip_lo vdd 0 sg13g2_buf_1

* supplies and reference rise from 0 V in 10 us; the buffers draw from vdd, outside the meter on vdda
vvdd vdd 0 pwl(0 0 10u {vdd})
vvdda vdd vdda 0
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10k
vpd pd_source 0 pwl(0 0 10u {vdd})
rpd pd_source pd_in 1k
vpchg pchg_source 0 0
rpchg pchg_source pchg_n_in 1k
vsel sel_source 0 0
rsel sel_source sel_in 1k

.control
save i(vvdda) i(vvref) v(xcore.sense) v(xcore.vbn) v(xcore.vbias) v(xcore.vh) v(xcore.vl) v(trip_hi) v(trip_lo)
* the all-zero state is the operating point, and uic skips the op, which could fail into a transient of its
* own and leave the detectors' latches undecided; the average runs over the last 20 us, once the ramp's
* charge has settled
tran 10n 100u 0 100n uic
meas tran vdda_current avg i(vvdda) from=80u to=100u
meas tran vref_current avg i(vvref) from=80u to=100u
meas tran sense_v avg v(xcore.sense) from=80u to=100u
meas tran vbn_v avg v(xcore.vbn) from=80u to=100u
meas tran vbias_v avg v(xcore.vbias) from=80u to=100u
meas tran vh_v avg v(xcore.vh) from=80u to=100u
meas tran vl_v avg v(xcore.vl) from=80u to=100u
meas tran trip_hi_v avg v(trip_hi) from=80u to=100u
meas tran trip_lo_v avg v(trip_lo) from=80u to=100u

* the meter takes vdda current as positive, the reference source as negative
let idle_vdda_na = 1e9*vdda_current
let idle_vref_na = -1e9*vref_current
let idle_na = idle_vdda_na + idle_vref_na
print idle_na idle_vdda_na idle_vref_na
print sense_v vbn_v vbias_v vh_v vl_v trip_hi_v trip_lo_v
.endc
.end
