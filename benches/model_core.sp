lumen-leak model comparison: the core alone, both discharges at one temperature

xcore vdda 0 vref pchg_n sel trip_hi trip_lo ll_core

* pins through kit buffers, loaded as the controller loads them
xbuf_pchg_n pchg_n pchg_n_in vdd 0 sg13g2_buf_2
xbuf_sel sel sel_in vdd 0 sg13g2_buf_2
xload_hi load_hi trip_hi vdd 0 sg13g2_buf_1
xload_lo load_lo trip_lo vdd 0 sg13g2_buf_1

* supplies, reference and gate level rise from 0 V in 10 us, so the all-zero state is the operating point
vvdd vdd 0 pwl(0 0 10u {vdd})
vvdda vdd vdda 0
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10k

* release after one precharge of 4096 clk; sel is switched between the runs
.param gate_level=0
vpchg pchg_source 0 pulse(0 {vdd} @RELEASE@ 1n 1n 1 2)
rpchg pchg_source pchg_n_in 1k
vsel sel_source 0 pwl(0 0 10u {gate_level*vdd})
rsel sel_source sel_in 1k

.control
* gmin is lowered from its default of 1e-12 S in every deck of this bench. Where an operating point
* fell back on source stepping, the default left m1's current 0.7% high in DC (typical, 0 C) and
* the whole discharge 12% fast in transient (slow, 20 C).
save v(trip_hi) v(trip_lo)
foreach level 0 1
  alterparam gate_level = $level
  reset
  option temp=@CELSIUS@ gmin=1e-15
  * uic skips the op, whose matrix has no capacitors, so Sparse orders the extracted core for the transient;
  * the lower trip is watched only from the release, because it rises for a moment while the supply ramps
  stop when v(pchg_n) > 0.75
  tran 1n 100m 0 10u uic
  delete all
  stop when v(trip_lo) > 0.5
  resume
  delete all
  meas tran window{$level} trig v(trip_hi) val=0.5 rise=1 td=@RELEASE@ targ v(trip_lo) val=0.5 rise=1 td=@RELEASE@
  meas tran finish{$level} when v(trip_lo)=0.5 rise=1 td=@RELEASE@
  print window{$level} finish{$level}
end
.endc
.end
