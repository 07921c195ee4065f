Datasheet point: the whole IP at a given pin amplitude, VOUT held at a given voltage (not a sign-off bench)
* load_1v0's set-up (benches/load.inc: EN tied to VRECT through 10 kohm, VOUT held by a bench
* source, secant search on the EMF to the pin amplitude within 0.5 %, settling and PG checks)
* with the amplitude and the held output as parameters, set per run by the datasheet script
* (`signoff sim CONFIG ds_load --at amp=A --at vhold=V`, tupwell/datasheet.py). The post is the load
* benches' (python3 -m tupwell.measure): iout_ua, pce_pct, stack_ratio, ripple, amplitudes.
* The search's first EMF is emf0, which the script takes from its nearest finished point (the
* pin amplitude is far from proportional to the EMF below 1 V: the rectifier's input resistance
* rises as it conducts less); by default the typical extracted design point's, 0.2962 V for
* 1.0 V (load_1v0 at tt), scaled with the amplitude.
.param amp=1.0 vhold=1.5 emf0=0
.csparam amp_target={amp}
.csparam vhold_v={vhold}
.csparam emf_given={emf0}
.control
let emf_first = 0.2962*amp_target
if emf_given > 0
  let emf_first = emf_given
end
let sign_check = 0
.endc
.include $ROOT/benches/load.inc
.end
