* ----------------------------------------------------------------------------------------------
* lvt_range.ctl: largest voltage across the rectifier's 1.8 V devices
* ----------------------------------------------------------------------------------------------
* A .control fragment for the whole-IP decks, after their transient. It needs the saved nodes
* RFP, RFN, VS1, VS2, VRECT, the coupled nodes X2, Y2, X3, Y3 and BV, and the deck's tstop.
* vl is, at each time point, the largest magnitude across any terminal pair of the stages'
* nfet/pfet_01v8_lvt: drain-gate, drain-source, gate-source, and each stage's rails, which the
* bodies share. Printed:
*   vlvt_max_v     over the whole run
*   vlvt_bv_v      after BV (above VRECT/2) first rises and stays high; BV low at the end is an error
* and where the deck sets lvt_detail = 1:
*   vlvt_pre_bv_v  before BV's first rise
*   vlvt_over_us   from vl's first rise above 1.95 V to its last fall below it (0 if never above)

* ---- terminal pairs ----
let z = 0*v(vrect)
let vl = abs(v(rfp) - v(rfn))
foreach pair v(xdut.xrect.x2)-v(xdut.xrect.y2) v(xdut.xrect.x3)-v(xdut.xrect.y3) v(rfp)-z v(rfn)-z v(xdut.vs1)-v(rfp) v(xdut.vs1)-v(rfn) v(xdut.xrect.x2)-v(xdut.vs1) v(xdut.xrect.y2)-v(xdut.vs1) v(xdut.vs2)-v(xdut.xrect.x2) v(xdut.vs2)-v(xdut.xrect.y2) v(xdut.xrect.x3)-v(xdut.vs2) v(xdut.xrect.y3)-v(xdut.vs2) v(vrect)-v(xdut.xrect.x3) v(vrect)-v(xdut.xrect.y3) v(xdut.vs1)-z v(xdut.vs2)-v(xdut.vs1) v(vrect)-v(xdut.vs2)
  let a = abs($pair)
  let vl = 0.5*(vl + a + abs(vl - a))
end
let vlvt_max = vecmax(vl)

* ---- BV's first rise and the rise after which it stays high ----
let bvn = v(xdut.bv) - 0.5*v(vrect)
let n_bv = length(bvn)
if bvn[n_bv - 1] <= 0
  echo "error: BV is low at the end of the run"
  quit 1
end
let t_bv_first = 0
let t_bv = 0
if bvn[0] <= 0 or vecmin(bvn) <= 0
  let m_bv_first = -1
  let m_bv_last = -1
  meas tran m_bv_first when bvn=0 rise=1 from=100n
  meas tran m_bv_last when bvn=0 rise=last from=100n
  if m_bv_first < 0 or m_bv_last < 0
    echo "error: BV's rise was not found"
    quit 1
  end
  let t_bv_first = m_bv_first
  let t_bv = m_bv_last
end
let m_vl_bv = -1
meas tran m_vl_bv max vl from=$&t_bv to=$&tstop
if m_vl_bv < 0
  echo "error: no terminal-pair voltage after BV rises"
  quit 1
end
let vlvt_bv = m_vl_bv
echo "vlvt_max_v = $&vlvt_max"
echo "vlvt_bv_v = $&vlvt_bv"

* ---- before BV, and the time above 1.95 V ----
if lvt_detail = 1
  let vlvt_pre_bv = 0
  if t_bv_first > 0
    let m_vl_pre = -1
    meas tran m_vl_pre max vl from=0 to=$&t_bv_first
    if m_vl_pre < 0
      echo "error: no terminal-pair voltage before BV rises"
      quit 1
    end
    let vlvt_pre_bv = m_vl_pre
  end
  let over_us = 0
  if vlvt_max > 1.95
    let t_up = 0
    let t_down = tstop
    let n_vl = length(vl)
    if vl[0] <= 1.95
      let m_up = -1
      meas tran m_up when vl=1.95 rise=1
      let t_up = m_up
    end
    if vl[n_vl - 1] <= 1.95
      let m_down = -1
      meas tran m_down when vl=1.95 fall=last
      let t_down = m_down
    end
    if t_up < 0 or t_down < 0
      echo "error: the crossings of 1.95 V were not found"
      quit 1
    end
    let over_us = (t_down - t_up)*1e6
  end
  echo "vlvt_pre_bv_v = $&vlvt_pre_bv"
  echo "vlvt_over_us = $&over_us"
end
