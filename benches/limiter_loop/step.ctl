* ----------------------------------------------------------------------------------------------
* step.ctl: step response and phase margin of one case
* ----------------------------------------------------------------------------------------------
* A .control fragment, included after the case deck has loaded its state and set emf, step_first
* (the first step's size, A), t_obs (the time that each response is watched, s) and max_step.
* The bench source draws istep from VRECT at t_first (10 ns edge) and gives half of it back at
* t_half, so the second response is a step of half the size. Each response is read as in a
* second-order loop: the first excursion from the final value, then the overshoot back past it,
* each value a one-RF-period mean around its extremum (which removes the RF ripple).
* The phase margin is an estimate from the second-order relation, not a loop-gain measurement:
*   zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2), PM = atan(2 zeta/sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
* The step is resized (at most twice) until the first excursion lies within 10-40 mV.
* The resolution floor is the pre-step drift plus the scatter of one-period means before the step
* (the ripple residue), over the first excursion. Errors: a missing extremum, a drift above 3 %
* of the first excursion, the two overshoots more than 0.02 apart, or a floor above the overshoot
* that 60 deg gives; an overshoot below a floor that lies under it gives PM from the floor.

* ---- timing ----
let per = 1/915e6
let t_first = 5e-6
let t_half = t_first + t_obs
let tstop = t_half + t_obs

* ---- overshoot at 60 deg ----
let z_lo = 0.3
let z_hi = 0.9
let j = 0
while j < 40
  let z = (z_lo + z_hi)/2
  let pm_z = 180/pi*atan(2*z/sqrt(sqrt(1 + 4*z^4) - 2*z^2))
  if pm_z < 60
    let z_lo = z
  else
    let z_hi = z
  end
  let j = j + 1
end
let os60 = exp(-pi*z/sqrt(1 - z^2))

* ---- runs, the step resized until the first excursion is 10-40 mV ----
let istep = step_first
let runs = 0
let sized = 0
while runs < 3
  alterparam istep = $&istep
  alterparam t_first = $&t_first
  alterparam t_half = $&t_half
  reset
  tran $&max_step $&tstop 0 $&max_step
  let runs = runs + 1
  let t_end = time[length(time) - 1]
  if t_end < 0.999*tstop
    echo "error: the transient stopped at $&t_end s, before its stop time"
    quit 1
  end
  let ts = t_first
  let te1 = ts + t_obs/2
  let tf0 = ts + t_obs - 1e-6
  let tf1 = ts + t_obs
  let m_fin = -1
  let m_t1 = -1
  let m_v1 = -1
  meas tran m_fin avg v(vrect) from=$&tf0 to=$&tf1
  meas tran m_t1 min_at v(vrect) from=$&ts to=$&te1
  let ta = m_t1 - per/2
  let tb = m_t1 + per/2
  meas tran m_v1 avg v(vrect) from=$&ta to=$&tb
  if m_fin < 0 or m_t1 < 0 or m_v1 < 0
    echo "error: no first excursion after the step (run $&runs)"
    quit 1
  end
  let first = m_fin - m_v1
  if first <= 0
    echo "error: VRECT does not dip after the step (run $&runs)"
    quit 1
  end
  let first_mv = first*1e3
  let step_ua = istep*1e6
  echo "run $&runs: step $&step_ua uA, first excursion $&first_mv mV"
  if first >= 10e-3 and first <= 40e-3
    let sized = 1
    break
  end
  let istep = istep*15e-3/first
  if runs < 3
    destroy all
  end
end
if sized = 0
  echo "error: no step in three runs gave a first excursion of 10-40 mV"
  quit 1
end
write loop.raw v(vrect) v(xdut.xlim.ng)

* ---- both responses: k = 0 the full step (VRECT dips), k = 1 the half step (it rises) ----
let k = 0
while k < 2
  let ts = t_first + k*t_obs
  let dir = 1 - 2*(1 - k)
  let sa0 = ts - 3e-6
  let sa1 = ts - 2e-6
  let sb0 = ts - 1e-6
  let te1 = ts + t_obs/2
  let tf0 = ts + t_obs - 1e-6
  let tf1 = ts + t_obs
  let m_sa = -1
  let m_sb = -1
  let m_ng = -1
  let m_fin = -1
  let m_t1 = -1
  let m_v1 = -1
  let m_t2 = -1
  let m_v2 = -1
  meas tran m_sa avg v(vrect) from=$&sa0 to=$&sa1
  meas tran m_sb avg v(vrect) from=$&sb0 to=$&ts
  meas tran m_ng avg v(xdut.xlim.ng) from=$&sb0 to=$&ts
  meas tran m_fin avg v(vrect) from=$&tf0 to=$&tf1
  if k = 0
    meas tran m_t1 min_at v(vrect) from=$&ts to=$&te1
  else
    meas tran m_t1 max_at v(vrect) from=$&ts to=$&te1
  end
  let ta = m_t1 - per/2
  let tb = m_t1 + per/2
  meas tran m_v1 avg v(vrect) from=$&ta to=$&tb
  if k = 0
    meas tran m_t2 max_at v(vrect) from=$&m_t1 to=$&tf0
  else
    meas tran m_t2 min_at v(vrect) from=$&m_t1 to=$&tf0
  end
  let tc = m_t2 - per/2
  let td = m_t2 + per/2
  meas tran m_v2 avg v(vrect) from=$&tc to=$&td
  if m_sa < 0 or m_sb < 0 or m_ng < 0 or m_fin < 0 or m_t1 < 0 or m_v1 < 0 or m_t2 < 0 or m_v2 < 0
    echo "error: a measure of response $&k found no value"
    quit 1
  end
  * ripple residue: scatter of 20 one-period means over the microsecond before the step
  let r_lo = 1e3
  let r_hi = -1e3
  let j = 0
  while j < 20
    let tr0 = sb0 + j*50e-9
    let tr1 = tr0 + per
    let m_r = -1
    meas tran m_r avg v(vrect) from=$&tr0 to=$&tr1
    if m_r < 0
      echo "error: no one-period mean before response $&k"
      quit 1
    end
    if m_r < r_lo
      let r_lo = m_r
    end
    if m_r > r_hi
      let r_hi = m_r
    end
    let j = j + 1
  end
  let exc = dir*(m_v1 - m_fin)
  let back = dir*(m_fin - m_v2)
  let drift = m_sb - m_sa
  if exc <= 0
    echo "error: no first excursion in response $&k"
    quit 1
  end
  let os_k = back/exc
  let floor_k = (abs(drift) + r_hi - r_lo)/exc
  let drift_pct_k = 100*abs(drift)/exc
  if k = 0
    let os = os_k
    let floor_full = floor_k
    let exc0 = exc
    let drift_pct = drift_pct_k
    let vrect_v = m_sb
    let ng_v = m_ng
    let residue_mv = (r_hi - r_lo)*1e3
  else
    let os_half = os_k
    let floor_half = floor_k
    let exc1 = exc
    let drift_half_pct = drift_pct_k
  end
  let k = k + 1
end

* ---- settling from the state: the last 50-ns point before the step at which the one-period
* mean of VRECT lies more than 3 % of the first excursion from the pre-step mean ----
let settle = 0
let j = 0
let tol = 0.03*exc0
while j < t_first/50e-9 - 20
  let tr0 = j*50e-9
  let tr1 = tr0 + per
  let m_r = -1
  meas tran m_r avg v(vrect) from=$&tr0 to=$&tr1
  if m_r < 0
    echo "error: no one-period mean while settling"
    quit 1
  end
  if abs(m_r - vrect_v) > tol
    let settle = tr1
  end
  let j = j + 1
end

* ---- figures ----
let first_mv = exc0*1e3
let first_half_mv = exc1*1e3
let step_ua = istep*1e6
let settle_us = settle*1e6
echo "step_ua = $&step_ua"
echo "runs = $&runs"
echo "vrect_v = $&vrect_v"
echo "ng_v = $&ng_v"
echo "settle_us = $&settle_us"
echo "first_mv = $&first_mv"
echo "first_half_mv = $&first_half_mv"
echo "drift_pct = $&drift_pct"
echo "drift_half_pct = $&drift_half_pct"
echo "residue_mv = $&residue_mv"
echo "os = $&os"
echo "os_half = $&os_half"
echo "floor = $&floor_full"
echo "floor_half = $&floor_half"
echo "os60 = $&os60"
if drift_pct > 3 or drift_half_pct > 3
  echo "error: VRECT drifts by more than 3 % of the first excursion before a step"
  quit 1
end
if abs(os - os_half) > 0.02
  echo "error: the half step's overshoot differs from the full step's by more than 0.02: not linear"
  quit 1
end
if floor_full > os60 or floor_half > os60
  echo "error: the resolution floor lies above the overshoot of 60 deg: the margin is not resolved"
  quit 1
end
let os_used = os
if os < floor_full
  let os_used = floor_full
end
let lnos = ln(os_used)
let zeta = -lnos/sqrt(pi^2 + lnos^2)
let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
echo "pm_deg = $&pm"
