ref_step: pg_ref, pg_comp and limiter on a fast VRECT rise to 3.5 V
* ============================================================================================
* ref_step.sp  -  the reference's start-up and bias-valid window on a fast VRECT rise
* ============================================================================================
* Run: python3 -m tupwell.spice CORNER benches/sweeps/ref_step.sp cells/pg_ref.spice
*      cells/pg_comp.spice cells/limiter.spice --out DIR
* Development bench. VRECT from a bench source through 2 kohm into 88 pF (kit MIM, as C_R in
* the parent): the source ramps 0 -> 3.5 V in 1 us from 0.2 us and holds, like VRECT's rise from
* rest at the clamp point's EMF (overdrive bench). The limiter is there as VBN's load and BV's
* user; its back-up and then its main loop pull VRECT down through the 2 kohm.
* Iref is read by a bench copy of the VBN device (W = 2, L = 4) with its drain held at 0.6 V.
* Table every 0.25 us to 10 us, then every 2 us to 40 us: time (us), VRECT (V), VBN (V),
* Iref (nA), VREF (V), BV (V), the start-up device's current (nA), N (V), NO (V).
* Figures (each from a measure that must find its event):
*   bv_rise_us        BV's first rise above VRECT/2
*   vbn_at_bv_v       VBN then;  iref_at_bv_na  Iref then
*   iref_max_na       highest Iref over the run;  iref_min_after_na  lowest after BV's rise
*   iref_end_na       Iref at 40 us
*   settle_us         last time Iref leaves 0.8-1.25 x its value at 40 us
VS vs 0 pwl(0 0 0.2u 0 1.2u 3.5 40u 3.5)
RS vs vrect 2k
XCR vrect 0 sky130_fd_pr__cap_mim_m3_1 w=74 l=74 m=8
Xref vrect vref vbn bv 0 pg_ref
Xcmp vrect vref vbn bv pg 0 pg_comp
Xlim vrect vref vbn bv 0 limiter
Xsense isn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
VSN isd 0 0.6
VSM isd isn 0
.options method=gear
.control
save v(vrect) v(vbn) v(vref) v(bv) i(VSM) v(xref.n) v(xref.no) @m.xref.xms.msky130_fd_pr__nfet_05v0_nvt[id]
tran 2n 40.2u uic
let iref = i(VSM)*1e9
let ist = @m.xref.xms.msky130_fd_pr__nfet_05v0_nvt[id]*1e9
echo "table: t_us vrect_v vbn_v iref_na vref_v bv_v istart_na n_v no_v"
let k = 1
while k < 56
  let tk = k*0.25u
  if k > 40
    let tk = 10u + (k - 40)*2u
  end
  meas tran s_vr find v(vrect) at=$&tk
  meas tran s_vbn find v(vbn) at=$&tk
  meas tran s_ir find iref at=$&tk
  meas tran s_vref find v(vref) at=$&tk
  meas tran s_bv find v(bv) at=$&tk
  meas tran s_is find ist at=$&tk
  meas tran s_n find v(xref.n) at=$&tk
  meas tran s_no find v(xref.no) at=$&tk
  let tus = tk*1e6
  echo "row $&tus $&s_vr $&s_vbn $&s_ir $&s_vref $&s_bv $&s_is $&s_n $&s_no"
  let k = k + 1
end
let bvd = v(bv) - 0.5*v(vrect)
meas tran m_tbv when bvd=0 rise=1 from=0.1u
meas tran m_vbn find v(vbn) at=$&m_tbv
meas tran m_irbv find iref at=$&m_tbv
meas tran m_irmax max iref from=0.1u to=40u
meas tran m_irmin min iref from=$&m_tbv to=40u
meas tran m_irend find iref at=40u
let hi = 1.25*m_irend
let lo = 0.8*m_irend
let t_hi = 0
let t_lo = 0
meas tran m_thi when iref=$&hi fall=last
meas tran m_tlo when iref=$&lo rise=last
let settle = m_thi
if m_tlo > settle
  let settle = m_tlo
end
let tbv = m_tbv*1e6
let vbnbv = m_vbn
let irbv = m_irbv
let irmax = m_irmax
let irmin = m_irmin
let irend = m_irend
let st = settle*1e6
echo "bv_rise_us = $&tbv"
echo "vbn_at_bv_v = $&vbnbv"
echo "iref_at_bv_na = $&irbv"
echo "iref_max_na = $&irmax"
echo "iref_min_after_na = $&irmin"
echo "iref_end_na = $&irend"
echo "settle_us = $&st"
.endc
.end
