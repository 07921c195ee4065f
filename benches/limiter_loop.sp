Limiter loop stability while clamping at 1.8 V amplitude, RF running (row: limiter_pm)
* The whole IP from the RF source at the EMF of the typical clamp_1v8 point, VOUT loaded by
* 75 kohm and 100 pF as in startup. Two runs (design-review R12; second review, case 2):
*   run 0, EN tied to VRECT through 10 kohm: the switch closed onto the load;
*   run 1, EN tied to VSS through 10 kohm: the switch open, the loop sees C_R alone.
* Each run starts from .ic near the clamping state and settles for 30 us; settled when the
* 1-us means of VRECT 2 us apart agree within 1 mV (an error otherwise). Then a 20 uA current
* step (about 7 % of the shunt's current) is drawn from VRECT by a bench source with 10 ns edges. The closed loop's output
* impedance has a zero at its low dominant pole, so VRECT dips and comes back as a damped sine:
* the overshoot OS is the excursion past the final value over the first excursion, each read
* as a one-RF-period mean around its extremum (removing the RF ripple). An estimate from the
* second-order relation:
*   zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2), PM = atan(2 zeta/sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
* Where the overshoot is below what the run resolves (the pre-step drift plus 0.05 mV, over the
* first excursion), that resolution is used in its place, so the figure is then a lower bound.
* pm_deg is the lower of the two runs.
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell
Renh EN VRECT 10k
Renl EN 0 1e15
Rload VOUT 0 75k
Cload VOUT 0 100p
Istep VRECT 0 PULSE(0 20u 30u 10n 10n 1 2)
.ic v(vrect)=1.818 v(xdut.vs1)=0.61 v(xdut.vs2)=1.22 v(pg)=1.818 v(xdut.xlim.ng)=1.128
.save v(vrect) v(xdut.xlim.ng)
.control
* EMF of the typical clamp_1v8 point: emf_v = 1.106 V, printed by
* `signoff sim signoff/tupwell.toml clamp_1v8 --corner tt` (schematic; 1.8 V at the pins)
alterparam emf = 1.106
reset
let per = 1/915e6
let pm_lo = 1000
let k = 0
while k < 2
  if k = 1
    alter Renh resistance = 1e15
    alter Renl resistance = 10k
  end
  tran 40p 36u 0 40p
  meas tran m_sa avg v(vrect) from=27u to=28u
  meas tran m_sb avg v(vrect) from=29u to=30u
  meas tran m_ng avg v(xdut.xlim.ng) from=29u to=30u
  meas tran m_fin avg v(vrect) from=35u to=36u
  meas tran m_tmin min_at v(vrect) from=30u to=33u
  let ta = m_tmin - per/2
  let tb = m_tmin + per/2
  meas tran m_vmin avg v(vrect) from=$&ta to=$&tb
  meas tran m_tmax max_at v(vrect) from=$&m_tmin to=35u
  let tc = m_tmax - per/2
  let td = m_tmax + per/2
  meas tran m_vmax avg v(vrect) from=$&tc to=$&td
  let first = m_fin - m_vmin
  let second = m_vmax - m_fin
  let drift = m_sb - m_sa
  let vclamp = m_sb
  let ngv = m_ng
  echo "run $&k: vrect $&vclamp V, NG $&ngv V, drift $&drift V, first $&first V, second $&second V"
  if abs(drift) > 1e-3
    echo "error: VRECT not settled before the step (run $&k)"
    quit 1
  end
  if first <= 0
    echo "error: no dip of VRECT after the step (run $&k)"
    quit 1
  end
  let os = second/first
  * the smallest overshoot this run resolves: the pre-step drift plus 0.05 mV of ripple residue
  let os_res = (abs(drift) + 0.05e-3)/first
  let os_used = os
  if os < os_res
    let os_used = os_res
  end
  let lnos = ln(os_used)
  let zeta = -lnos/sqrt(pi^2 + lnos^2)
  let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  * keep the run's figures in the const plot: the next run's vectors go to a new plot
  set s_pm = "$&pm"
  set s_os = "$&os"
  setplot const
  if k = 0
    let pm_hi = $s_pm
    let os_hi = $s_os
  else
    let pm_lo_en = $s_pm
    let os_lo = $s_os
  end
  if $s_pm < pm_lo
    let pm_lo = $s_pm
  end
  let k = k + 1
end
echo "os_en_hi = $&os_hi"
echo "os_en_lo = $&os_lo"
echo "pm_en_hi_deg = $&pm_hi"
echo "pm_en_lo_deg = $&pm_lo_en"
echo "pm_deg = $&pm_lo"
.endc
.end
