* sense node and leakage device
.subckt ll_sense SENSE GATE VSS
* leakage device: l=0.25u keeps ic at vbias near 0.035 (ff, 100 c, 1.32 v) and stays clear of the
* junction floor that sets in below 0.2u at ss, 0 c; w=3u puts dis0 near 16 ms at ss, 0 c, 1.08 v
* with tb near 70 ns at ff, 100 c, 1.32 v. two fingers halve the drain area on sense
xm1 SENSE GATE VSS VSS sg13_lv_nmos w=3u l=0.25u ng=2
* sense capacitor, 121 fF: ten times the parasitics on sense
xcs SENSE VSS cap_cmim w=9u l=9u
* estimate: sense wiring to both detectors and the precharge switch
cw SENSE VSS 3f
.ends ll_sense
