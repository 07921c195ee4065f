limiter large-signal step: the rectifier stand-in jumps from an idle point to clamping
* Run: python3 -m tupwell.spice CORNER benches/sweeps/limiter_slew.sp cells/limiter.spice --out DIR
* Development bench, same stand-ins as limiter_step.sp (R_P = 10 kohm, C_R = 100 pF, switch open).
* I_N steps at 1 ms (10 ns edge) from 150 uA (VRECT ~1.5 V, limiter idle) to 490 uA (300 uA
* into the shunt at 1.9 V). The OTA slews NG at (2 I_U)/C_NG, so VRECT first runs up until the
* back-up path holds it. Prints VRECT's peak, and the time from the step until VRECT is back
* within 20 mV of its final value.
IN 0 vr PULSE(150u 490u 1m 10n 10n 1 2)
RP vr 0 10k
XCR vr 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
VVREF vref 0 0.65
IU 0 vbn 20n
XD vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
X1 vr vref vbn vr 0 limiter
.save v(vr) v(x1.ng)
.options method=gear
.control
tran 50n 2m 0 200n uic
let v_idle = -1
let v_peak = -1
let v_final = -1
let t_back = -1
meas tran v_idle avg v(vr) from=0.9m to=1m
meas tran v_peak max v(vr) from=1m to=2m
meas tran v_final avg v(vr) from=1.9m to=2m
let v_band = v_final + 0.02
meas tran t_back when v(vr)=v_band fall=last from=1m
if v_idle < 0 | v_peak < 0 | v_final < 0 | t_back < 0
  echo ERROR: slew bench: a measure was not found
end
let t_rec_us = (t_back - 1e-3)*1e6
echo slew v_idle= $&v_idle v_peak= $&v_peak v_final= $&v_final t_recover_us= $&t_rec_us
.endc
.end
