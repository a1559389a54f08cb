* trip detector: current-starved schmitt trigger on vref, threshold set by the vbp tap
.subckt ll_trip VREF VSS IN VBN VBP OUT

* input pmos source node
* with vbp at ground the pull device ties the node to vref. with vbp on an upper tap the
* follower holds it one gate drop below vbp, and the boost device takes the load current
* so that the node stays put while the input pmos turns on
xhead_pull head VBP VREF VREF sg13_hv_pmos w=0.6u l=0.5u ; thick oxide so it stays off on the upper taps, width trims the upper delay
xhead_follow drive VBP head VSS sg13_lv_nmos w=0.5u l=0.5u ; sets the node level
xhead_source drive VBN VREF VREF sg13_hv_pmos w=0.15u l=2u ; crossover current well below the trip current
xhead_boost head drive VREF VREF sg13_lv_pmos w=2u l=0.13u ; wide for a small gate swing at the trip current

* input pmos
xin_p stage IN head head sg13_hv_pmos w=1u l=0.4u ; own n-well tied to head, width set by the gate load allowed on IN

* starved pull-down
xarm stage stage_n foot VSS sg13_lv_nmos w=0.3u l=0.13u ; switch only
xstarve foot VBN VSS VSS sg13_lv_nmos w=0.3u l=3u ; trip current of a few hundred nA at tt

* keeper for hysteresis
* left on before the trip, because gating it from out made the trip slow and unsteady
* at slow slopes
xkeep_in stage IN keep VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum size, cuts the keeper with IN near ground
xkeep keep VBN VSS VSS sg13_lv_nmos w=0.15u l=20u ; about a tenth of the trip current

* output buffer
xinv_p stage_n stage VREF VREF sg13_hv_pmos w=0.3u l=0.4u ; thick oxide because stage may stop 0.3 V below VREF
xinv_n stage_n stage VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; strong against the pmos for a low switching point
xout_p OUT stage_n VREF VREF sg13_lv_pmos w=0.6u l=0.13u ; fast edge into one standard-cell input
xout_n OUT stage_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; half the pmos width for balanced edges

.ends
