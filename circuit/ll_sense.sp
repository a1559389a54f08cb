* sense node and leakage device
.subckt ll_sense SENSE GATE VSS
* leakage device: l=0.27u keeps the inversion coefficient at vbias under 0.05 at ff, 100 c, and has a
* quarter less spread of current over corners and temperature than l=0.25u. w=9u for matching, because
* the slowest mismatch sample at ss, 0 c sets the conversion time. two fingers keep one drain on sense
xm1 SENSE GATE VSS VSS sg13_lv_nmos w=9u l=0.27u ng=2
* sense capacitor, 0.50 pF; with the drop capacitor 1.57 pF, so the slowest mismatch sample at ss, 0 c
* finishes within 24 ms
xcs SENSE VSS cap_cmim w=18.25u l=18.25u
.ends ll_sense
