* reference divider: vbias and the detector bias taps
.subckt ll_bias VREF VSS VBIAS VBN VBP
* 48 equal rhigh units of about 21 kohm, 1.0 Mohm in all (1.2 uA at tt): taps at k/48 of vref,
* and equal units keep the ratios flat over temperature and the resistor corners
* vbias 5/48 (125 mV), vbn 12/48 (0.300 V), vbp 46/48 (1.150 V)
xr1 N1 VSS VSS rhigh w=0.5u l=7u
xr2 N2 N1 VSS rhigh w=0.5u l=7u
xr3 N3 N2 VSS rhigh w=0.5u l=7u
xr4 N4 N3 VSS rhigh w=0.5u l=7u
xr5 VBIAS N4 VSS rhigh w=0.5u l=7u
xr6 N6 VBIAS VSS rhigh w=0.5u l=7u
xr7 N7 N6 VSS rhigh w=0.5u l=7u
xr8 N8 N7 VSS rhigh w=0.5u l=7u
xr9 N9 N8 VSS rhigh w=0.5u l=7u
xr10 N10 N9 VSS rhigh w=0.5u l=7u
xr11 N11 N10 VSS rhigh w=0.5u l=7u
xr12 VBN N11 VSS rhigh w=0.5u l=7u
xr13 N13 VBN VSS rhigh w=0.5u l=7u
xr14 N14 N13 VSS rhigh w=0.5u l=7u
xr15 N15 N14 VSS rhigh w=0.5u l=7u
xr16 N16 N15 VSS rhigh w=0.5u l=7u
xr17 N17 N16 VSS rhigh w=0.5u l=7u
xr18 N18 N17 VSS rhigh w=0.5u l=7u
xr19 N19 N18 VSS rhigh w=0.5u l=7u
xr20 N20 N19 VSS rhigh w=0.5u l=7u
xr21 N21 N20 VSS rhigh w=0.5u l=7u
xr22 N22 N21 VSS rhigh w=0.5u l=7u
xr23 N23 N22 VSS rhigh w=0.5u l=7u
xr24 N24 N23 VSS rhigh w=0.5u l=7u
xr25 N25 N24 VSS rhigh w=0.5u l=7u
xr26 N26 N25 VSS rhigh w=0.5u l=7u
xr27 N27 N26 VSS rhigh w=0.5u l=7u
xr28 N28 N27 VSS rhigh w=0.5u l=7u
xr29 N29 N28 VSS rhigh w=0.5u l=7u
xr30 N30 N29 VSS rhigh w=0.5u l=7u
xr31 N31 N30 VSS rhigh w=0.5u l=7u
xr32 N32 N31 VSS rhigh w=0.5u l=7u
xr33 N33 N32 VSS rhigh w=0.5u l=7u
xr34 N34 N33 VSS rhigh w=0.5u l=7u
xr35 N35 N34 VSS rhigh w=0.5u l=7u
xr36 N36 N35 VSS rhigh w=0.5u l=7u
xr37 N37 N36 VSS rhigh w=0.5u l=7u
xr38 N38 N37 VSS rhigh w=0.5u l=7u
xr39 N39 N38 VSS rhigh w=0.5u l=7u
xr40 N40 N39 VSS rhigh w=0.5u l=7u
xr41 N41 N40 VSS rhigh w=0.5u l=7u
xr42 N42 N41 VSS rhigh w=0.5u l=7u
xr43 N43 N42 VSS rhigh w=0.5u l=7u
xr44 N44 N43 VSS rhigh w=0.5u l=7u
xr45 N45 N44 VSS rhigh w=0.5u l=7u
xr46 VBP N45 VSS rhigh w=0.5u l=7u
xr47 N47 VBP VSS rhigh w=0.5u l=7u
xr48 VREF N47 VSS rhigh w=0.5u l=7u
* vbias decoupling, 1.9 pF: holds vbias against m1's drain coupling while sense falls
xcdec VBIAS VSS cap_cmim w=36u l=36u
* tap decoupling, 150 fF each: takes the kick of the detector bias gates when a detector switches
xcbn VBN VSS cap_cmim w=10u l=10u
xcbp VBP VSS cap_cmim w=10u l=10u
.ends ll_bias
