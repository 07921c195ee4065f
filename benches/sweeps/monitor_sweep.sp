monitor_sweep: pg_ref + pg_comp against a slow VRECT ramp, 0 -> 2.0 V in 20 ms (quasi-DC, uic)
* A transient ramp (not .dc), so that the self-biased reference starts as it does in use.
* Prints a row every 0.1 V: VRECT, VREF, Iref (bench copy of the VBN device, drain held at
* 0.6 V), BV and PG. A missing sample voids the run (meas error).
VS vs 0 pwl(0 0 20m 2)
RS vs vrect 1k
Xref vrect vref vbn bv 0 pg_ref
Xcmp vrect vref vbn bv pg 0 pg_comp
Xsense isn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
VSN isd 0 0.6
VSM isd isn 0
.control
save v(vrect) v(vref) v(bv) v(pg) i(VSM)
tran 5u 20m uic
let iref = i(VSM)*1e9
echo "table: vrect_v vref_v iref_na bv_v pg_v"
let k = 0
while k < 21
  let tk = k*1m - 1n
  if k = 0
    let tk = 1u
  end
  meas tran s_vr find v(vrect) at=$&tk
  meas tran s_vref find v(vref) at=$&tk
  meas tran s_ir find iref at=$&tk
  meas tran s_bv find v(bv) at=$&tk
  meas tran s_pg find v(pg) at=$&tk
  echo "row $&s_vr $&s_vref $&s_ir $&s_bv $&s_pg"
  let k = k + 1
end
.endc
.end
