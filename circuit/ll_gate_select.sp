* gate selector for m1: vss when sel is low, vbias when sel is high, break before make
.subckt ll_gate_select VDDA VSS SEL VBIAS GATE

* sel inverter, minimum size
xmn1 SELB SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp1 SELB SEL VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* non-overlap latch: each enable rises only after the other has fallen through two inverters
* bias_on = nor(selb, gnd_late)
xmn2 BIAS_ON SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmn3 BIAS_ON GND_LATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp2 BIAS_P SELB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmp3 BIAS_ON GND_LATE BIAS_P VDDA sg13_lv_pmos w=0.3u l=0.13u
* gnd_on = nor(sel, bias_late)
xmn4 GND_ON SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmn5 GND_ON BIAS_LATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp4 GND_P SEL VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmp5 GND_ON BIAS_LATE GND_P VDDA sg13_lv_pmos w=0.3u l=0.13u

* complements, then the late copies fed back
xmn6 BIAS_ON_N BIAS_ON VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp6 BIAS_ON_N BIAS_ON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmn7 BIAS_LATE BIAS_ON_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp7 BIAS_LATE BIAS_ON_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmn8 GND_ON_N GND_ON VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp8 GND_ON_N GND_ON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmn9 GND_LATE GND_ON_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmp9 GND_LATE GND_ON_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* transmission gates, thick oxide: their off leakage loads vbias through the divider's
* thevenin resistance, and thin-oxide switches would draw nanoamperes at ff, 100 c
xmtb GATE BIAS_ON VBIAS VSS sg13_hv_nmos w=0.3u l=0.45u
xmtbp GATE BIAS_ON_N VBIAS VDDA sg13_hv_pmos w=0.3u l=0.4u
xmtg GATE GND_ON VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xmtgp GATE GND_ON_N VSS VDDA sg13_hv_pmos w=0.3u l=0.4u
.ends ll_gate_select
