pg_slope: the monitor on a fast VRECT fall, after a dip that must not trip it
* ----------------------------------------------------------------------------------------------
* pg_slope.sp: power-good decision time on a falling VRECT
* ----------------------------------------------------------------------------------------------
* pg_ref, pg_comp and load_switch (its load, VOUT on 75 kohm and 100 pF, EN to VRECT through
* 10 kohm) on VRECT from a bench source through 1 kohm into 88 pF, from 0 V (uic). VRECT ramps to
* 1.78 V in 200 us and is held. At 300 us it dips to 1.50 V and back at the slope `slope`
* (V/us), which stays above the falling threshold, then at 320 us it falls at that slope to
* 0.4 V. Printed:
*   pg_dip_v          PG's lowest value over the dip less VRECT/2 there (positive: PG held)
*   vrect_pg_fall_v   VRECT at PG's fall
*   pg_below_us       from VRECT's fall through 1.2 V to PG's fall (negative: PG fell first)
*   row ...           every 0.25 us of the fall: VRECT, the divider's tap less k VRECT (k while
*                     PG is high), VREF, BV, the latch's D1 and D2, O1 and PG
.param slope=0.3
.param t_dip={(1.78 - 1.5)/slope*1u} t_fall={(1.78 - 0.4)/slope*1u}
VS vs 0 pwl(0 0 200u 1.78 300u 1.78 {300u + t_dip} 1.5 {303u + t_dip} 1.5 {303u + 2*t_dip} 1.78
+ 320u 1.78 {320u + t_fall} 0.4 330u 0.4)
RS vs vrect 1k
CR vrect 0 88p
REN vrect en 10k
Xref vrect vref vbn bv 0 pg_ref
Xcmp vrect vref vbn bv pg 0 pg_comp
Xsw vrect pg en vout 0 load_switch
CL vout 0 100p
RL vout 0 75k
.control
save v(vrect) v(pg) v(vref) v(bv) v(xcmp.vdiv) v(xcmp.o1) v(xcmp.d1) v(xcmp.d2) v(xcmp.cs)
tran 20n 330u 0 20n uic
let pgn = v(pg) - 0.5*v(vrect)
meas tran m_dip min pgn from=299u to=315u
meas tran t_fall when pgn=0 fall=1 from=319u
meas tran m_vrf find v(vrect) at=$&t_fall
meas tran t_12 when v(vrect)=1.2 fall=1 from=319u
let below = (t_fall - t_12)*1e6
echo "pg_dip_v = $&m_dip"
echo "vrect_pg_fall_v = $&m_vrf"
echo "pg_below_us = $&below"
* the tap's ratio while PG is high
let k_above = 16/34
let tap_err = v(xcmp.vdiv) - k_above*v(vrect)
echo "table: t_us vrect_v tap_err_mv vref_v bv_v d1_v d2_v o1_v pg_v"
let k = 0
while k < 24
  let tk = 320u + k*0.25u
  meas tran s_vr find v(vrect) at=$&tk
  meas tran s_te find tap_err at=$&tk
  meas tran s_vref find v(vref) at=$&tk
  meas tran s_bv find v(bv) at=$&tk
  meas tran s_d1 find v(xcmp.d1) at=$&tk
  meas tran s_d2 find v(xcmp.d2) at=$&tk
  meas tran s_o1 find v(xcmp.o1) at=$&tk
  meas tran s_pg find v(pg) at=$&tk
  let tus = k*0.25
  let tem = s_te*1e3
  echo "row $&tus $&s_vr $&tem $&s_vref $&s_bv $&s_d1 $&s_d2 $&s_o1 $&s_pg"
  let k = k + 1
end
.endc
.end
