ref_start: pg_ref start-up, loaded by pg_comp, VRECT stepped (100 ns) and then ramped (1 ms) to 1.2 V
* Run 1: VRECT steps 0 -> 1.2 V with a 100 ns edge at 10 us; run 2 (same deck, source altered):
* VRECT ramps 0 -> 1.2 V in 1 ms. Both from all nodes at 0 V (uic), each held to 2 ms.
* The reference branch current is read by a bench copy of the VBN device (W=2, L=4) whose drain
* a bench source holds at 0.6 V. Figures:
*   iref_na   lowest reference branch current over 1.8-2.0 ms, lower of the two runs (nA)
*   pg_max_v  PG's highest value over both runs (V): PG must stay low at 1.2 V
* Each run ends in an error unless BV is high at 2 ms: a start-up that never lets go forces the
* bias far above its nominal current, which the lowest-current figure alone would pass.
VS vs 0 pwl(0 0 10u 0 10.1u 1.2 2m 1.2)
RS vs vrect 1k
Xref vrect vref vbn bv 0 pg_ref
Xcmp vrect vref vbn bv pg 0 pg_comp
Xsense isn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
VSN isd 0 0.6
VSM isd isn 0
.control
save v(pg) i(VSM) v(bv) v(vrect)
tran 1u 2m uic
meas tran m_i1 min i(VSM) from=1.8m to=2m
meas tran m_pg1 max v(pg) from=0 to=2m
meas tran m_bv1 find v(bv) at=2m
meas tran m_vr1 find v(vrect) at=2m
if m_bv1 < 0.9*m_vr1
  echo "error: BV is low at 2 ms after the step: the start-up did not let go"
  quit 1
end
set i1 = "$&m_i1"
set pg1 = "$&m_pg1"
alter @VS[pwl] = [ 0 0 1m 1.2 2m 1.2 ]
tran 1u 2m uic
meas tran m_i2 min i(VSM) from=1.8m to=2m
meas tran m_pg2 max v(pg) from=0 to=2m
meas tran m_bv2 find v(bv) at=2m
meas tran m_vr2 find v(vrect) at=2m
if m_bv2 < 0.9*m_vr2
  echo "error: BV is low at 2 ms after the ramp: the start-up did not let go"
  quit 1
end
let i_step = $i1 * 1e9
let i_ramp = m_i2 * 1e9
let iref = i_step
if i_ramp < i_step
  let iref = i_ramp
end
let pgmax = $pg1
if m_pg2 > pgmax
  let pgmax = m_pg2
end
echo "iref_step_na = $&i_step"
echo "iref_ramp_na = $&i_ramp"
echo "iref_na = $&iref"
echo "pg_max_v = $&pgmax"
.endc
.end
