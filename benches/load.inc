* Loaded bench body shared by load_1v0, load_0v8 and clamp_1v8.
* The including deck first sets, in a .control block of its own:
*   amp_target  peak differential amplitude wanted at the pins (V)
*   emf_first   the EMF of the first transient (V)
*   vhold_v     the held output voltage (V), also given as .param vhold
*   sign_check  1 where the delivered current's sign must agree with VRECT - vhold (clamp)
* What it does (architecture, bench table; design-review R9, R10):
* - the whole IP from the RF source of source.inc, EN tied to VRECT through 10 kohm, VOUT held
*   by the bench source Vhold; the rectifier's and PG's nodes start from .ic so that PG is high;
* - a secant search on the EMF, at most 5 transients, until the pin amplitude (max - min)/2 over
*   the last 200 cycles is within 0.5 % of amp_target; an error if it does not converge;
* - settled when two successive 100-cycle means of I_out (0.5 %, or 0.05 uA near zero), VS1 and
*   VS2 (1 mV) and VRECT/VS1 (0.2 %) agree; an error otherwise; the drifts are printed;
* - PG must be high at the end (an error otherwise);
* - each transient must reach its stop time: ngspice reads a measure over a window past the
*   data as 0 instead of failing, so a run that stops early ends in an error;
* - writes load.raw for the post (python3 -m tupwell.measure), which prints iout, pce, stack
*   ratio, ripple and each stage's pin amplitude over the last 200 whole cycles.
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell
Ren EN VRECT 10k
Vhold VOUT 0 {vhold}
.ic v(xdut.vs1)={vhold/3} v(xdut.vs2)={2*vhold/3} v(pg)={vhold}
* a hint to the operating point alone (released before the transient): without it the clamp's
* op at ss_cold fell back to a transient op that left the reference at a quarter of its
* current, which the 1.75-us transients do not finish starting (design notes, benches)
.nodeset v(xdut.vbn)=0.72 v(vrect)={vhold}
.save v(rfp) v(rfn) i(vsp) i(vsn) v(vout) i(vhold) v(vrect) v(pg) v(xdut.vs1) v(xdut.vs2)
+ v(xdut.xrect.x2) v(xdut.xrect.y2) v(xdut.xrect.x3) v(xdut.xrect.y3)

.control
set noaskquit
let per = 1/915e6
let tstop = 1600*per
let tw0 = tstop - 200*per
let tw1 = tstop - 100*per
let e = emf_first
let eprev = 0
let aprev = 0
let k = 0
let found = 0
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
  meas tran m_dmax max vd from=$&tw0 to=$&tstop
  meas tran m_dmin min vd from=$&tw0 to=$&tstop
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
* settling: two successive 100-cycle means
meas tran m_i1 avg i(vhold) from=$&tw0 to=$&tw1
meas tran m_i2 avg i(vhold) from=$&tw1 to=$&tstop
meas tran m_s1a avg v(xdut.vs1) from=$&tw0 to=$&tw1
meas tran m_s1b avg v(xdut.vs1) from=$&tw1 to=$&tstop
meas tran m_s2a avg v(xdut.vs2) from=$&tw0 to=$&tw1
meas tran m_s2b avg v(xdut.vs2) from=$&tw1 to=$&tstop
meas tran m_ra avg v(vrect) from=$&tw0 to=$&tw1
meas tran m_rb avg v(vrect) from=$&tw1 to=$&tstop
meas tran m_pg find v(pg) at=$&tstop
let d_i = m_i2 - m_i1
let d_s1 = m_s1b - m_s1a
let d_s2 = m_s2b - m_s2a
let d_r = (m_rb/m_s1b)/(m_ra/m_s1a) - 1
let i_tol = 0.005*abs(m_i2)
if i_tol < 0.05e-6
  let i_tol = 0.05e-6
end
write load.raw v(rfp) v(rfn) i(vsp) i(vsn) v(vout) i(vhold) v(vrect) v(xdut.vs1) v(xdut.vs2) v(xdut.xrect.x2) v(xdut.xrect.y2) v(xdut.xrect.x3) v(xdut.xrect.y3)
let emf_out = e
let drift_iout = d_i*1e6
let drift_vs1 = d_s1*1e3
let drift_vs2 = d_s2*1e3
let drift_ratio = d_r*100
let pg_out = m_pg
let vrect_out = m_rb
let vs1_out = m_s1b
let vs2_out = m_s2b
echo "emf_v = $&emf_out"
echo "drift_iout_ua = $&drift_iout"
echo "drift_vs1_mv = $&drift_vs1"
echo "drift_vs2_mv = $&drift_vs2"
echo "drift_ratio_pct = $&drift_ratio"
echo "vrect_v = $&vrect_out"
echo "vs1_v = $&vs1_out"
echo "vs2_v = $&vs2_out"
echo "pg_v = $&pg_out"
if abs(d_i) > i_tol or abs(d_s1) > 1e-3 or abs(d_s2) > 1e-3 or abs(d_r) > 0.002
  echo "error: not settled: successive 100-cycle means differ beyond 0.5 % / 1 mV / 0.2 %"
  quit 1
end
if m_pg < 0.9*m_rb
  echo "error: PG is low at the end of the run"
  quit 1
end
if sign_check = 1
  if m_i2*(m_rb - vhold_v) < 0 and abs(m_i2) > 0.05e-6
    echo "error: delivered current's sign disagrees with VRECT - VOUT"
    quit 1
  end
end
.endc
