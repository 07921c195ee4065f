Datasheet plot: the limiter's current against VRECT (benches/limiter_knee.sp's ramp, schematic)
* Run: python3 -m tupwell.spice CORNER benches/datasheet/knee_wave.sp cells/limiter.spice
*      cells/pg_ref.spice --out DIR  (tupwell/datasheet.py does, at tt, ss_cold and ff_hot)
* limiter_knee's bench: the limiter with the real reference (pg_ref), VRECT from a bench source
* through 1 kohm, 0 -> 1.3 V in 100 us, held to 2 ms so that BV rises, then 2 V/s to 2.1 V.
* The limiter's current is read alone (VM feeds only its VRECT pin). Writes knee.raw with VRECT
* and that current only, and prints limiter_knee's knee_v (VRECT at 1 uA, ngspice's measure)
* for the script to compare with its own reading of the raw file.
Vsrc vsrc 0 PWL(0 0 100u 1.3 2m 1.3 402m 2.1)
Rsrc vsrc vr 1k
VM vr vrl 0
Xlim vrl vref vbn bv 0 limiter
Xref vr vref vbn bv 0 pg_ref
.save v(vr) i(VM)
.options method=gear
.control
tran 100u 402m 0 200u uic
meas tran m_knee find v(vr) when i(VM)=1e-6 rise=1 from=2m
echo "knee_v = $&m_knee"
write knee.raw v(vr) i(VM)
.endc
.end
