* lumen-leak analog core
.subckt ll_core VDDA VSS VREF PCHG_N SEL TRIP_HI TRIP_LO
xbias VREF VSS VBIAS VBN VBP ll_bias
xpre VDDA PCHG_N SENSE ll_precharge
xsense SENSE GATE VSS ll_sense
xsel VDDA VSS SEL VBIAS GATE ll_gate_select
* the upper detector takes its input pmos source straight from vref (bias tap 0)
xhi VREF VSS SENSE VBN VSS TRIP_HI ll_trip
xlo VREF VSS SENSE VBN VBP TRIP_LO ll_trip
.ends ll_core
