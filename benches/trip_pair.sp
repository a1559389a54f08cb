lumen-leak detector pair on ramps at the slopes of both discharges

* the slow ramp at ff, 0 c stopped on "timestep too small" at a string resistor's thermal node once the
* strings hung from the power-down switch; a finer charge tolerance lets it through
.option chgtol=1e-17

xbias vref 0 0 vbias vh vl vbn ll_bias
xhi vdda 0 sense vh vbn 0 trip_hi ll_trip
xlo vdda 0 sense vl vbn 0 trip_lo ll_trip
xload_hi load_hi trip_hi vdda 0 sg13g2_buf_1
xload_lo load_lo trip_lo vdda 0 sg13g2_buf_1

* m1 alone at mid-window, gate at ground and at vbias, for the two slopes
xsense0 drain0 0 0 ll_sense
xsense1 drain1 vbias 0 ll_sense
vdrain0 drain0 0 0.2
vdrain1 drain1 0 0.2

vvdda vdda 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10k

* sense held high to reset both detectors, then dropped to just above the upper level and ramped
.param slope=1e6
vsense sense_source 0 pwl(0 {vdd} 2u {vdd} 3u 0.5 8u 0.5 {8u + 0.5/slope} 0)
rsense sense_source sense 1k

.control
* c_s and the drop capacitor, 1.54 pF, with the detector inputs and wiring, near enough for the slope
let c_sense = 1.57e-12
set worst = 0
foreach celsius 0 100
  option temp=$celsius
  op
  let slope0 = -i(vdrain0)/c_sense
  let slope1 = -i(vdrain1)/c_sense
  echo "slope0_{$celsius}c = $&slope0"
  echo "slope1_{$celsius}c = $&slope1"
  * shell variables, because each analysis opens a new plot
  set ramp0 = "$&slope0"
  set ramp1 = "$&slope1"
  set window0 = 0
  foreach case 0 1
    if $case = 0
      set rate = $ramp0
    else
      set rate = $ramp1
    end
    alterparam slope = $rate
    reset
    option temp=$celsius
    let tstop = 8e-6 + 0.5/$rate
    let tstep = tstop/20000
    tran $&tstep $&tstop
    meas tran high when v(trip_hi)=0.6 rise=1 from=4e-6
    meas tran low when v(trip_lo)=0.6 rise=1 from=4e-6
    let window = $rate*(low - high)
    echo "window{$case}_{$celsius}c = $&window"
    if $case = 0
      set window0 = "$&window"
    end
  end
  let shift = 100*(window/$window0 - 1)
  echo "window_shift_pct_{$celsius}c = $&shift"
  if abs(shift) > abs($worst)
    set worst = "$&shift"
  end
end
let worst_abs = abs($worst)
echo "window_shift_pct_max = $&worst_abs"
.endc
.end
