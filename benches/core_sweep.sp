lumen-leak analog core alone: both discharges at the six temperatures

xcore vdda 0 vref pchg_n sel pd trip_hi trip_lo ll_core

* pins through kit buffers, loaded as the controller loads them
xbuf_pchg_n pchg_n pchg_n_in vdd 0 sg13g2_buf_2
xbuf_sel sel sel_in vdd 0 sg13g2_buf_2
xload_hi load_hi trip_hi vdd 0 sg13g2_buf_1
xload_lo load_lo trip_lo vdd 0 sg13g2_buf_1

* supplies, reference and gate level rise from 0 V in 10 us, so the all-zero state is the operating point
vvdd vdd 0 pwl(0 0 10u {vdd})
vvdda vdd vdda 0
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10k

* release after one precharge of 4096 clk; sel is switched between the runs
.param gate_level=0
vpchg pchg_source 0 pulse(0 {vdd} 16.384u 1n 1n 1 2)
rpchg pchg_source pchg_n_in 1k
vsel sel_source 0 pwl(0 0 10u {gate_level*vdd})
rsel sel_source sel_in 1k
vpd pd_source 0 0
rpd pd_source pd 1k

.control
set steps = 0
set previous = 0
set lowest = 1e9
set worst = 0
foreach celsius 0 20 50 75 90 100
  foreach level 0 1
    alterparam gate_level = $level
    reset
    option temp=$celsius
    * uic skips the op, whose matrix has no capacitors, so Sparse orders the extracted core for the
    * transient; the lower trip is watched only from the release, because it rises during the ramp.
    * the run then goes on to 0.15 V, because a detector may trip above its tap
    stop when v(pchg_n) > 0.75
    tran 1n 100m 0 10u uic
    delete all
    stop when v(trip_lo) > 0.5
    resume
    delete all
    stop when v(xcore.sense) < 0.15
    resume
    delete all
    meas tran window trig v(trip_hi) val=0.5 rise=1 td=16.384u targ v(trip_lo) val=0.5 rise=1 td=16.384u
    set window{$level} = "$&window"

    * the window that sense itself takes between the two level taps, for the detectors' share of the error
    meas tran upper find v(xcore.vh) at=16.384u
    meas tran lower find v(xcore.vl) at=16.384u
    meas tran ideal trig v(xcore.sense) val=$&upper fall=1 td=16.384u targ v(xcore.sense) val=$&lower fall=1 td=16.384u
    set ideal{$level} = "$&ideal"
  end
  let lnr = ln($window0/$window1)
  let detector = 100*ln(($window0/$ideal0)/($window1/$ideal1))
  echo "t0_{$celsius}c = $window0"
  echo "tb_{$celsius}c = $window1"
  echo "lnr_{$celsius}c = $&lnr"
  echo "detector_error_pct_{$celsius}c = $&detector"
  if abs(detector) > abs($worst)
    set worst = "$&detector"
  end
  if $steps > 0
    let step = $previous - lnr
    if step < $lowest
      set lowest = "$&step"
    end
  end
  set previous = "$&lnr"
  set steps = 1
end
echo "lnr_step_min = $lowest"
let worst_abs = abs($worst)
echo "detector_error_pct_max = $&worst_abs"
.endc
.end
