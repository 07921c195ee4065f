Limiter events on a rectifier stand-in: steps, RF-level ramp, overdrive, start-up
* ==========================================================================================
* limiter_events.sp: limiter, monitor and switch on a Thevenin rectifier
* ==========================================================================================
* Design bench, run by `python3 -m tupwell.limiter_sweep` (make limiter-dev), which sets the
* .param line for each case. The rectifier is a Thevenin stand-in (open-circuit voltage voc and
* resistance rr in kohm, both ramped from the first value to the second at tr over tramp):
* 2.6 V and 25 kohm give the extracted rectifier's ~43 uA into 1.5 V at the design point's
* EMF, 3.6 V and 6 kohm its ~0.28 mA at 1.88 V at the clamp point's. C_R is ideal here.
.param voc0=2.6 voc1=2.6 rr0=25 rr1=25 tr=1 tramp=1u enlo0=1 enlo1=1 en0=1 ist=0 ts1=1 ts2=1 tdur=10u

* rectifier stand-in and reservoir
Vvoc voc 0 PWL(0 {voc0} {tr} {voc0} {tr+tramp} {voc1})
Vrr rr 0 PWL(0 {rr0} {tr} {rr0} {tr+tramp} {rr1})
Brect 0 vr I = max(v(voc) - v(vr), 0)/(v(rr)*1e3)
CR vr 0 88p

* the IP's blocks beside the rectifier
Xlim vr vref vbn bv 0 limiter
Xref vr vref vbn bv 0 pg_ref
Xcmp vr vref vbn bv pg 0 pg_comp
Xsw vr pg en vout 0 load_switch

* EN through 10 kohm from a source following VRECT (low between enlo0 and enlo1)
Vctl ctl 0 PWL(0 {en0} {enlo0} {en0} {enlo0+10n} 0 {enlo1} 0 {enlo1+10n} 1)
Ben ens 0 V = v(vr)*v(ctl)
Ren en ens 10k

* load, and a current step drawn from VRECT (full, then half)
Rload vout 0 75k
Cload vout 0 100p
Istep vr 0 PWL(0 0 {ts1} 0 {ts1+10n} {ist} {ts1+tdur} {ist} {ts1+tdur+10n} 0 {ts2} 0 {ts2+10n} {ist/2} {ts2+tdur} {ist/2} {ts2+tdur+10n} 0)

.save v(vr) v(xlim.ng) v(vout) v(pg) v(bv) v(vbn)
.options method=gear
.control
tran 1n 80u 0 2n uic
wrdata events.txt v(vr) v(xlim.ng) v(vout) v(pg) v(bv) v(vbn)
.endc
.end
