* sense node and leakage device
.subckt ll_sense SENSE GATE VSS
* leakage device: l=0.25u keeps the inversion coefficient at vbias under 0.05 at ff, 100 c and clear of
* the junction floor that sets in below l=0.2u at ss, 0 c. w=4.5u keeps every mismatch sample's conversion
* at ss, 0 c, 1.08 v under 30 ms; tb at ff, 100 c then falls below the 0.1 us floor, which gives way first.
* two fingers halve the drain on sense
xm1 SENSE GATE VSS VSS sg13_lv_nmos w=4.5u l=0.25u ng=2
* sense capacitor, 121 fF: ten times the parasitics on sense
xcs SENSE VSS cap_cmim w=9u l=9u
.ends ll_sense
