limiter loop stability: small steps while clamping, PM estimated from the overshoot (second-order relation)
* Run: python3 -m tupwell.spice CORNER benches/sweeps/limiter_step.sp cells/limiter.spice --out DIR
* Development bench. Rectifier stand-in (bench, outside the IP): a Norton source I_N in parallel
* with R_P, I_N = 300 uA + 1.9 V / R_P, so that the shunt takes ~300 uA at the knee. C_R = 100 pF
* (kit MIM, as in the parent). Load switch stand-in: 500 ohm (closed) or 1 Tohm (open) to VOUT,
* which carries 100 pF || 75 kohm. pg_ref stand-in: VREF 0.65 V source, VBN from 20 nA into a
* diode-connected nfet_g5v0d10v5 W = 2, L = 4, BV tied to VRECT. From 0 V with uic; 1 ms to settle.
* Two small steps with 10 ns edges at t = 1 ms, one case at a time:
*   istep: 10 uA more drawn from VRECT (bench source). The response is the closed loop's damped
*          sine (its output impedance has a zero at the low dominant pole), so the overshoot is
*          the opposite-sign excursion past the final value over the first excursion.
*   vstep: VREF + 2 mV (bench source). Classical step: overshoot past the final value over the step.
* zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2); PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
* This is an estimate from a two-pole model, and says so. The istep waveform at R_P = 10 kohm,
* switch closed, goes to step_10k_closed.txt in the run folder. With no overshoot (OS < 0.2 %, zeta > 0.89)
* the bench prints the bound PM > 70 deg instead of a number.
IN 0 vr 490u
RP vr 0 5k
XCR vr 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
RSW vr vout 1e12
CL vout 0 100p
RL vout 0 75k
ISTEP vr 0 PULSE(0 0 1m 10n 10n 1 2)
VVREF vref 0 PULSE(0.65 0.65 1m 10n 10n 1 2)
IU 0 vbn 20n
XD vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
X1 vr vref vbn vr 0 limiter
.save v(vr) v(vout) v(x1.ng)
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
let rps = vector(4)
compose rps values 3k 10k 3k 10k
let rsws = vector(4)
compose rsws values 1e12 1e12 500 500
let k = 0
while k < 8
  let j = floor(k/2)
  let rp_now = rps[j]
  let rsw_now = rsws[j]
  let in_now = 300e-6 + 1.9/rp_now
  alter RP resistance = rp_now
  alter RSW resistance = rsw_now
  alter IN dc = in_now
  if k - 2*j = 0
    set kind = istep
    alter @ISTEP[pulse] = [ 0 10e-6 1e-3 10e-9 10e-9 1 2 ]
    alter @VVREF[pulse] = [ 0.65 0.65 1e-3 10e-9 10e-9 1 2 ]
  else
    set kind = vstep
    alter @ISTEP[pulse] = [ 0 0 1e-3 10e-9 10e-9 1 2 ]
    alter @VVREF[pulse] = [ 0.65 0.652 1e-3 10e-9 10e-9 1 2 ]
  end
  tran 20n 1.2m 0 50n uic
  let v0 = -1
  let vf = -1
  let vx1 = -1
  let tx1 = -1
  let vx2 = -1
  let ish = -1
  meas tran v0 avg v(vr) from=0.95m to=1m
  meas tran vf avg v(vr) from=1.15m to=1.2m
  meas tran ngq avg v(x1.ng) from=0.95m to=1m
  meas tran vdrift pp v(vr) from=0.9m to=1m
  if k - 2*j = 0
    meas tran vx1 min v(vr) from=1m to=1.05m
    meas tran tx1 min_at v(vr) from=1m to=1.05m
    meas tran vx2 max v(vr) from=tx1 to=1.1m
    let first = vf - vx1
    let second = vx2 - vf
  else
    meas tran vx2 max v(vr) from=1m to=1.1m
    let first = vf - v0
    let second = vx2 - vf
  end
  if v0 < 0 | vf < 0 | vx2 < 0 | (k - 2*j = 0 & (vx1 < 0 | tx1 < 0))
    echo ERROR: step case $kind rp= $&rp_now a measure was not found
  end
  if first <= 0
    echo ERROR: step case $kind rp= $&rp_now no response to the step (first excursion $&first V)
  end
  if k = 6
    wrdata step_10k_closed.txt v(vr)
  end
  let os = second/first
  meas tran vo0 avg v(vout) from=0.95m to=1m
  let shunt_ua = 1e6*(in_now - v0/rp_now - (v0 - vo0)/rsw_now)
  if os > 2e-3
    let lnos = ln(os)
    let zeta = -lnos/sqrt(pi^2 + lnos^2)
    let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
    echo step $kind rp= $&rp_now rsw= $&rsw_now vr= $&v0 ng= $&ngq ishunt_ua~ $&shunt_ua drift_pp= $&vdrift first= $&first os= $&os zeta= $&zeta pm_deg_est= $&pm
  else
    echo step $kind rp= $&rp_now rsw= $&rsw_now vr= $&v0 ng= $&ngq ishunt_ua~ $&shunt_ua drift_pp= $&vdrift first= $&first os= $&os zeta_above= 0.89 pm_deg_est_above= 70 bound
  end
  let k = k + 1
end
.endc
.end
