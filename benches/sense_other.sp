lumen-leak other current onto sense, against m1 with its gate at ground

* sense with m1 removed: precharge switch off, both detectors, their bias
xbias vref 0 0 vbias vh vl vbn ll_bias
xpre vdda vdda sense ll_precharge
xhi vdda 0 sense vh vbn 0 trip_hi ll_trip
xlo vdda 0 sense vl vbn 0 trip_lo ll_trip
xloadhi load_hi trip_hi vdd 0 sg13g2_buf_1
xloadlo load_lo trip_lo vdd 0 sg13g2_buf_1

* m1 alone at the same drain voltage; its gate tunnelling is other current too, because it does not scale with vbias
xsense sense_m1 gate_m1 source_m1 ll_sense
vgate_m1 gate_m1 0 0
vsource_m1 source_m1 0 0

vsense sense_source 0 0.6
rsense sense_source sense 1k
vm1 m1_source 0 0.6
rm1 m1_source sense_m1 1k
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 10
rvdda vdd_source vdda 10
vvref vref_source 0 {vref}
rvref vref_source vref 10k

.control
* results are kept in shell variables, because each op opens a new plot
set worst = 0
foreach celsius 0 100
  option temp=$celsius
  set ratio = 0
  foreach level 0.1 0.2 0.3
    alter vsense dc=$level
    alter vm1 dc=$level
    op
    let now = (abs(i(vsense)) + abs(i(vgate_m1)))/abs(i(vsource_m1))
    if now > $ratio
      set ratio = "$&now"
    end
  end
  echo "other_ratio_{$celsius}c = $ratio"
  if $ratio > $worst
    set worst = $ratio
  end
end
echo "other_ratio_max = $worst"
.endc
.end
