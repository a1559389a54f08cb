lumen-leak model fit: the sense capacitance of the core without m1, and of m1 alone

* the detector run's core without m1, and m1 alone with its gate at ground, for the sense capacitance
@BENCH_CORE@
@M1@
xcore_d vdda 0 vref_d pchg_n sel pd trip_hi_d trip_lo_d sense_d ll_core_bench
xload_hi_d load_hi_d trip_hi_d vdda 0 sg13g2_buf_1
xload_lo_d load_lo_d trip_lo_d vdda 0 sg13g2_buf_1
vsense_d sense_d_source 0 dc @MID@ ac 1
rsense_d sense_d_source sense_d 1k
xm1_d drain_d 0 0 ll_m1
vdrain_d drain_d_source 0 dc @MID@ ac 1
rdrain_d drain_d_source drain_d 1k

vsel sel_source 0 0
rsel sel_source sel 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vpchg pchg_source 0 {vdd}
rpchg pchg_source pchg_n 1k
vvdda vdda 0 {vdd}
vvref vref_source 0 {vref}
rvref_d vref_source vref_d 10k

.control
foreach celsius @TEMPS@
  option temp=$celsius gmin=1e-15
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let drain = -i(vdrain_d)/v(drain_d)
  let bench = -i(vsense_d)/v(sense_d) + drain
  wrdata cs_{$celsius}c.txt imag(bench) imag(drain)
  destroy all
end
.endc
.end
