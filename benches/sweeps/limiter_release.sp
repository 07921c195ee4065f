Limiter release: a shunt left on with VRECT held below the knee
* ----------------------------------------------------------------------------------------------
* limiter_release.sp: the shunt's gate started high below the knee
* ----------------------------------------------------------------------------------------------
* Run: python3 -m tupwell.spice CORNER benches/sweeps/limiter_release.sp cells/limiter.spice
*      cells/pg_ref.spice cells/pg_comp.spice --out DIR   (make limiter-release)
* The limiter with its real reference and comparator, VRECT fed from voc through 100 ohm and held
* on C_R, NG started at ng0 (.ic, released after the operating point). For each voc from 1.05 V,
* where the reference runs, to 1.65 V, below every corner's knee, and each ng0, one line:
* the current drawn from voc at 2 us and 20 us (the shunt's, and the three blocks' own bias, which
* is all that flows once the shunt is off), NG, VRECT and BV (the reference valid) at 20 us.
.param voc=1.3 ng0=0.95
Vs vs 0 {voc}
Rs vs vr 100
CR vr 0 88p
Xlim vr vref vbn bv 0 limiter
Xref vr vref vbn bv 0 pg_ref
Xcmp vr vref vbn bv pg 0 pg_comp
.ic v(xlim.ng)={ng0}
.nodeset v(vbn)=0.72
.save v(vr) v(xlim.ng) v(bv) i(vs)

.control
foreach g 0.95 1.25
  alterparam ng0 = $g
  foreach v 1.05 1.1 1.2 1.3 1.4 1.5 1.6 1.65
    alterparam voc = $v
    reset
    tran 5n 20u 0 10n
    let t_end = time[length(time) - 1]
    if t_end < 0.999*20e-6
      echo "error: the transient stopped at $&t_end s"
      quit 1
    end
    meas tran m_i2 find i(vs) at=2u
    meas tran m_i20 find i(vs) at=20u
    meas tran m_ng find v(xlim.ng) at=20u
    meas tran m_vr find v(vr) at=20u
    meas tran m_bv find v(bv) at=20u
    let i2 = -m_i2*1e6
    let i20 = -m_i20*1e6
    let ng = m_ng
    let vr = m_vr
    let bv = m_bv
    echo "release ng0 $g voc $v i_2us_ua $&i2 i_20us_ua $&i20 ng_20us_v $&ng vrect_20us_v $&vr bv_20us_v $&bv"
    destroy all
  end
end
.endc
.end
