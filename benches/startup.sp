Start-up from rest at the typical design point's EMF (rows: function_tt, function)
* The whole IP from rest (every node at 0 V, uic), EN tied to VRECT through 10 kohm, VOUT loaded
* by 75 kohm and 100 pF, the RF source at the EMF that the typical iout_1v0 point needs.
* vout_v is the lowest VOUT over the final window, which must begin after PG's last edge and
* spans several would-be hiccup periods (design-review R8); PG's edges and its end value are
* printed (from 100 ns on: at t = 0 PG and VRECT/2 are both zero). A PG that still toggles in
* the final window is an error, as is a PG that never rises.
* The final window is the last 22 us of 40 us. A would-be hiccup period (an estimate, not a
* run): once PG falls the switch opens at once, C_R (88 pF) recharges from the falling to the
* rising threshold (~0.18 V) in ~0.4 us at ~40 uA, and the soft start brings the switch's gate
* back to its threshold in ~(C_gate + C_M) |V_TH| / I_pd = 0.8 pF x 0.9 V / 0.1 uA ~ 7 us:
* ~7.5 us, so the window spans about three. vout_max_v, VOUT's highest value from PG's first
* rise to the end of the run (design-review F1: an overshoot while the limiter takes over counts,
* not only the final window), is held to the output range's 2.0 V by a project row. The largest
* voltage across a terminal pair of the rectifier's 1.8 V devices after BV first rises and stays
* high (vlvt_bv_v, benches/lvt_range.ctl) is held to 1.95 V by a project row.
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell
Ren EN VRECT 10k
Rload VOUT 0 75k
Cload VOUT 0 100p
.save v(vout) v(pg) v(vrect) v(rfp) v(rfn) v(xdut.vs1) v(xdut.vs2) v(xdut.bv)
+ v(xdut.xrect.x2) v(xdut.xrect.y2) v(xdut.xrect.x3) v(xdut.xrect.y3)
.control
* EMF of the typical iout_1v0 point: emf_v = 0.2962 V, printed by
* `signoff sim signoff/tupwell.toml load_1v0 --corner tt` (rectifier extracted; 1.0 V at the pins)
alterparam emf = 0.2962
reset
let tstop = 40u
let twin = 22u
let tw0 = tstop - twin
tran 40p $&tstop 0 40p uic
let t_end = time[length(time) - 1]
if t_end < 0.999*tstop
  echo "error: the transient stopped at $&t_end s, before its stop time"
  quit 1
end
let pgn = v(pg) - 0.5*v(vrect)
let m_rise = -1
meas tran m_rise when pgn=0 rise=1 from=100n
if m_rise < 0
  echo "error: PG never rises"
  quit 1
end
let n = 0
let k = 1
while k < 40
  let m_edge = -1
  meas tran m_edge when pgn=0 cross=$&k from=100n
  if m_edge < 0
    break
  end
  let n = k
  let last = m_edge
  let k = k + 1
end
let m_vmin = -1
let m_vmax = -1
meas tran m_vmin min v(vout) from=$&tw0 to=$&tstop
meas tran m_vmax max v(vout) from=$&m_rise to=$&tstop
if m_vmin < 0 or m_vmax < 0
  echo "error: no VOUT extremum was found"
  quit 1
end
meas tran m_pgend find v(pg) at=$&tstop
meas tran m_vrend find v(vrect) at=$&tstop
let rise_us = m_rise*1e6
let last_us = last*1e6
let pgend = m_pgend
let vout = m_vmin
let voutmax = m_vmax
echo "pg_rise_us = $&rise_us"
echo "pg_edges = $&n"
echo "pg_last_edge_us = $&last_us"
echo "pg_end_v = $&pgend"
echo "vout_max_v = $&voutmax"
let lvt_detail = 0
.include $ROOT/benches/lvt_range.ctl
if n = 40
  echo "error: PG crossed 40 times or more: it is hiccuping"
  quit 1
end
if last > tw0
  echo "error: PG's last edge lies inside the final window"
  quit 1
end
if m_pgend < 0.5*m_vrend
  echo "error: PG is low at the end of the start-up"
  quit 1
end
echo "vout_v = $&vout"
.endc
.end
