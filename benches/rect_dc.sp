rect_dc: the rectifier alone from the RF source, 1.0 V amplitude at the pins, VRECT held at 1.5 V
* Row of signoff/rectifier.toml (rect_iout, rect_stack_ratio): the block alone, judged on its
* extraction. The RF source is benches/source.inc (floating EMF, R_S = 50 ohm, L-match with
* Q_L = 20); VRECT is held at 1.5 V by the bench source Vr, whose current i(Vr) is the current
* that the rectifier delivers. The hold and coupling capacitors start near their operating
* point (.ic), so 800 RF cycles settle them (tau <= 120 cycles at tt, design notes).
* A secant search on the EMF (at most 5 transients) brings the pin amplitude (max - min)/2 of
* v(RFP) - v(RFN) over the last 200 cycles within 0.5 % of 1.0 V; an error if it does not.
* Settled when the last two 100-cycle means of the current (0.5 %), VS1 and VS2 (1 mV) agree;
* an error otherwise; the deck prints emf_v, vs1_v, vs2_v and the drifts. It writes rect.raw
* for the post, the project's measurement (python3 -m tupwell.measure, as the load benches),
* which prints iout_ua, pce_pct (1.5 V * iout over v*i averaged at the pins), stack_ratio
* (VRECT/VS1), ripple and the amplitude at each stage's pins (amp_v, amp_s2_v, amp_s3_v) with
* kappa_min, over the last 200 whole RF cycles.
* Each transient must reach its stop time (a measure over a window past the data reads 0 in
* ngspice rather than failing), and every measure is preset to a sentinel and checked, so a
* missing window or event ends the run in an error.
.param vrect=1.5
.include $ROOT/benches/source.inc
Xr RFP RFN VS1 VS2 VRECT 0 rectifier
Vr VRECT 0 {vrect}
.ic v(vs1)={vrect/3} v(vs2)={2*vrect/3} v(xr.x2)={vrect/2} v(xr.y2)={vrect/2}
+ v(xr.x3)={5*vrect/6} v(xr.y3)={5*vrect/6}
.save v(rfp) v(rfn) i(vsp) i(vsn) i(vr) v(vrect) v(vs1) v(vs2) v(xr.x2) v(xr.y2) v(xr.x3) v(xr.y3)

.control
set noaskquit
let per = 1/915e6
let tstop = 800*per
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
write rect.raw v(rfp) v(rfn) i(vsp) i(vsn) v(vrect) i(vr) v(vs1) v(xr.x2) v(xr.y2) v(xr.x3) v(xr.y3)
.endc
.end
