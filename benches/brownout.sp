Brown-out: delivering, then a heavy resistive load for 20 us (project rows brownout_*)
* ----------------------------------------------------------------------------------------------
* brownout.sp: load step to 15 kohm while the IP delivers
* ----------------------------------------------------------------------------------------------
* The whole IP delivering into 75 kohm and 100 pF, EN high, from the corner's delivering state
* (benches/states/), at the typical load_1v0 point's EMF. At t_step a bench-controlled
* conductance in parallel with the load takes VOUT's load to 15 kohm (53.3 uS more, 100 ns edges)
* for t_load and back. The added load is a resistance, so that it draws nothing once the switch
* opens and VOUT has fallen to VSS.
* Figures (each from a measure that must find its event):
*   pg_high_below_us  longest time PG is high while VRECT is below 1.2 V (pg_high_below.ctl)
*   pg_fall_us        PG's first fall after the step, from the step (PG must fall)
*   vrect_pg_fall_v   VRECT at that fall
*   vrect_low_v       VRECT's lowest value while the heavy load is on
*   vout_min_v        VOUT's lowest value over the final 3 us, with PG required high there
*   settle_us, drift_pre_mv   settling from the state, as in rf_step (more than 1 mV is an error)
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
.include $ROOT/benches/states/nodes.inc
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell

* EN through 10 kohm from a bench source that follows VRECT
Ben ens 0 V = v(vrect)
Ren EN ens 10k
Rload VOUT 0 75k
Cload VOUT 0 100p

* heavy load: g_add while the step lasts, linear 100 ns edges
.param g_add=53.333u t_on=5u t_load=20u t_edge=100n
Bstep VOUT 0 I = v(vout)*{g_add}*min(max((time - {t_on})/{t_edge}, 0), 1)
+ * min(max(({t_on} + {t_load} + {t_edge} - time)/{t_edge}, 0), 1)
.save v(vout) v(pg) v(vrect)

.control
let state_found = 0
.include $ROOT/benches/states/delivering.ctl
if state_found <> 1
  echo "error: no starting state for temperature $temp"
  quit 1
end

* ---- EMF: the typical load_1v0 point's; load step at t_step for t_load ----
let emf_low = 0.2962
let t_step = 5e-6
let t_load = 20e-6
let tstop = 45e-6
let max_step = 40e-12
let tw0 = tstop - 3e-6
alterparam emf = $&emf_low
alterparam t_on = $&t_step
alterparam t_load = $&t_load
reset
tran $&max_step $&tstop 0 $&max_step
let t_end = time[length(time) - 1]
if t_end < 0.999*tstop
  echo "error: the transient stopped at $&t_end s, before its stop time"
  quit 1
end
let per = 1/915e6

* ---- settled before the step: 1-us means 2 us apart within 1 mV (judged at the end) ----
let sa0 = t_step - 3e-6
let sa1 = t_step - 2e-6
let sb0 = t_step - 1e-6
let m_sa = -1
let m_sb = -1
meas tran m_sa avg v(vrect) from=$&sa0 to=$&sa1
meas tran m_sb avg v(vrect) from=$&sb0 to=$&t_step
if m_sa < 0 or m_sb < 0
  echo "error: no mean of VRECT before the step"
  quit 1
end
let drift_mv = (m_sb - m_sa)*1e3
let settle = 0
let j = 0
while j < t_step/50e-9 - 20
  let tr0 = j*50e-9
  let tr1 = tr0 + per
  let m_r = -1
  meas tran m_r avg v(vrect) from=$&tr0 to=$&tr1
  if m_r < 0
    echo "error: no one-period mean while settling"
    quit 1
  end
  if abs(m_r - m_sb) > 1e-3
    let settle = tr1
  end
  let j = j + 1
end
let settle_us = settle*1e6
let vrect_pre = m_sb
echo "vrect_pre_v = $&vrect_pre"
echo "drift_pre_mv = $&drift_mv"
echo "settle_us = $&settle_us"

* ---- PG's fall after the step, VRECT while the load is on ----
let pgn = v(pg) - 0.5*v(vrect)
let t_load_end = t_step + t_load
let m_fall = -1
let m_vrlow = -1
meas tran m_fall when pgn=0 fall=1 from=$&t_step
meas tran m_vrlow min v(vrect) from=$&t_step to=$&t_load_end
if m_fall < 0 or m_vrlow < 0
  echo "error: PG does not fall after the step, or VRECT has no lowest value under the load"
  quit 1
end
let m_vrfall = -1
meas tran m_vrfall find v(vrect) at=$&m_fall
if m_vrfall < 0
  echo "error: no VRECT at PG's fall"
  quit 1
end
let fall_us = (m_fall - t_step)*1e6
let vrfall = m_vrfall
let vrlow = m_vrlow
echo "pg_fall_us = $&fall_us"
echo "vrect_pg_fall_v = $&vrfall"
echo "vrect_low_v = $&vrlow"

* ---- PG below 1.2 V (PG high from the start) ----
let t_pg0 = 0
if pgn[0] <= 0
  let m_rise = -1
  meas tran m_rise when pgn=0 rise=1 from=100n
  if m_rise < 0
    echo "error: PG never rises"
    quit 1
  end
  let t_pg0 = m_rise
end
.include $ROOT/benches/pg_high_below.ctl

* ---- final window, after the load has returned ----
let m_vomin = -1e3
let m_pgmin = -1e3
meas tran m_vomin min v(vout) from=$&tw0 to=$&tstop
meas tran m_pgmin min pgn from=$&tw0 to=$&tstop
if m_vomin < -100 or m_pgmin < -100
  echo "error: a measure over the final window found no value"
  quit 1
end
let vomin = m_vomin
echo "vout_min_v = $&vomin"
if abs(drift_mv) > 1
  echo "error: VRECT drifts by more than 1 mV before the step"
  quit 1
end
if m_pgmin < 0
  echo "error: PG is low in the final window"
  quit 1
end
.endc
.end
