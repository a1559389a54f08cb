lumen-leak model fit: the detector pair on sense, discharged by a bench current that follows one discharge

* the core without m1, so that sense keeps its own impedance: the sense capacitor, the precharge
* switch, both detectors and (on a drawn core) their wiring; m1's drain capacitance stands beside it,
* and the bench current is m1's current along the fitted discharge, gate pull included
@BENCH_CORE@
xcore vdda 0 vref pchg_n sel pd trip_hi trip_lo sense ll_core_bench
cdrain sense 0 @DRAIN_CAPACITANCE@
bdischarge sense 0 i=pwl(v(sense),
@CURRENT@)

* pins through kit buffers, loaded as the controller loads them; release after one precharge of 4096 clk.
* sel is high in the detector runs, because m1 is out and the gate does not matter here, and a low sel
* would drop sense past the start level at the release; one run with sel low gives the dropped level
xbuf_pchg_n pchg_n pchg_n_in vdda 0 sg13g2_buf_2
xbuf_sel sel sel_in vdda 0 sg13g2_buf_2
xload_hi load_hi trip_hi vdda 0 sg13g2_buf_1
xload_lo load_lo trip_lo vdda 0 sg13g2_buf_1
vpchg pchg_source 0 pulse(0 {vdd} @RELEASE@ 1n 1n 1 2)
rpchg pchg_source pchg_n_in 1k
vsel sel_source 0 @SEL@
rsel sel_source sel_in 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vvdda vdda 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10k

.control
save v(sense) v(trip_hi) v(trip_lo)
option temp=@CELSIUS@ gmin=1e-15
stop when v(trip_lo) > 0.5
tran 1n 100m 0 10u
meas tran precharged max v(sense) from=@RELEASE@ to=@SETTLED@
meas tran dropped find v(sense) at=@DROPPED@
meas tran upper trig v(sense) val=@START@ fall=1 td=@RELEASE@ targ v(trip_hi) val=0.5 rise=1 td=@RELEASE@
meas tran lower trig v(sense) val=@START@ fall=1 td=@RELEASE@ targ v(trip_lo) val=0.5 rise=1 td=@RELEASE@
print precharged dropped upper lower
.endc
.end
