pg_ramp: power-good monitor and load switch on a slow VRECT ramp, 0 -> 2.0 V -> 0 at 1 V/ms
* VRECT from a bench source through 1 kohm; EN tied to VRECT through 10 kohm; VOUT loaded by
* 100 pF and 75 kohm. All nodes start at 0 V (uic). Figures:
*   rise_v  VRECT at PG's first rise above VRECT/2
*   fall_v  VRECT at PG's next fall below VRECT/2
*   hyst_v  rise_v - fall_v
*   early_v highest PG while VRECT < 1.23 V on the way up
* Every figure comes from a meas that fails (and voids the run) when its event is missing.
VS vs 0 pwl(0 0 2m 2 4m 0)
RS vs vrect 1k
REN vrect en 10k
Xref vrect vref vbn bv 0 pg_ref
Xcmp vrect vref vbn bv pg 0 pg_comp
Xsw vrect pg en vout 0 load_switch
CL vout 0 100p
RL vout 0 75k
.control
save v(vrect) v(pg)
tran 1u 4m uic
let pgd = v(pg) - 0.5*v(vrect)
meas tran t_up when pgd=0 rise=1
meas tran m_rise find v(vrect) at=t_up
meas tran m_fall find v(vrect) when pgd=0 fall=1 td=$&t_up
meas tran t_123 when v(vrect)=1.23 rise=1
meas tran m_early max v(pg) from=0 to=$&t_123
let hyst = m_rise - m_fall
echo "rise_v = $&m_rise"
echo "fall_v = $&m_fall"
echo "hyst_v = $&hyst"
echo "early_v = $&m_early"
.endc
.end
