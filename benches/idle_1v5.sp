Idle drain at VRECT = 1.5 V, no RF (row: drain_1v5)
* Limiter, reference, comparator and switch driver on VRECT; VOUT open, EN high (10 kohm to
* VRECT), no RF. Every node starts at 0 V (uic); VRECT ramps from 0 to 1.5 V in 100 us through
* 1 kohm and is held; the drain is the mean current from the source over the last 100 us of a
* 400 us run (design-review R7: no drain figure unless PG is high and Iref >= 10 nA).
* Iref is read from a bench mirror of VBN: an equal nfet_g5v0d10v5 (W = 2, L = 4 um), fed from
* its own source so that its current is not in the drain.
Vsrc VS 0 pwl(0 0 100u 1.5)
Rsrc VS VRECT 1k
Xlim VRECT VREF VBN BV 0 limiter
Xref VRECT VREF VBN BV 0 pg_ref
Xcmp VRECT VREF VBN BV PG 0 pg_comp
Xsw  VRECT PG EN VOUT 0 load_switch
Ren EN VRECT 10k
* the enable's pull-up draws 0 A once EN = VRECT; its current is part of the drain as measured
Vmir VMIR 0 1.0
XMmir VMIR VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.save i(vsrc) v(pg) v(vrect) i(vmir)
.control
tran 0.1u 400u 0 0.2u uic
meas tran m_drain avg i(vsrc) from=300u to=400u
meas tran m_iref avg i(vmir) from=300u to=400u
meas tran m_pg find v(pg) at=400u
meas tran m_vr find v(vrect) at=400u
let iref = -m_iref*1e9
let pgv = m_pg
let vr = m_vr
echo "iref_na = $&iref"
echo "pg_v = $&pgv"
echo "vrect_v = $&vr"
if m_pg < 0.9*m_vr
  echo "error: PG is low at VRECT = 1.5 V: no drain figure"
  quit 1
end
if iref < 10
  echo "error: the reference current is below 10 nA: no drain figure"
  quit 1
end
let drain = -m_drain*1e9
echo "drain_na = $&drain"
.endc
.end
