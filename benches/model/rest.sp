model rest: the blocks beside the rectifier on VRECT, VOUT held (loss-model parameters)
* Block simulation for tupwell/model.py, run by benches/model/bench.py at the corner of
* $SIGNOFF_HEADER: the limiter, the reference, the comparator and the load switch from the
* netlist under test, wired as in cells/tupwell.spice, EN tied to VRECT through 10 kohm as the
* load benches do, VOUT held at 1.5 V by a bench source, no RF. Every node starts at 0 V (uic);
* VRECT and VOUT ramp together from 0 to 1.5 V in 40 us (the reference and PG start up, the
* switch closes), VRECT is held at 1.5 V to 60 us, then stepped through the levels below, 10 us
* each. Printed for each level (mean over its last 5 us): VRECT, the current that the source
* gives into VRECT (what the rectifier must deliver there) and the current into VOUT; PG at the
* end. bench.py refuses the table unless PG is high and both currents rise with VRECT.
Vr VRECT 0 pwl(0 0 40u 1.5 60u 1.5 60.1u 1.51 70u 1.51 70.1u 1.52 80u 1.52 80.1u 1.54
+ 90u 1.54 90.1u 1.57 100u 1.57 100.1u 1.60 110u 1.60 110.1u 1.65 120u 1.65 120.1u 1.70 130u 1.70)
Vo VOUT 0 pwl(0 0 40u 1.5)
Xlim VRECT VREF VBN BV 0 limiter
Xref VRECT VREF VBN BV 0 pg_ref
Xcmp VRECT VREF VBN BV PG 0 pg_comp
Xsw  VRECT PG EN VOUT 0 load_switch
Ren EN VRECT 10k
.save v(vrect) i(vr) i(vo) v(pg)
.control
set noaskquit
tran 0.1u 130u 0 0.1u uic
let t_end = time[length(time) - 1]
if t_end < 0.999*130u
  echo "error: the transient stopped at $&t_end s"
  quit 1
end
let k = 0
while k < 8
  let t1 = 60u + 10u*k
  let t0 = t1 - 5u
  meas tran m_v avg v(vrect) from=$&t0 to=$&t1
  meas tran m_ir avg i(vr) from=$&t0 to=$&t1
  meas tran m_io avg i(vo) from=$&t0 to=$&t1
  echo "rest $&m_v $&m_ir $&m_io"
  let k = k + 1
end
meas tran m_pg find v(pg) at=129u
echo "pg $&m_pg"
.endc
