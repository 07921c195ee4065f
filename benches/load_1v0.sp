Load at 1.0 V amplitude, VOUT held at 1.5 V (rows: iout_1v0, pce_1v0, stack_ratio, pce_1v0_stretch)
* The whole IP from the RF source; EMF searched to 1.0 V peak differential at the pins.
* Body and its search and settle loops: benches/load.inc. Figures: this deck's emf_v, drifts,
* vrect_v, vs1_v, vs2_v, pg_v; the post's iout_ua, pce_pct, stack_ratio, ripple_mv, amp_*_v.
.param vhold=1.5
.control
let amp_target = 1.0
let emf_first = 0.2644
let vhold_v = 1.5
let sign_check = 0
.endc
.include $ROOT/benches/load.inc
.end
