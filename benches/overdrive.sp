Overdrive: from rest at the clamp point's EMF, load removed and reconnected (project rows overdrive_*)
* The whole IP from rest (every node at 0 V, uic) with the RF source at the EMF of the typical
* clamp_1v8 point (1.8 V at the pins), VOUT loaded by 75 kohm and 100 pF as in startup. EN is
* tied through 10 kohm to a bench source that follows VRECT, or VSS while EN is low: high from
* the start, low from 12 us to 22 us (10 ns edges), then high again (design-review F1, P4).
* Figures (every one from a measure that must find its event; a missing one is an error):
*   vout_max_v   VOUT's highest value over the whole run (the output range ends at 2.0 V)
*   over the final window, 42-45 us, which starts 20 us after EN rises:
*   vout_min_v   VOUT's lowest value
*   vrect_max_v  VRECT's highest value
*   vrect_pp_mv  VRECT's peak-to-peak: RF ripple at the clamp current is ~1 mV; a limit cycle
*                between the limiter's fast path and its OTA swings VRECT by tens of mV or more
* PG must be above VRECT/2 throughout the final window (an error otherwise).
* Also from benches/lvt_range.ctl and pg_high_below.ctl: the largest voltage across any terminal
* pair of the rectifier's 1.8 V devices after BV first rises and stays high (vlvt_bv_v, project
* row), over the run (vlvt_max_v), before BV rises (vlvt_pre_bv_v) and the time it stays above
* 1.95 V (vlvt_over_us); the longest time PG is high while VRECT is below 1.2 V after PG's first
* rise (pg_high_below_us, project row). Printed, not held by a row: VRECT's highest value over
* the whole run and PG's first rise.
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell
* EN drive: the bench follows VRECT while ctl = 1, VSS while ctl = 0, through 10 kohm
Vctl ctl 0 PWL(0 1 12u 1 12.01u 0 22u 0 22.01u 1)
Ben ens 0 V = v(vrect)*v(ctl)
Ren EN ens 10k
Rload VOUT 0 75k
Cload VOUT 0 100p
.save v(vout) v(pg) v(vrect) v(rfp) v(rfn) v(xdut.vs1) v(xdut.vs2)
+ v(xdut.xrect.x2) v(xdut.xrect.y2) v(xdut.xrect.x3) v(xdut.xrect.y3) v(xdut.bv)
.control
* EMF of the typical clamp_1v8 point: emf_v = 1.1907 V, printed by
* `signoff sim signoff/tupwell.toml clamp_1v8 --corner tt` (rectifier extracted; 1.8 V at the pins)
alterparam emf = 1.1907
reset
let tstop = 45u
let tw0 = 42u
tran 40p $&tstop 0 40p uic
let t_end = time[length(time) - 1]
if t_end < 0.999*tstop
  echo "error: the transient stopped at $&t_end s, before its stop time"
  quit 1
end
let m_vomax = -1
let m_vomin = -1
let m_vrmax = -1
let m_vrpp = -1
let m_vrpk = -1
let m_pgmin = -1e3
let m_rise = -1
meas tran m_vomax max v(vout) from=0 to=$&tstop
meas tran m_vomin min v(vout) from=$&tw0 to=$&tstop
meas tran m_vrmax max v(vrect) from=$&tw0 to=$&tstop
meas tran m_vrpp pp v(vrect) from=$&tw0 to=$&tstop
meas tran m_vrpk max v(vrect) from=0 to=$&tstop
let pgn = v(pg) - 0.5*v(vrect)
meas tran m_pgmin min pgn from=$&tw0 to=$&tstop
meas tran m_rise when pgn=0 rise=1 from=100n
if m_vomax < 0 or m_vomin < 0 or m_vrmax < 0 or m_vrpp < 0 or m_vrpk < 0 or m_pgmin < -100
  echo "error: a measure over the run or the final window found no value"
  quit 1
end
let vomax = m_vomax
let vrpk = m_vrpk
if m_rise < 0
  echo "error: PG never rises"
  quit 1
end
let rise_us = m_rise*1e6
echo "pg_rise_us = $&rise_us"
echo "vrect_peak_v = $&vrpk"
echo "vout_max_v = $&vomax"
let lvt_detail = 1
.include $ROOT/benches/lvt_range.ctl
let t_pg0 = m_rise
.include $ROOT/benches/pg_high_below.ctl
if m_pgmin < 0
  echo "error: PG is low in the final window"
  quit 1
end
let vomin = m_vomin
let vrmax = m_vrmax
let vrpp = m_vrpp*1e3
echo "vout_min_v = $&vomin"
echo "vrect_max_v = $&vrmax"
echo "vrect_pp_mv = $&vrpp"
.endc
.end
