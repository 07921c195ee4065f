Clamp at 1.8 V amplitude, VOUT held at 2.0 V (row: clamp_1v8)
* The whole IP from the RF source; EMF searched to 1.8 V peak differential at the pins, so the
* limiter must take what the rectifier gives. The delivered current may be negative (the
* limiter then sinks from the held 2.0 V through the closed switch, design-review R9); the run
* fails unless its sign agrees with VRECT - 2.0 V (sign_check). Body: benches/load.inc.
.param vhold=2.0
.control
let amp_target = 1.8
let emf_first = 1.13
let vhold_v = 2.0
let sign_check = 1
.endc
.include $ROOT/benches/load.inc
.end
