limiter knee sweep: the limiter alone, VRECT ramped 1.3 -> 2.1 V, knee table and sensitivity
* Run: python3 -m tupwell.spice CORNER benches/sweeps/limiter_sweep.sp cells/limiter.spice --out DIR
* Stand-in for pg_ref (bench sources, outside the IP): VREF from a 0.65 V source (what pg_ref gives); VBN from a
* 20 nA source into a diode-connected nfet_g5v0d10v5 W = 2, L = 4; BV tied to VRECT.
* DC currents come from a slow transient ramp (2 V/s, from 0 V with uic, hold at 1.3 V),
* not from operating points. The displacement current of the limiter's own capacitance at
* 0.1 V/ms is ~0.1 nA (C ~ 1 pF), far below the smallest figure read.
* Cases: nom (VREF 0.65 V, I_U 20 nA), vref-30m, vref+30m, iu_x0.5, iu_x2.
* Every figure comes from a measure that must find its event. A knee current that the ramp does
* not reach by 2.1 V prints a 'miss' line (and stays -1); a current at 1.50/1.52/1.97 V that is
* not found prints an ERROR line. ngspice also reports every failed measure as an error, so
* either way the runner fails the run. The nominal case's curve goes to knee_nom.txt in the run folder.
VSRC vsrc 0 PWL(0 0 100u 1.3 2m 1.3 402m 2.1)
VM vsrc vr 0
VVREF vref 0 0.65
IU 0 vbn 20n
XD vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
X1 vr vref vbn vr 0 limiter
.save v(vr) i(VM)
.options method=gear
.control
let cases = 5
let vrefs = vector(5)
let ius = vector(5)
compose vrefs values 0.65 0.62 0.68 0.65 0.65
compose ius values 20n 20n 20n 10n 40n
let k = 0
while k < cases
  if k = 0
    set cname = nom
  end
  if k = 1
    set cname = vref-30m
  end
  if k = 2
    set cname = vref+30m
  end
  if k = 3
    set cname = iu_x0.5
  end
  if k = 4
    set cname = iu_x2
  end
  let vref_now = vrefs[k]
  let iu_now = ius[k]
  alter VVREF dc = vref_now
  alter IU dc = iu_now
  tran 100u 402m 0 200u uic
  let v_1u = -1
  let v_10u = -1
  let v_100u = -1
  let v_400u = -1
  let i_1v50 = -1
  let i_1v52 = -1
  let i_1v97 = -1
  meas tran v_1u find v(vr) when i(VM)=1e-6 rise=1 from=2m
  meas tran v_10u find v(vr) when i(VM)=10e-6 rise=1 from=2m
  meas tran v_100u find v(vr) when i(VM)=100e-6 rise=1 from=2m
  meas tran v_400u find v(vr) when i(VM)=400e-6 rise=1 from=2m
  meas tran i_1v50 find i(VM) when v(vr)=1.50 rise=1 from=2m
  meas tran i_1v52 find i(VM) when v(vr)=1.52 rise=1 from=2m
  meas tran i_1v97 find i(VM) when v(vr)=1.97 rise=1 from=2m
  foreach q v_1u v_10u v_100u v_400u
    if $q < 0
      echo miss $cname $q not reached by VRECT = 2.1 V
    end
  end
  if i_1v50 = -1 | i_1v52 = -1 | i_1v97 = -1
    echo ERROR: case $cname a current at 1.50/1.52/1.97 V was not measured
  end
  if k = 0
    wrdata knee_nom.txt v(vr) i(VM)
  end
  echo knee $cname vref= $&vref_now iu= $&iu_now v_1u= $&v_1u v_10u= $&v_10u v_100u= $&v_100u v_400u= $&v_400u i_1v50= $&i_1v50 i_1v52= $&i_1v52 i_1v97= $&i_1v97
  let k = k + 1
end
.endc
.end
