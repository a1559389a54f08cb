* reference strings: vbias for m1's gate alone, and the detector levels and bias on a second string
.subckt ll_bias VREF VSS PD VBIAS VH VL VBN

* power-down switch: both strings hang from its drain, so with pd high they drain to vss and every level
* goes to 0 v
xpd STRING_TOP PD VREF VREF sg13_hv_pmos w=120u l=0.6u ng=8 ; under 0.5 mV drop in every corner; l=0.6u halves the off current at ff, 100 c against l=0.4u at the same drop

* vbias string: 48 equal rhigh units of about 21 kohm, 1.0 Mohm (1.2 uA at tt). vbias is 5/48 of vref
* (125 mV), and equal units keep the ratio flat over temperature and the resistor corners
xrb1 B1 VSS VSS rhigh w=0.5u l=7u
xrb2 B2 B1 VSS rhigh w=0.5u l=7u
xrb3 B3 B2 VSS rhigh w=0.5u l=7u
xrb4 B4 B3 VSS rhigh w=0.5u l=7u
xrb5 VBIAS B4 VSS rhigh w=0.5u l=7u
xrb6 B6 VBIAS VSS rhigh w=0.5u l=7u
xrb7 B7 B6 VSS rhigh w=0.5u l=7u
xrb8 B8 B7 VSS rhigh w=0.5u l=7u
xrb9 B9 B8 VSS rhigh w=0.5u l=7u
xrb10 B10 B9 VSS rhigh w=0.5u l=7u
xrb11 B11 B10 VSS rhigh w=0.5u l=7u
xrb12 B12 B11 VSS rhigh w=0.5u l=7u
xrb13 B13 B12 VSS rhigh w=0.5u l=7u
xrb14 B14 B13 VSS rhigh w=0.5u l=7u
xrb15 B15 B14 VSS rhigh w=0.5u l=7u
xrb16 B16 B15 VSS rhigh w=0.5u l=7u
xrb17 B17 B16 VSS rhigh w=0.5u l=7u
xrb18 B18 B17 VSS rhigh w=0.5u l=7u
xrb19 B19 B18 VSS rhigh w=0.5u l=7u
xrb20 B20 B19 VSS rhigh w=0.5u l=7u
xrb21 B21 B20 VSS rhigh w=0.5u l=7u
xrb22 B22 B21 VSS rhigh w=0.5u l=7u
xrb23 B23 B22 VSS rhigh w=0.5u l=7u
xrb24 B24 B23 VSS rhigh w=0.5u l=7u
xrb25 B25 B24 VSS rhigh w=0.5u l=7u
xrb26 B26 B25 VSS rhigh w=0.5u l=7u
xrb27 B27 B26 VSS rhigh w=0.5u l=7u
xrb28 B28 B27 VSS rhigh w=0.5u l=7u
xrb29 B29 B28 VSS rhigh w=0.5u l=7u
xrb30 B30 B29 VSS rhigh w=0.5u l=7u
xrb31 B31 B30 VSS rhigh w=0.5u l=7u
xrb32 B32 B31 VSS rhigh w=0.5u l=7u
xrb33 B33 B32 VSS rhigh w=0.5u l=7u
xrb34 B34 B33 VSS rhigh w=0.5u l=7u
xrb35 B35 B34 VSS rhigh w=0.5u l=7u
xrb36 B36 B35 VSS rhigh w=0.5u l=7u
xrb37 B37 B36 VSS rhigh w=0.5u l=7u
xrb38 B38 B37 VSS rhigh w=0.5u l=7u
xrb39 B39 B38 VSS rhigh w=0.5u l=7u
xrb40 B40 B39 VSS rhigh w=0.5u l=7u
xrb41 B41 B40 VSS rhigh w=0.5u l=7u
xrb42 B42 B41 VSS rhigh w=0.5u l=7u
xrb43 B43 B42 VSS rhigh w=0.5u l=7u
xrb44 B44 B43 VSS rhigh w=0.5u l=7u
xrb45 B45 B44 VSS rhigh w=0.5u l=7u
xrb46 B46 B45 VSS rhigh w=0.5u l=7u
xrb47 B47 B46 VSS rhigh w=0.5u l=7u
xrb48 STRING_TOP B47 VSS rhigh w=0.5u l=7u

* detector string: 48 units of twice the length, 2.0 Mohm (0.6 uA at tt). the levels only have to hold
* still during a conversion: vl 7/48 (175 mV), vbn 11/48 (275 mV), vh 13/48 (325 mV). vh is kept low for
* the upper detector's headroom at 1.08 v, and vl high enough that the lower trip, lag included, stays
* 4 kT/q above m1's source at 100 c
xrd1 D1 VSS VSS rhigh w=0.5u l=14u
xrd2 D2 D1 VSS rhigh w=0.5u l=14u
xrd3 D3 D2 VSS rhigh w=0.5u l=14u
xrd4 D4 D3 VSS rhigh w=0.5u l=14u
xrd5 D5 D4 VSS rhigh w=0.5u l=14u
xrd6 D6 D5 VSS rhigh w=0.5u l=14u
xrd7 VL D6 VSS rhigh w=0.5u l=14u
xrd8 D8 VL VSS rhigh w=0.5u l=14u
xrd9 D9 D8 VSS rhigh w=0.5u l=14u
xrd10 D10 D9 VSS rhigh w=0.5u l=14u
xrd11 VBN D10 VSS rhigh w=0.5u l=14u
xrd12 D12 VBN VSS rhigh w=0.5u l=14u
xrd13 VH D12 VSS rhigh w=0.5u l=14u
xrd14 D14 VH VSS rhigh w=0.5u l=14u
xrd15 D15 D14 VSS rhigh w=0.5u l=14u
xrd16 D16 D15 VSS rhigh w=0.5u l=14u
xrd17 D17 D16 VSS rhigh w=0.5u l=14u
xrd18 D18 D17 VSS rhigh w=0.5u l=14u
xrd19 D19 D18 VSS rhigh w=0.5u l=14u
xrd20 D20 D19 VSS rhigh w=0.5u l=14u
xrd21 D21 D20 VSS rhigh w=0.5u l=14u
xrd22 D22 D21 VSS rhigh w=0.5u l=14u
xrd23 D23 D22 VSS rhigh w=0.5u l=14u
xrd24 D24 D23 VSS rhigh w=0.5u l=14u
xrd25 D25 D24 VSS rhigh w=0.5u l=14u
xrd26 D26 D25 VSS rhigh w=0.5u l=14u
xrd27 D27 D26 VSS rhigh w=0.5u l=14u
xrd28 D28 D27 VSS rhigh w=0.5u l=14u
xrd29 D29 D28 VSS rhigh w=0.5u l=14u
xrd30 D30 D29 VSS rhigh w=0.5u l=14u
xrd31 D31 D30 VSS rhigh w=0.5u l=14u
xrd32 D32 D31 VSS rhigh w=0.5u l=14u
xrd33 D33 D32 VSS rhigh w=0.5u l=14u
xrd34 D34 D33 VSS rhigh w=0.5u l=14u
xrd35 D35 D34 VSS rhigh w=0.5u l=14u
xrd36 D36 D35 VSS rhigh w=0.5u l=14u
xrd37 D37 D36 VSS rhigh w=0.5u l=14u
xrd38 D38 D37 VSS rhigh w=0.5u l=14u
xrd39 D39 D38 VSS rhigh w=0.5u l=14u
xrd40 D40 D39 VSS rhigh w=0.5u l=14u
xrd41 D41 D40 VSS rhigh w=0.5u l=14u
xrd42 D42 D41 VSS rhigh w=0.5u l=14u
xrd43 D43 D42 VSS rhigh w=0.5u l=14u
xrd44 D44 D43 VSS rhigh w=0.5u l=14u
xrd45 D45 D44 VSS rhigh w=0.5u l=14u
xrd46 D46 D45 VSS rhigh w=0.5u l=14u
xrd47 D47 D46 VSS rhigh w=0.5u l=14u
xrd48 STRING_TOP D47 VSS rhigh w=0.5u l=14u

* vbias decoupling, 1.9 pF: holds vbias against m1's drain coupling while sense falls
xcdec VBIAS VSS cap_cmim w=36u l=36u
* level decoupling: takes the kick of the reference input when a detector switches
xcvh VH VSS cap_cmim w=20u l=20u
xcvl VL VSS cap_cmim w=20u l=20u
* vbn decoupling, 1.35 pF: the two detectors share vbn, and the first trip must not move the second
xcbn VBN VSS cap_cmim w=30u l=30u
.ends ll_bias
