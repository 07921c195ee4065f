Clamp released: the clamp point's held output let go onto its load (project rows clamp_release_*)
* ----------------------------------------------------------------------------------------------
* clamp_release.sp: held 2.0 V output let go at the clamp point
* ----------------------------------------------------------------------------------------------
* The whole IP at the typical clamp_1v8 point's EMF (1.8 V at the pins with VOUT held at 2.0 V),
* EN tied to VRECT through 10 kohm, PG on 1 pF. A bench source holds VOUT at 2.0 V through a
* 0.1 ohm conductance, as clamp_1v8 holds it, until t_rel (3 us); the conductance then falls to
* zero in 1 ns and VOUT is left on 75 kohm and 100 pF. Start as in benches/load.inc (.ic on the
* stack and PG, a nodeset for the operating point).
* Figures (each from a measure that must find its value):
*   vrect_hold_v   VRECT's mean over the hold's last 0.5 us
*   vrect_dip_v    VRECT's lowest value after the release
*   vout_max_v     VOUT's highest value from VRECT's dip on
*   vout_min_v     VOUT's lowest value over the final window, t_win after the release
*   pg_min_ratio   PG's lowest value over that window as a fraction of VRECT (high above 0.5)
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell
Ren EN VRECT 10k
Cpg PG 0 1p
Rload VOUT 0 75k
Cload VOUT 0 100p

* ---- held output: 2.0 V through g_hold until t_rel, then open in 1 ns ----
.param g_hold=10 t_rel=3u
Vhold hs 0 2.0
Bhold VOUT hs I = (v(vout) - v(hs))*{g_hold}*min(max(({t_rel} + 1n - time)/1n, 0), 1)
.ic v(xdut.vs1)=0.6667 v(xdut.vs2)=1.3333 v(pg)=2.0
.nodeset v(xdut.vbn)=0.72 v(vrect)=2.0
.save v(vout) v(pg) v(vrect)

.control
* ---- EMF: the typical clamp_1v8 point's ----
let emf_clamp = 1.164
let t_rel = 3e-6
let t_win = 15e-6
let tstop = 20e-6
let max_step = 40e-12
alterparam emf = $&emf_clamp
alterparam t_rel = $&t_rel
reset
tran $&max_step $&tstop 0 $&max_step
let t_end = time[length(time) - 1]
if t_end < 0.999*tstop
  echo "error: the transient stopped at $&t_end s, before its stop time"
  quit 1
end

* ---- hold and release ----
let th0 = t_rel - 0.5e-6
let m_vh = -1
let m_dip = -1
meas tran m_vh avg v(vrect) from=$&th0 to=$&t_rel
meas tran m_dip min v(vrect) from=$&t_rel to=$&tstop
if m_vh < 0 or m_dip < 0
  echo "error: no VRECT over the hold or after the release"
  quit 1
end
* VOUT leaves the hold at 2.0 V, so its highest value is read from VRECT's dip on: the first
* time VRECT falls to within 1 mV of its lowest value
let dip_level = m_dip + 1e-3
let m_tdip = -1
let m_vomax = -1
meas tran m_tdip when v(vrect)=$&dip_level fall=1 from=$&t_rel
if m_tdip < 0
  echo "error: VRECT's dip after the release was not found"
  quit 1
end
meas tran m_vomax max v(vout) from=$&m_tdip to=$&tstop
if m_vomax < 0
  echo "error: no VOUT after VRECT's dip"
  quit 1
end
let vh = m_vh
let dip = m_dip
let vomax = m_vomax
echo "vrect_hold_v = $&vh"
echo "vrect_dip_v = $&dip"
echo "vout_max_v = $&vomax"

* ---- final window ----
let tw0 = t_rel + t_win
let pgr = v(pg)/v(vrect)
let m_vomin = -1e3
let m_pgmin = -1e3
meas tran m_vomin min v(vout) from=$&tw0 to=$&tstop
meas tran m_pgmin min pgr from=$&tw0 to=$&tstop
if m_vomin < -100 or m_pgmin < -100
  echo "error: a measure over the final window found no value"
  quit 1
end
let vomin = m_vomin
let pgmin = m_pgmin
echo "vout_min_v = $&vomin"
echo "pg_min_ratio = $&pgmin"
.endc
.end
