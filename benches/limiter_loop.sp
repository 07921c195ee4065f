Limiter loop stability while clamping at 1.8 V amplitude, RF running (row: limiter_pm)
* The whole IP from the RF source at the EMF of the typical clamp_1v8 point, VOUT loaded by
* 75 kohm and 100 pF as in startup. One transient, two phases (design-review R12; second review,
* case 2; F2):
*   phase 0, 0-36 us, EN high (10 kohm to a bench source that follows VRECT): switch closed;
*   phase 1, 36-56 us, EN low (the same source at VSS, 10 ns edge): switch open, C_R alone.
* The run starts from .ic at the typical corner's clamping state (VRECT 1.818 V, NG 1.115 V, as
* the overdrive run ends at tt) and has 30 us to settle before the first step, and 14 us after
* EN falls (8 us left VRECT drifting 6.8 mV over 2 us at tt). Other corners need another NG
* (~1.07 V ff_hot to ~1.17 V ss_cold) and the approach to the knee runs on the OTA's slow
* integral path: with 11 us before the first step (a 37 us run) ff_hot drifted 1.5 mV and
* ss_cold 18 mV over 2 us; with 30 us ff_hot settles (0.06 mV) and ss_cold still drifts 1.5 mV.
* Earlier starts (an .ic of NG = 1.10 V, NG = 0.95 V, and a bench current source holding VRECT
* at the knee in the operating point) did worse (design notes). The rectifier's hold caps and PG
* start from .ic. Each phase is settled when the 1-us means of VRECT 2 us apart agree within
* 1 mV (an error otherwise). Then a 20 uA current step (about 7 % of the shunt's current) is
* drawn from VRECT by a bench source with 10 ns edges, at 30 us (phase 0) and 50 us (phase 1);
* it is released as EN falls. The closed loop's output impedance has a zero at its low dominant
* pole, so VRECT
* dips and comes back as a damped sine: the overshoot OS is the excursion past the final value
* over the first excursion, each read as a one-RF-period mean around its extremum (removing the
* RF ripple). An estimate from the second-order relation:
*   zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2), PM = atan(2 zeta/sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
* Where the overshoot is below what the run resolves (the pre-step drift plus 0.05 mV, over the
* first excursion), that resolution is used in its place, so the figure is then a lower bound.
* pm_deg is the lower of the two phases.
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell
Vctl ctl 0 PWL(0 1 36u 1 36.01u 0)
Ben ens 0 V = v(vrect)*v(ctl)
Ren EN ens 10k
Rload VOUT 0 75k
Cload VOUT 0 100p
Istep VRECT 0 PWL(0 0 30u 0 30.01u 20u 36u 20u 36.01u 0 50u 0 50.01u 20u)
.ic v(vrect)=1.818 v(xdut.vs1)=0.61 v(xdut.vs2)=1.22 v(pg)=1.818 v(xdut.xlim.ng)=1.115
.save v(vrect) v(xdut.xlim.ng)
.control
* EMF of the typical clamp_1v8 point: emf_v = 1.1907 V, printed by
* `signoff sim signoff/tupwell.toml clamp_1v8 --corner tt` (rectifier extracted; 1.8 V at the pins)
alterparam emf = 1.1907
reset
let per = 1/915e6
tran 40p 56u 0 40p
let t_end = time[length(time) - 1]
if t_end < 55.99u
  echo "error: the transient stopped at $&t_end s, before its stop time"
  quit 1
end
let pm_lo = 1000
let k = 0
while k < 2
  * phase k: step at ts, settled over [ts - 3u, ts]
  let ts = 30u + 20u*k
  let sa0 = ts - 3u
  let sa1 = ts - 2u
  let sb0 = ts - 1u
  let te1 = ts + 3u
  let te2 = ts + 5u
  let te3 = ts + 6u
  let m_sa = -1
  let m_sb = -1
  let m_ng = -1
  let m_fin = -1
  let m_tmin = -1
  let m_vmin = -1
  let m_tmax = -1
  let m_vmax = -1
  meas tran m_sa avg v(vrect) from=$&sa0 to=$&sa1
  meas tran m_sb avg v(vrect) from=$&sb0 to=$&ts
  meas tran m_ng avg v(xdut.xlim.ng) from=$&sb0 to=$&ts
  meas tran m_fin avg v(vrect) from=$&te2 to=$&te3
  meas tran m_tmin min_at v(vrect) from=$&ts to=$&te1
  let ta = m_tmin - per/2
  let tb = m_tmin + per/2
  meas tran m_vmin avg v(vrect) from=$&ta to=$&tb
  meas tran m_tmax max_at v(vrect) from=$&m_tmin to=$&te2
  let tc = m_tmax - per/2
  let td = m_tmax + per/2
  meas tran m_vmax avg v(vrect) from=$&tc to=$&td
  if m_sa < 0 or m_sb < 0 or m_ng < 0 or m_fin < 0 or m_tmin < 0 or m_vmin < 0 or m_tmax < 0 or m_vmax < 0
    echo "error: a measure of phase $&k found no value"
    quit 1
  end
  let first = m_fin - m_vmin
  let second = m_vmax - m_fin
  let drift = m_sb - m_sa
  let vclamp = m_sb
  let ngv = m_ng
  echo "phase $&k: vrect $&vclamp V, NG $&ngv V, drift $&drift V, first $&first V, second $&second V"
  if abs(drift) > 1e-3
    echo "error: VRECT not settled before the step (phase $&k)"
    quit 1
  end
  if first <= 0
    echo "error: no dip of VRECT after the step (phase $&k)"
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
  if k = 0
    let pm_hi = pm
    let os_hi = os
  else
    let pm_lo_en = pm
    let os_lo = os
  end
  if pm < pm_lo
    let pm_lo = pm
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
