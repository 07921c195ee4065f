Limiter loop, light clamp, EN low (bench limiter_loop)
* ----------------------------------------------------------------------------------------------
* light_en_low.sp: limiter loop step, light clamp, EN low
* ----------------------------------------------------------------------------------------------
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
.include $ROOT/benches/states/nodes.inc
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell

* EN through 10 kohm from a bench source that follows VRECT (1) or sits at VSS (0)
Ben ens 0 V = v(vrect)*0
Ren EN ens 10k
Rload VOUT 0 75k
Cload VOUT 0 100p

* step drawn from VRECT, half of it given back later
.param istep=10u t_first=5u t_half=11u
Istep VRECT 0 PWL(0 0 {t_first} 0 {t_first + 10n} {istep} {t_half} {istep} {t_half + 10n} {istep/2})
.save v(vrect) v(xdut.xlim.ng)

.control
let state_found = 0
.include $ROOT/benches/states/light_en_low.ctl
if state_found <> 1
  echo "error: no starting state for temperature $temp"
  quit 1
end
* EMF of the typical load_1v0 point
alterparam emf = 0.2962
* first step size from the limiter's stand-in runs (make limiter-dev: ~20 mV at 10 uA); resized when
* a run misses 10-40 mV
let step_first = 10e-6
* each response must settle within t_obs (the half step's pre-step drift is judged)
let t_obs = 14e-6
* largest time step (s)
let max_step = 40e-12
.include $ROOT/benches/limiter_loop/step.ctl
.endc
.end
