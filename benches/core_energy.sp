lumen-leak analog core over the start of a conversion: wake, first precharge, release and one refill

xcore vdda 0 vref pchg_n sel pd trip_hi trip_lo ll_core

* pins through kit buffers, as in the idle bench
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

* phases: power-down, the first precharge of 4096 clk, a partial discharge, then a second precharge
* of 4096 clk with sel high, as the conversion has it
.param wake=12u precharge={4096*4n} release={wake+precharge} refill={release+15u} stop={refill+precharge}
.csparam wake={wake}
.csparam release={release}
.csparam refill={refill}
.csparam stop={stop}
.csparam supply={vdd}
vpd pd_source 0 pwl(0 0 10u {vdd} {wake} {vdd} {wake+1n} 0)
rpd pd_source pd_in 1k
vpchg pchg_source 0 pwl(0 0 {release} 0 {release+1n} {vdd} {refill} {vdd} {refill+1n} 0)
rpchg pchg_source pchg_n_in 1k
vsel sel_source 0 pwl(0 0 {refill} 0 {refill+1n} {vdd})
rsel sel_source sel_in 1k

.control
save i(vvdda) i(vvref) v(xcore.sense) v(xcore.vl)
* uic as in the idle bench: the all-zero state is the operating point, and an op could fail into a
* transient of its own and leave the detectors' latches undecided
tran 10n $&stop 0 100n uic

* the meter takes vdda current as positive, the reference source as negative
let core_current = i(vvdda) - i(vvref)

* wake and first precharge
meas tran wake_charge integ core_current from=$&wake to=$&release

* settled current, 5 to 15 us after the release
let early = release + 5u
let middle = release + 10u
meas tran settled_early avg core_current from=$&early to=$&middle
meas tran settled_late avg core_current from=$&middle to=$&refill
meas tran lower_tap avg v(xcore.vl) from=$&early to=$&refill
let settled_current = (settled_early + settled_late)/2

* second precharge above the settled current: the refill of sense and m1's own current with its
* gate on vbias, which the settled current of a discharge leaves out
meas tran second_total integ core_current from=$&refill to=$&stop
meas tran sense_end find v(xcore.sense) at=$&refill
let second_charge = second_total - settled_current*(stop - refill)

* Scale the refill to a discharge that ends at the lower tap. With sel high the drop capacitor stays
* grounded, so this precharge is the larger of the two kinds and the scaled charge bounds the
* refill of every discharge from above.
let refill_charge = second_charge*(supply - lower_tap)/(supply - sense_end)

let wake_charge_pc = 1e12*wake_charge
let settled_ua = 1e6*settled_current
let settled_drift_na = 1e9*(settled_late - settled_early)
let second_charge_pc = 1e12*second_charge
let partial_swing_v = supply - sense_end
let refill_pc = 1e12*refill_charge
print wake_charge_pc settled_ua settled_drift_na second_charge_pc partial_swing_v lower_tap refill_pc
.endc
.end
