lumen-leak model fit: m1's pull on its gate, and the noise on sense

* core from its leaves, sense driven: m1's gate against sense at both gate levels
xbias vref 0 0 vbias vh vl vbn ll_bias
xsel vdda 0 sel vbias gate ll_gate_select
xsense sense gate 0 ll_sense
xpre vdda pchg_n sense ll_precharge
xhi vdda 0 sense vh vbn 0 trip_hi ll_trip
xlo vdda 0 sense vl vbn 0 trip_lo ll_trip
xload_hi load_hi trip_hi vdda 0 sg13g2_buf_1
xload_lo load_lo trip_lo vdda 0 sg13g2_buf_1
vsel sel_source 0 0
rsel sel_source sel 1k
vsense sense_source 0 dc @MID@ ac 1
rsense sense_source sense 1k

* m1 alone with its gate held at a copy of vbias, for its gate-drain capacitance
xsense_g drain_g gate_g 0 ll_sense
egate gate_held 0 vbias 0 1
vgate_g gate_held gate_g 0
vdrain_g drain_g_source 0 dc @MID@ ac 1
rdrain_g drain_g_source drain_g 1k

* core from its leaves for .noise: sense held through a noiseless resistor, the input a current
* source into sense, so that the input-referred noise is the current noise onto sense
xbias_n vref_n 0 0 vbias_n vh_n vl_n vbn_n ll_bias
xsel_n vdda 0 sel_n vbias_n gate_n ll_gate_select
xsense_n sense_n gate_n 0 ll_sense
xpre_n vdda pchg_n sense_n ll_precharge
xhi_n vdda 0 sense_n vh_n vbn_n 0 trip_hi_n ll_trip
xlo_n vdda 0 sense_n vl_n vbn_n 0 trip_lo_n ll_trip
xload_hi_n load_hi_n trip_hi_n vdda 0 sg13g2_buf_1
xload_lo_n load_lo_n trip_lo_n vdda 0 sg13g2_buf_1
vsel_n sel_n_source 0 0
rsel_n sel_n_source sel_n 1k
vsense_n sense_n_source 0 @MID@
rsense_n sense_n_source sense_n 1k noisy=0
iinput 0 sense_n dc 0 ac 1

vpchg pchg_source 0 {vdd}
rpchg pchg_source pchg_n 1k
vvdda vdda 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10k
rvref_n vref_source vref_n 10k

.control
foreach celsius @TEMPS@
  option temp=$celsius gmin=1e-15
  foreach level 0 1
    if $level = 0
      alter vsel dc=0
      alter vsel_n dc=0
    else
      alter vsel dc=@VDD@
      alter vsel_n dc=@VDD@
    end
    ac dec 10 1e3 1e9
    let pull = v(gate)/v(sense)
    let overlap = i(vgate_g)/v(drain_g)
    wrdata ac_{$level}_{$celsius}c.txt real(pull) imag(pull) imag(overlap)
    destroy all
    op
    wrdata op_{$level}_{$celsius}c.txt i(vsense_n) v(gate_n)
    destroy all
    noise v(sense_n) iinput dec 10 @NOISE_BAND@
    setplot noise1
    wrdata noise_{$level}_{$celsius}c.txt inoise_spectrum
    destroy all
  end
end
.endc
.end
