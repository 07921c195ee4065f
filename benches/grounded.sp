grounded: three-stage stack alone from the RF source, 1.0 V amplitude at the pins, VRECT held at 1.5 V
* The grounded-body stack (cells/rectifier_gnd.spice: every NMOS body on VSS) at the design
* point, for the comparison with body isolation; run by `make grounded` through tupwell.spice
* (schematic, typical corner) with cells rect_stage_gnd.spice and rectifier_gnd.spice. The
* same target runs this deck a second time with the instance line Xr alone changed to the
* product rectifier (cells/rectifier.spice, NMOS bodies on each stage's lower rail; the
* Makefile writes that copy under build/grounded/), so that the two form a like-for-like pair:
* the stack alone, no well junctions (the isolated stack's p-well/deep-n-well and
* deep-n-well/substrate junctions are the parent's, cells/tupwell.spice, and are left out of
* both), no wire loads. (ngspice's .if would select the stack by a parameter, but with it the
* kit's model files stop on undefined parameters, so the copy is made by the Makefile.)
* The body is rect_dc's: source.inc (floating EMF, R_S = 50 ohm, L-match with Q_L = 20); VRECT
* held by Vr, whose current i(Vr) is what the stack delivers; a secant search on the EMF (at most
* 5 transients) brings the pin amplitude (max - min)/2 of v(RFP) - v(RFN) over the last 200
* cycles within 0.5 % of 1.0 V, an error if it does not; settled when the last two 100-cycle
* means of the current (0.5 %), VS1 and VS2 (1 mV) agree, an error otherwise. The run is 1200
* RF cycles (rect_dc: 800) since the grounded stack's first stage sits well above VRECT/3, where
* the .ic starts it. Each transient must reach its stop time and every measure is preset to a
* sentinel and checked. It writes grounded.raw for the post, `python3 -m tupwell.measure`, which
* prints iout_ua, pce_pct, stack_ratio, ripple and each stage's pin amplitude over the last 200
* whole RF cycles.
.param vrect=1.5
.include $ROOT/benches/source.inc
* the stack under test (the Makefile's copy puts `rectifier` here)
Xr RFP RFN VS1 VS2 VRECT 0 rectifier_gnd
Vr VRECT 0 {vrect}
.ic v(vs1)={vrect/3} v(vs2)={2*vrect/3} v(xr.x2)={vrect/2} v(xr.y2)={vrect/2}
+ v(xr.x3)={5*vrect/6} v(xr.y3)={5*vrect/6}
.save v(rfp) v(rfn) i(vsp) i(vsn) i(vr) v(vrect) v(vs1) v(vs2) v(xr.x2) v(xr.y2) v(xr.x3) v(xr.y3)

.control
set noaskquit
let per = 1/915e6
let tstop = 1200*per
let tw0 = tstop - 200*per
let tw1 = tstop - 100*per
let amp_target = 1.0
let e = 0.2644
let eprev = 0
let aprev = 0
let k = 0
let found = 0
let bad = -1e30
while k < 5
  alterparam emf = $&e
  reset
  tran 20p $&tstop 0 20p
  let t_end = time[length(time) - 1]
  if t_end < 0.999*tstop
    echo "error: transient $&k stopped at $&t_end s, before its stop time"
    quit 1
  end
  let vd = v(rfp) - v(rfn)
  let m_dmax = bad
  let m_dmin = bad
  meas tran m_dmax max vd from=$&tw0 to=$&tstop
  meas tran m_dmin min vd from=$&tw0 to=$&tstop
  if m_dmax = bad or m_dmin = bad
    echo "error: the pin amplitude could not be measured (transient $&k)"
    quit 1
  end
  set s_amp = "$&m_dmax - $&m_dmin"
  set s_plot = $curplot
  setplot const
  let a = ($s_amp)/2
  echo "search: transient $&k emf $&e V gives amplitude $&a V"
  if abs(a - amp_target) <= 0.005*amp_target
    let found = 1
    break
  end
  if k = 0
    let enew = e*amp_target/a
  else
    let enew = e + (amp_target - a)*(e - eprev)/(a - aprev)
  end
  let eprev = e
  let aprev = a
  let e = enew
  let k = k + 1
  destroy all
end
if found = 0
  echo "error: EMF search did not bring the pin amplitude within 0.5 % of the target in 5 transients"
  quit 1
end
setplot $s_plot
let m_i1 = bad
let m_i2 = bad
let m_s1a = bad
let m_s1b = bad
let m_s2a = bad
let m_s2b = bad
meas tran m_i1 avg i(vr) from=$&tw0 to=$&tw1
meas tran m_i2 avg i(vr) from=$&tw1 to=$&tstop
meas tran m_s1a avg v(vs1) from=$&tw0 to=$&tw1
meas tran m_s1b avg v(vs1) from=$&tw1 to=$&tstop
meas tran m_s2a avg v(vs2) from=$&tw0 to=$&tw1
meas tran m_s2b avg v(vs2) from=$&tw1 to=$&tstop
if m_i1 = bad or m_i2 = bad or m_s1a = bad or m_s1b = bad or m_s2a = bad or m_s2b = bad
  echo "error: a settling measure is missing"
  quit 1
end
let d_i = m_i2 - m_i1
let d_s1 = m_s1b - m_s1a
let d_s2 = m_s2b - m_s2a
let i_tol = 0.005*abs(m_i2)
if i_tol < 0.05e-6
  let i_tol = 0.05e-6
end
let emf_out = const.e
let drift_i = d_i*1e6
let drift_s1 = d_s1*1e3
let drift_s2 = d_s2*1e3
echo "emf_v = $&emf_out"
echo "vs1_v = $&m_s1b"
echo "vs2_v = $&m_s2b"
echo "drift_iout_ua = $&drift_i"
echo "drift_vs1_mv = $&drift_s1"
echo "drift_vs2_mv = $&drift_s2"
if abs(d_i) > i_tol or abs(d_s1) > 1e-3 or abs(d_s2) > 1e-3
  echo "error: not settled: successive 100-cycle means differ beyond 0.5 % / 1 mV"
  quit 1
end
write grounded.raw v(rfp) v(rfn) i(vsp) i(vsn) v(vrect) i(vr) v(vs1) v(xr.x2) v(xr.y2) v(xr.x3) v(xr.y3)
.endc
.end
