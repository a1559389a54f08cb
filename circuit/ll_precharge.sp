* precharge switch onto sense
.subckt ll_precharge VDDA PCHG_N SENSE
* thick oxide and minimum size: its off current does not cancel and must stay below 0.3% of m1's
* gate-at-ground current at ff, 100 c; its on-resistance still charges sense in nanoseconds
xmp SENSE PCHG_N VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u
.ends ll_precharge
