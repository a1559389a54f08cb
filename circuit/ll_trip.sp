* trip detector: current-starved schmitt trigger on a follower from the level tap, current from vdda
.subckt ll_trip VDDA VSS IN REF VBN PD OUT

* bias mirror from vdda
xbias bias VBN VSS VSS sg13_lv_nmos w=0.6u l=4u ; about 200 nA at tt from the 275 mV tap
xbias_diode bias bias VDDA VDDA sg13_lv_pmos w=0.5u l=2u
xhead_source head bias VDDA VDDA sg13_lv_pmos w=2u l=2u ; four times the bias: at the trip the input and the follower carry two each

* input pmos source node: one gate drop above the level tap, so the trip sits near the tap
xhead_follow VSS REF head head sg13_hv_pmos w=2u l=0.4u ; same device as the input

* holds the source node while the input takes its trip current
xhead_cap head VSS cap_cmim w=5u l=5u

* input pmos
xin_p stage IN head head sg13_hv_pmos w=2u l=0.4u ; own n-well tied to head, thick oxide against tunnelling onto sense

* starved pull-down
xarm stage stage_n foot VSS sg13_lv_nmos w=0.3u l=0.13u ; switch, cut once the output turns
xstarve foot VBN VSS VSS sg13_lv_nmos w=1.2u l=4u ; trip current, twice the bias

* keeper: resets stage while sense is high, cut with sense near ground
xkeep_in stage IN keep VSS sg13_hv_nmos w=0.3u l=0.45u
xkeep keep VBN VSS VSS sg13_lv_nmos w=0.15u l=6u ; small gate, because its charge kicks the shared vbn when the keeper cuts

* power-down: holds stage low, and the output with it, once vbn has gone
xpd stage PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; thick oxide and small, so its off leakage stays far below the trip current at ff, 100 c

* output buffer from vdda
xinv_p stage_n stage VDDA VDDA sg13_hv_pmos w=0.3u l=1u ; thick oxide because stage stops at the source node, well below vdda
xinv_n stage_n stage VSS VSS sg13_lv_nmos w=1u l=0.13u ; low switching point, so the input works at one drain voltage in both detectors
xout_p OUT stage_n VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xout_n OUT stage_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends ll_trip
