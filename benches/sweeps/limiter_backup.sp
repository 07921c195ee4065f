limiter back-up path: BV low, VRECT ramped 1.3 -> 4.0 V; the OTA must not turn the shunt on
* Run: python3 -m tupwell.spice CORNER benches/sweeps/limiter_backup.sp cells/limiter.spice --out DIR
* BV held at VSS (reference not valid). Cases: I_U = 20 nA (VBN alive, worst case for the OTA
* pulling NG up) and I_U = 0 (VBN dead). Slow transient ramp (2 V/s) from 0 V with uic.
* Prints VRECT at 1/10/100/400 uA (the back-up knee), the current at 1.50 and 1.97 V and the
* highest NG up to VRECT = 1.97 V. A knee current not reached by 4.0 V prints a 'miss' line (and
* stays -1); ngspice reports the failed measure as an error, so the runner fails the run.
VSRC vsrc 0 PWL(0 0 100u 1.3 2m 1.3 1352m 4.0)
VM vsrc vr 0
VVREF vref 0 0.65
IU 0 vbn 20n
XD vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
X1 vr vref vbn 0 0 limiter
.save v(vr) i(VM) v(x1.ng)
.options method=gear
.control
let ius = vector(2)
compose ius values 20n 0
let k = 0
while k < 2
  let iu_now = ius[k]
  alter IU dc = iu_now
  tran 200u 1352m 0 400u uic
  let v_1u = -1
  let v_10u = -1
  let v_100u = -1
  let v_400u = -1
  let i_1v50 = -1
  let i_1v97 = -1
  let t_1v97 = -1
  meas tran v_1u find v(vr) when i(VM)=1e-6 rise=1 from=2m
  meas tran v_10u find v(vr) when i(VM)=10e-6 rise=1 from=2m
  meas tran v_100u find v(vr) when i(VM)=100e-6 rise=1 from=2m
  meas tran v_400u find v(vr) when i(VM)=400e-6 rise=1 from=2m
  meas tran i_1v50 find i(VM) when v(vr)=1.50 rise=1 from=2m
  meas tran i_1v97 find i(VM) when v(vr)=1.97 rise=1 from=2m
  meas tran t_1v97 when v(vr)=1.97 rise=1 from=2m
  foreach q v_1u v_10u v_100u v_400u
    if $q < 0
      echo miss backup iu= $&iu_now $q not reached by VRECT = 4.0 V
    end
  end
  if t_1v97 < 0
    echo ERROR: back-up case iu= $&iu_now the ramp did not pass 1.97 V
  end
  if i_1v50 = -1 | i_1v97 = -1
    echo ERROR: back-up case iu= $&iu_now a current at 1.50/1.97 V was not measured
  end
  meas tran ng_max max v(x1.ng) from=2m to=$&t_1v97
  echo backup bv=0 iu= $&iu_now v_1u= $&v_1u v_10u= $&v_10u v_100u= $&v_100u v_400u= $&v_400u i_1v50= $&i_1v50 i_1v97= $&i_1v97 ng_max_to_1v97= $&ng_max
  let k = k + 1
end
.endc
.end
