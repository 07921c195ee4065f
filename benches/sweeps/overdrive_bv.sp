overdrive_bv: the overdrive bench with the reference's bias and BV printed
* ============================================================================================
* overdrive_bv.sp  -  overdrive run printing the reference's start-up timeline
* ============================================================================================
* Development copy of benches/overdrive.sp (same circuit, EMF and events; its figures are the
* bench's own) with a bench copy of the VBN device (W = 2, L = 4, drain held at 0.6 V) reading
* Iref, and BV, VBN and that current saved. Run through a scratch configuration that includes
* signoff/tupwell.toml and names this deck as a bench (rectifier extracted).
* Also printed:
*   bv_rise_us      BV's first rise above VRECT/2
*   vbn_at_bv_v     VBN then;  iref_at_bv_na   Iref then
*   vbn_max_v       VBN's highest value;  iref_max_na   Iref's highest value
*   iref_min_na     Iref's lowest value from BV's rise to the EN fall at 12 us
*   vr195_us        VRECT's last fall through 1.95 V before 12 us
*   lvt195_us       the last time before 12 us that the largest rectifier terminal-pair voltage
*                   is above 1.95 V (an RF envelope: its last crossing)
* The whole IP from rest (every node at 0 V, uic) with the RF source at the EMF of the typical
* clamp_1v8 point (1.8 V at the pins), VOUT loaded by 75 kohm and 100 pF as in startup. EN is
* tied through 10 kohm to a bench source that follows VRECT, or VSS while EN is low: high from
* the start, low from 12 us to 22 us (10 ns edges), then high again (design-review F1, P4).
* Figures (every one from a measure that must find its event; a missing one is an error):
*   vout_max_v   VOUT's highest value over the whole run (the output range ends at 2.0 V)
*   over the final window, 42-45 us, which starts 20 us after EN rises:
*   vout_min_v   VOUT's lowest value
*   vrect_max_v  VRECT's highest value
*   vrect_pp_mv  VRECT's peak-to-peak: RF ripple at the clamp current is ~1 mV; a limit cycle
*                between the limiter's fast path and its OTA swings VRECT by tens of mV or more
* PG must be above VRECT/2 throughout the final window (an error otherwise).
* Also printed, not held by a row: VRECT's highest value over the whole run, the largest voltage
* across any terminal pair of the rectifier's 1.8 V devices over the run (vlvt_max_v), and
* PG's first rise.
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell
* EN drive: the bench follows VRECT while ctl = 1, VSS while ctl = 0, through 10 kohm
Vctl ctl 0 PWL(0 1 12u 1 12.01u 0 22u 0 22.01u 1)
Ben ens 0 V = v(vrect)*v(ctl)
Ren EN ens 10k
Rload VOUT 0 75k
Xsense irs xdut.vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
VIRD ird 0 0.6
VIRM ird irs 0
Cload VOUT 0 100p
.save v(vout) v(pg) v(vrect) v(xdut.vbn) v(xdut.bv) i(VIRM) v(rfp) v(rfn) v(xdut.vs1) v(xdut.vs2)
+ v(xdut.xrect.x2) v(xdut.xrect.y2) v(xdut.xrect.x3) v(xdut.xrect.y3)
.control
* EMF of the typical clamp_1v8 point: emf_v = 1.1907 V, printed by
* `signoff sim signoff/tupwell.toml clamp_1v8 --corner tt` (rectifier extracted; 1.8 V at the pins)
alterparam emf = 1.1907
reset
let tstop = 45u
let tw0 = 42u
tran 40p $&tstop 0 40p uic
let t_end = time[length(time) - 1]
if t_end < 0.999*tstop
  echo "error: the transient stopped at $&t_end s, before its stop time"
  quit 1
end
let m_vomax = -1
let m_vomin = -1
let m_vrmax = -1
let m_vrpp = -1
let m_vrpk = -1
let m_pgmin = -1e3
let m_rise = -1
meas tran m_vomax max v(vout) from=0 to=$&tstop
meas tran m_vomin min v(vout) from=$&tw0 to=$&tstop
meas tran m_vrmax max v(vrect) from=$&tw0 to=$&tstop
meas tran m_vrpp pp v(vrect) from=$&tw0 to=$&tstop
meas tran m_vrpk max v(vrect) from=0 to=$&tstop
let pgn = v(pg) - 0.5*v(vrect)
meas tran m_pgmin min pgn from=$&tw0 to=$&tstop
meas tran m_rise when pgn=0 rise=1 from=100n
* largest voltage across any terminal pair of the stages' nfet/pfet_01v8_lvt (drain-gate,
* drain-source, gate-source, and the stage's rails, which the bodies share)
let z = 0*v(vrect)
let p1 = v(rfp) - v(rfn)
let p2 = v(xdut.xrect.x2) - v(xdut.xrect.y2)
let p3 = v(xdut.xrect.x3) - v(xdut.xrect.y3)
let m_lvt = -1
* envelope of the same terminal pairs: max(a, b) = (a + b + |a - b|)/2
let env = abs(p1)
let tq = abs(p2)
let env = (env + tq + abs(env - tq))/2
let tq = abs(p3)
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(rfp))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(rfn))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(xdut.vs1) - v(rfp))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(xdut.vs1) - v(rfn))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(xdut.xrect.x2) - v(xdut.vs1))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(xdut.xrect.y2) - v(xdut.vs1))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(xdut.vs2) - v(xdut.xrect.x2))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(xdut.vs2) - v(xdut.xrect.y2))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(xdut.xrect.x3) - v(xdut.vs2))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(xdut.xrect.y3) - v(xdut.vs2))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(vrect) - v(xdut.xrect.x3))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(vrect) - v(xdut.xrect.y3))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(xdut.vs1))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(xdut.vs2) - v(xdut.vs1))
let env = (env + tq + abs(env - tq))/2
let tq = abs(v(vrect) - v(xdut.vs2))
let env = (env + tq + abs(env - tq))/2
meas tran m_lvt when env=1.95 fall=last from=0 to=12u
let lvt = m_lvt*1e6
echo "lvt195_us = $&lvt"
let a1 = vecmax(abs(p1))
let a2 = vecmax(abs(p2))
let a3 = vecmax(abs(p3))
let b1 = vecmax(abs(v(rfp) - z))
let b2 = vecmax(abs(v(rfn) - z))
let b3 = vecmax(abs(v(xdut.vs1) - v(rfp)))
let b4 = vecmax(abs(v(xdut.vs1) - v(rfn)))
let b5 = vecmax(abs(v(xdut.xrect.x2) - v(xdut.vs1)))
let b6 = vecmax(abs(v(xdut.xrect.y2) - v(xdut.vs1)))
let b7 = vecmax(abs(v(xdut.vs2) - v(xdut.xrect.x2)))
let b8 = vecmax(abs(v(xdut.vs2) - v(xdut.xrect.y2)))
let b9 = vecmax(abs(v(xdut.xrect.x3) - v(xdut.vs2)))
let b10 = vecmax(abs(v(xdut.xrect.y3) - v(xdut.vs2)))
let b11 = vecmax(abs(v(vrect) - v(xdut.xrect.x3)))
let b12 = vecmax(abs(v(vrect) - v(xdut.xrect.y3)))
let r1 = vecmax(abs(v(xdut.vs1) - z))
let r2 = vecmax(abs(v(xdut.vs2) - v(xdut.vs1)))
let r3 = vecmax(abs(v(vrect) - v(xdut.vs2)))
let vl = a1
foreach q a2 a3 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 r1 r2 r3
  if $q > vl
    let vl = $q
  end
end
let iref = i(VIRM)*1e9
let m_vr195 = -1
let bvd = v(xdut.bv) - 0.5*v(vrect)
let m_tbv = -1
meas tran m_tbv when bvd=0 rise=1 from=100n
meas tran m_vbnbv find v(xdut.vbn) at=$&m_tbv
meas tran m_irbv find iref at=$&m_tbv
meas tran m_vbnmax max v(xdut.vbn) from=0 to=12u
meas tran m_irmax max iref from=0.1u to=12u
meas tran m_irmin min iref from=$&m_tbv to=12u
meas tran m_vr195 when v(vrect)=1.95 fall=last from=0 to=12u
let tbv = m_tbv*1e6
let vbnbv = m_vbnbv
let irbv = m_irbv
let vbnmax = m_vbnmax
let irmax = m_irmax
let irmin = m_irmin
let vr195 = m_vr195*1e6
echo "bv_rise_us = $&tbv"
echo "vbn_at_bv_v = $&vbnbv"
echo "iref_at_bv_na = $&irbv"
echo "vbn_max_v = $&vbnmax"
echo "iref_max_na = $&irmax"
echo "iref_min_na = $&irmin"
echo "vr195_us = $&vr195"
if m_vomax < 0 or m_vomin < 0 or m_vrmax < 0 or m_vrpp < 0 or m_vrpk < 0 or m_pgmin < -100
  echo "error: a measure over the run or the final window found no value"
  quit 1
end
let vomax = m_vomax
let vrpk = m_vrpk
let rise_us = m_rise*1e6
echo "pg_rise_us = $&rise_us"
echo "vrect_peak_v = $&vrpk"
echo "vlvt_max_v = $&vl"
echo "vout_max_v = $&vomax"
if m_pgmin < 0
  echo "error: PG is low in the final window"
  quit 1
end
let vomin = m_vomin
let vrmax = m_vrmax
let vrpp = m_vrpp*1e3
echo "vout_min_v = $&vomin"
echo "vrect_max_v = $&vrmax"
echo "vrect_pp_mv = $&vrpp"
.endc
.end
