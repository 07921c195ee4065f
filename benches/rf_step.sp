RF step: delivering, then the EMF rises to the clamp point's (project rows rf_step_*)
* ----------------------------------------------------------------------------------------------
* rf_step.sp: RF amplitude step while the IP delivers
* ----------------------------------------------------------------------------------------------
* The whole IP delivering into 75 kohm and 100 pF, EN high, from the corner's delivering state
* (benches/states/), at the typical load_1v0 point's EMF; at 5 us the source's EMF rises
* linearly to the typical clamp_1v8 point's in rf_edge (1 us, a fast reader's ASK edge; make
* rf-step-100ns runs 100 ns), so that the IP sees only the source's impedance throughout.
* Figures (each from a measure that must find its event):
*   vout_max_v        VOUT's highest value from the step on (row: 2.0 V)
*   vrect_min_v, vrect_max_v, vrect_pp_mv   over the final 3 us, with PG required high there
*   vlvt_bv_v         largest voltage across a rectifier device's terminal pair (lvt_range.ctl)
*   pg_high_below_us  longest time PG is high while VRECT is below 1.2 V (pg_high_below.ctl)
*   settle_us, drift_pre_mv   settling from the state: the last time before the step at which
*                     a one-period mean of VRECT lies 1 mV from its mean over the last 1 us,
*                     and the drift of 1-us means 2 us apart (more than 1 mV is an error)
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
.include $ROOT/benches/states/nodes.inc
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell

* EN through 10 kohm from a bench source that follows VRECT
Ben ens 0 V = v(vrect)
Ren EN ens 10k
Rload VOUT 0 75k
Cload VOUT 0 100p
.save v(vout) v(pg) v(vrect) v(rfp) v(rfn) v(xdut.vs1) v(xdut.vs2) v(xdut.bv)
+ v(xdut.xrect.x2) v(xdut.xrect.y2) v(xdut.xrect.x3) v(xdut.xrect.y3)

.control
let state_found = 0
.include $ROOT/benches/states/delivering.ctl
if state_found <> 1
  echo "error: no starting state for temperature $temp"
  quit 1
end

* ---- EMF: the typical load_1v0 point's, then the clamp_1v8 point's ----
let emf_low = 0.2962
let emf_high = 1.1907
let t_step = 5e-6
let rf_edge = 1e-6
let tstop = 20e-6
let max_step = 40e-12
let tw0 = tstop - 3e-6
alterparam emf = $&emf_low
let emf_add = emf_high - emf_low
alterparam emf_rise = $&emf_add
alterparam t_rise0 = $&t_step
alterparam t_rise = $&rf_edge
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

* ---- after the step, and over the final window ----
let m_vomax = -1
let m_vrpk = -1
let m_vrmin = -1
let m_vrmax = -1
let m_vrpp = -1
let m_pgmin = -1e3
let pgn = v(pg) - 0.5*v(vrect)
meas tran m_vomax max v(vout) from=$&t_step to=$&tstop
meas tran m_vrpk max v(vrect) from=$&t_step to=$&tstop
meas tran m_vrmin min v(vrect) from=$&tw0 to=$&tstop
meas tran m_vrmax max v(vrect) from=$&tw0 to=$&tstop
meas tran m_vrpp pp v(vrect) from=$&tw0 to=$&tstop
meas tran m_pgmin min pgn from=$&tw0 to=$&tstop
if m_vomax < 0 or m_vrpk < 0 or m_vrmin < 0 or m_vrmax < 0 or m_vrpp < 0 or m_pgmin < -100
  echo "error: a measure after the step or over the final window found no value"
  quit 1
end
let vomax = m_vomax
let vrpk = m_vrpk
let vrmin = m_vrmin
let vrmax = m_vrmax
let vrpp = m_vrpp*1e3
echo "vout_max_v = $&vomax"
echo "vrect_peak_v = $&vrpk"

* ---- device range and PG below 1.2 V (PG high from the start) ----
let lvt_detail = 0
.include $ROOT/benches/lvt_range.ctl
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

echo "vrect_min_v = $&vrmin"
echo "vrect_max_v = $&vrmax"
echo "vrect_pp_mv = $&vrpp"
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
