* release drop: a capacitor from sense to a node that falls at each release with m1's gate at ground
.subckt ll_drop VDDA VSS PCHG_N SEL SENSE

* pchg_n delayed by two inverters, so the precharge switch is off before the drop
xdn1 PCHG_B PCHG_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdp1 PCHG_B PCHG_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xdn2 PCHG_D PCHG_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdp2 PCHG_D PCHG_B VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* kick = nor(pchg_d, sel): high only in a precharge with the gate at ground, so the drop comes only in
* the first discharge phase and vbias never sees it
xkn1 KICK PCHG_D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xkn2 KICK SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xkp1 KICK_P SEL VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xkp2 KICK PCHG_D KICK_P VDDA sg13_lv_pmos w=0.5u l=0.13u

* drop capacitor, 1.04 pF: two thirds of sense's total, so sense falls from vdda to a third of vdda,
* 45 mV above the upper trip at 1.08 v
xck SENSE KICK cap_cmim w=26.25u l=26.25u
.ends ll_drop
