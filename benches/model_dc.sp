lumen-leak model fit: m1 at both gate levels, the other current on sense, and the levels

* m1 with its gate selector and bias string, drain driven
xbias_m1 vref_m1 0 0 vbias_m1 vh_m1 vl_m1 vbn_m1 ll_bias
xsel_m1 vdda 0 sel_m1 vbias_m1 gate_m1 ll_gate_select
xsense_m1 drain_m1 gate_m1 0 ll_sense
vsel sel_source 0 0
rsel sel_source sel_m1 1k
vdrain drain_source 0 0.2
rdrain drain_source drain_m1 1k

* sense with m1 removed: precharge switch off, both detectors loaded, their string
xbias_x vref_x 0 0 vbias_x vh_x vl_x vbn_x ll_bias
xpre_x vdda pchg_n_x sense_x ll_precharge
xhi_x vdda 0 sense_x vh_x vbn_x 0 trip_hi_x ll_trip
xlo_x vdda 0 sense_x vl_x vbn_x 0 trip_lo_x ll_trip
xload_hi_x load_hi_x trip_hi_x vdda 0 sg13g2_buf_1
xload_lo_x load_lo_x trip_lo_x vdda 0 sg13g2_buf_1
vpchg pchg_source 0 {vdd}
rpchg pchg_source pchg_n_x 1k
vsense sense_source 0 0.2
rsense sense_source sense_x 1k

vvdda vdda 0 {vdd}
vvref vref_source 0 {vref}
rvref_m1 vref_source vref_m1 10k
rvref_x vref_source vref_x 10k

.control
* one table a temperature and level; the levels are read with m1's gate at vbias
foreach celsius @TEMPS@
  option temp=$celsius gmin=1e-15
  alter vsel dc=0
  dc vdrain @DRAIN_SWEEP@
  wrdata m1_0_{$celsius}c.txt v(drain_m1) i(vdrain) v(gate_m1)
  dc vsense @SENSE_SWEEP@
  wrdata other_{$celsius}c.txt v(sense_x) i(vsense)
  alter vsel dc=@VDD@
  dc vdrain @DRAIN_SWEEP@
  wrdata m1_b_{$celsius}c.txt v(drain_m1) i(vdrain) v(gate_m1)
  alter vdrain dc=@MID@
  op
  wrdata levels_{$celsius}c.txt v(vbias_m1) v(vh_m1) v(vl_m1) v(gate_m1)
  destroy all
end
.endc
.end
