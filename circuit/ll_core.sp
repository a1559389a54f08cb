* lumen-leak analog core
.subckt ll_core VDDA VSS VREF PCHG_N SEL PD TRIP_HI TRIP_LO
xbias VREF VSS PD VBIAS VH VL VBN ll_bias
xpre VDDA PCHG_N SENSE ll_precharge
xdrop VDDA VSS PCHG_N SEL SENSE ll_drop
xsense SENSE GATE VSS ll_sense
xsel VDDA VSS SEL VBIAS GATE ll_gate_select
xhi VDDA VSS SENSE VH VBN PD TRIP_HI ll_trip
xlo VDDA VSS SENSE VL VBN PD TRIP_LO ll_trip
.ends ll_core
