Limiter knee with the real reference: VRECT at 1 uA of shunt current (rows limiter_knee, limiter_knee_mismatch)
* The limiter alone on a bench source, with pg_ref giving VREF, VBN and BV (so that a mismatch
* sample draws both the reference and the limiter: pair offset, native stack and VREF).
* VRECT: a bench source through 1 kohm, from 0 V (uic) to 1.3 V in 100 us, held to 2 ms so that
* the reference starts and BV rises, then ramped at 2 V/s to 2.1 V (402 ms). The ramp is slow
* against the OTA's integrating output (G-ohm with pF), so the knee reads its DC value (design
* notes, limiter section, failure 1); the limiter's own capacitance draws ~0.01 nA at 2 V/s.
* The limiter's current is read alone (VM feeds only its VRECT pin; pg_ref sits on the node
* before it). Figures (each from a measure that must find its event; an error otherwise):
*   knee_v      VRECT where the limiter's current first reaches 1 uA
*   i_1v52_na   the limiter's current at VRECT = 1.52 V, rising (printed, not held by a row)
Vsrc vsrc 0 PWL(0 0 100u 1.3 2m 1.3 402m 2.1)
Rsrc vsrc vr 1k
VM vr vrl 0
Xlim vrl vref vbn bv 0 limiter
Xref vr vref vbn bv 0 pg_ref
.save v(vr) i(VM) v(bv)
.options method=gear
.control
tran 100u 402m 0 200u uic
let m_knee = -1
let m_i152 = -1
let m_bv = -1
meas tran m_bv find v(bv) at=2m
meas tran m_knee find v(vr) when i(VM)=1e-6 rise=1 from=2m
meas tran m_i152 find i(VM) when v(vr)=1.52 rise=1 from=2m
if m_bv < 0.9
  echo "error: BV is low at 1.3 V: the reference did not start"
  quit 1
end
if m_knee < 0 or m_i152 = -1
  echo "error: the limiter's current did not reach 1 uA by 2.1 V, or 1.52 V was not crossed"
  quit 1
end
let knee = m_knee
let i152 = m_i152*1e9
echo "i_1v52_na = $&i152"
echo "knee_v = $&knee"
.endc
.end
