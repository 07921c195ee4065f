Datasheet plot: start-up from rest, VRECT, VOUT and PG against time (benches/startup.sp's set-up)
* The whole IP from rest (every node at 0 V, uic), EN tied to VRECT through 10 kohm, VOUT loaded
* by 75 kohm and 100 pF, the RF source (source.inc) at the EMF emf_ds for a time tstop_ds, both
* set per run by the datasheet script (`signoff sim CONFIG ds_startup --at emf_ds=E` and
* tstop_ds; tupwell/datasheet.py): startup.sp's 0.2962 V (1.0 V at the pins, load_1v0 at tt,
* extracted) for the start-up plot, and the EMF that gives 0.7 V at the pins (the datasheet's
* 0.7 V load point at tt) for the low-amplitude run.
* Writes startup.raw with VRECT, VOUT and PG only (the plot's nodes), and prints PG's crossings
* of VRECT/2 from 100 ns on (pg_edges, as startup.sp counts them, up to 200), the first rise,
* and VOUT's lowest and highest values over the last quarter of the run.
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
.param emf_ds=0.2962 tstop_ds=40u
.csparam emf_run={emf_ds}
.csparam tstop={tstop_ds}
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell
Ren EN VRECT 10k
Rload VOUT 0 75k
Cload VOUT 0 100p
.save v(vout) v(pg) v(vrect)
.control
alterparam emf = $&emf_run
reset
tran 40p $&tstop 0 40p uic
let t_end = time[length(time) - 1]
if t_end < 0.999*tstop
  echo "error: the transient stopped at $&t_end s, before its stop time"
  quit 1
end
let pgn = v(pg) - 0.5*v(vrect)
let n = 0
let k = 1
while k < 200
  let m_edge = -1
  meas tran m_edge when pgn=0 cross=$&k from=100n
  if m_edge < 0
    break
  end
  let n = k
  let k = k + 1
end
let m_rise = -1
meas tran m_rise when pgn=0 rise=1 from=100n
let tq = 0.75*tstop
meas tran m_vmin min v(vout) from=$&tq to=$&tstop
meas tran m_vmax max v(vout) from=$&tq to=$&tstop
let rise_us = m_rise*1e6
let vmin = m_vmin
let vmax = m_vmax
echo "emf_v = $&emf_run"
echo "pg_edges = $&n"
echo "pg_rise_us = $&rise_us"
echo "vout_min_v = $&vmin"
echo "vout_max_v = $&vmax"
write startup.raw v(vrect) v(vout) v(pg)
.endc
.end
