rect_dev: rectifier alone, pins driven at va peak differential, VRECT held by a bench source
* Drive: ideal floating differential sinusoid (bench only, outside the IP), common mode free
* through 1 Gohm. Sensing sources at the pins: i(Vsp) is the current into RFP.
* Window: the last nwin whole RF cycles of ncyc (T = 1/915 MHz = 1.092896 ns), after the hold
* caps settle from .ic values near the expected stage voltages; drift = window mean minus the
* mean of the nwin cycles before it.
.param va=1.0 f0=915e6 vrect=1.5
.param ncyc=800 nwin=100
.param tper={1/f0} tstop={ncyc*tper} tw0={(ncyc-nwin)*tper} tw1={ncyc*tper} te0={(ncyc-2*nwin)*tper}
Vp SP CM SIN(0 {va/2} {f0})
Vn CM SN SIN(0 {va/2} {f0})
Rcm CM 0 1G
Vsp SP RFP 0
Vsn SN RFN 0
VR VRECT 0 {vrect}
XR RFP RFN VS1 VS2 VRECT 0 rectifier
* observers (bench only): input power and the fundamentals of the pin current and stage pins
Bpin pin 0 V = v(RFP)*i(Vsp) + v(RFN)*i(Vsn)
Bis is 0 V = i(Vsp)*sin(2*pi*f0*time)
Bic ic 0 V = i(Vsp)*cos(2*pi*f0*time)
Bv1s v1s 0 V = (v(RFP)-v(RFN))*sin(2*pi*f0*time)
Bv1c v1c 0 V = (v(RFP)-v(RFN))*cos(2*pi*f0*time)
Bv2s v2s 0 V = (v(XR.X2)-v(XR.Y2))*sin(2*pi*f0*time)
Bv2c v2c 0 V = (v(XR.X2)-v(XR.Y2))*cos(2*pi*f0*time)
Bv3s v3s 0 V = (v(XR.X3)-v(XR.Y3))*sin(2*pi*f0*time)
Bv3c v3c 0 V = (v(XR.X3)-v(XR.Y3))*cos(2*pi*f0*time)
.ic v(VS1)={vrect/3} v(VS2)={2*vrect/3} v(XR.X2)={vrect/2} v(XR.Y2)={vrect/2}
+ v(XR.X3)={5*vrect/6} v(XR.Y3)={5*vrect/6}
.save v(RFP) v(RFN) v(VS1) v(VS2) i(VR) i(Vsp) i(Vsn) v(pin) v(is) v(ic)
+ v(v1s) v(v1c) v(v2s) v(v2c) v(v3s) v(v3c)
.tran 10p {tstop} 0 10p
.meas tran m_iout AVG i(VR) FROM={tw0} TO={tw1}
.meas tran m_pin AVG v(pin) FROM={tw0} TO={tw1}
.meas tran m_vs1 AVG v(VS1) FROM={tw0} TO={tw1}
.meas tran m_vs2 AVG v(VS2) FROM={tw0} TO={tw1}
.meas tran m_vs1_early AVG v(VS1) FROM={te0} TO={tw0}
.meas tran m_vs2_early AVG v(VS2) FROM={te0} TO={tw0}
.meas tran m_iout_early AVG i(VR) FROM={te0} TO={tw0}
.meas tran m_is AVG v(is) FROM={tw0} TO={tw1}
.meas tran m_ic AVG v(ic) FROM={tw0} TO={tw1}
.meas tran m_v1s AVG v(v1s) FROM={tw0} TO={tw1}
.meas tran m_v1c AVG v(v1c) FROM={tw0} TO={tw1}
.meas tran m_v2s AVG v(v2s) FROM={tw0} TO={tw1}
.meas tran m_v2c AVG v(v2c) FROM={tw0} TO={tw1}
.meas tran m_v3s AVG v(v3s) FROM={tw0} TO={tw1}
.meas tran m_v3c AVG v(v3c) FROM={tw0} TO={tw1}
.meas tran iout_ua PARAM='m_iout*1e6'
.meas tran pin_uw PARAM='m_pin*1e6'
.meas tran pce_pct PARAM='100*vrect*m_iout/m_pin'
.meas tran vs1 PARAM='m_vs1'
.meas tran vs2 PARAM='m_vs2'
.meas tran stack_ratio PARAM='vrect/m_vs1'
.meas tran vs1_drift_mv PARAM='1e3*(m_vs1-m_vs1_early)'
.meas tran vs2_drift_mv PARAM='1e3*(m_vs2-m_vs2_early)'
.meas tran iout_drift_ua PARAM='1e6*(m_iout-m_iout_early)'
.meas tran amp1 PARAM='2*sqrt(m_v1s*m_v1s+m_v1c*m_v1c)'
.meas tran amp2 PARAM='2*sqrt(m_v2s*m_v2s+m_v2c*m_v2c)'
.meas tran amp3 PARAM='2*sqrt(m_v3s*m_v3s+m_v3c*m_v3c)'
.meas tran kappa2 PARAM='amp2/amp1'
.meas tran kappa3 PARAM='amp3/amp1'
* differential input admittance at f0 from the fundamentals: Y = I1/V1 (phasors)
.meas tran g_in_us PARAM='1e6*(m_is*m_v1s+m_ic*m_v1c)/(m_v1s*m_v1s+m_v1c*m_v1c)'
.meas tran b_in_us PARAM='1e6*(m_ic*m_v1s-m_is*m_v1c)/(m_v1s*m_v1s+m_v1c*m_v1c)'
.end
