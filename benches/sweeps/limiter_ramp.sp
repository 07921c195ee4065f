limiter near-knee ramp: the rectifier stand-in's current ramps so that VRECT would pass the knee slowly
* Run: python3 -m tupwell.spice CORNER benches/sweeps/limiter_ramp.sp cells/limiter.spice --out DIR
* Development bench, same stand-ins as limiter_slew.sp (R_P = 10 kohm, C_R = 100 pF, switch
* open; VREF 0.65 V source, VBN from 20 nA into a diode-connected nfet_g5v0d10v5 W = 2, L = 4,
* BV tied to VRECT). I_N ramps from 150 uA (VRECT ~1.5 V, limiter idle) to 240 uA in 10 us
* from 1 ms on: left alone, VRECT would rise at ~90 mV/us to 2.4 V, which is the light clamp of
* a start-up (the excess current is small and VRECT creeps past the knee), where the fast path
* has the least overdrive to work with. Prints VRECT's peak after the ramp starts, its lowest
* value after that, its mean over the last 10 us and the time from the ramp's start until VRECT
* last falls through that mean + 20 mV. Every figure from a measure that must find its event.
IN 0 vr PWL(0 150u 1m 150u 1.01m 240u)
RP vr 0 10k
XCR vr 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
VVREF vref 0 0.65
IU 0 vbn 20n
XD vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
X1 vr vref vbn vr 0 limiter
.save v(vr) v(x1.ng)
.options method=gear
.control
tran 20n 1.1m 0 50n uic
let v_idle = -1
let v_peak = -1
let v_min = -1
let v_final = -1
let t_back = -1
meas tran v_idle avg v(vr) from=0.9m to=1m
meas tran v_peak max v(vr) from=1m to=1.1m
meas tran t_peak max_at v(vr) from=1m to=1.1m
meas tran v_min min v(vr) from=$&t_peak to=1.1m
meas tran v_final avg v(vr) from=1.09m to=1.1m
let v_band = v_final + 0.02
meas tran t_back when v(vr)=v_band fall=last from=1m
if v_idle < 0 | v_peak < 0 | v_min < 0 | v_final < 0 | t_back < 0
  echo ERROR: ramp bench: a measure was not found
end
let t_rec_us = (t_back - 1e-3)*1e6
echo ramp v_idle= $&v_idle v_peak= $&v_peak v_min= $&v_min v_final= $&v_final t_settle_us= $&t_rec_us
.endc
.end
