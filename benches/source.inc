* source.inc: the RF source of every loaded bench, outside the IP (ideal L and C are the
* off-chip match). Floating differential EMF Bemf (peak differential amplitude emf, 915 MHz),
* R_S = 50 ohm split 25 + 25, a balanced series-L / shunt-C L-match with inductor loss for
* Q_L = 20, a 1 Gohm common-mode path to VSS (two 2 Gohm legs) and 0 V sensing sources at the
* pins: i(Vsp) is the current into RFP, i(Vsn) the current into RFN.
* Benches set the amplitude with `alterparam emf=<v>` then `reset`. An RF step (rf_step) adds
* emf_rise to the amplitude, linearly from t_rise0 over t_rise; with emf_rise = 0 the source is
* the plain sinusoid.
*
* Design point (tt): 1.0 V peak differential at the pins, VRECT = 1.5 V. The rectifier's
* differential input admittance there, from the fundamental of the pin current
* (python3 -m tupwell.spice tt benches/rect_dev.sp cells/rect_stage.spice cells/rectifier.spice
*  --out build/rect/dev_tt): g_in = 229.29 uS, b_in = 327.15 uS at 915 MHz, i.e.
*  R_in = 1/g_in = 4361 ohm in parallel with C_in = b_in/omega = 56.9 fF.
* Match (R_in > R_S: shunt C across the pins, series L toward the source), inductor loss
* counted as part of the source resistance:
*   R_t = R_S + R_L,  R_L = omega*L/Q_L          (total series resistance, L = both halves)
*   Q   = sqrt(R_in/R_t - 1)                      (network Q)
*   L   = Q*R_t/omega                             (series, split L/2 a side)
*   C   = Q/(omega*R_in) - C_in                   (shunt, across SP-SN)
* solved by fixed-point iteration on R_t: Q = 7.358, R_t = 79.10 ohm, L = 101.23 nH
* (50.62 nH a side, 14.55 ohm a side), C = 293.45 - 56.90 = 236.5 fF.
* Matched, P_pin = emf^2/(8*R_t) = V_pin^2/(2*R_in): emf ~ 0.269 V for 1.0 V at the pins;
* the value below is the one that gives 1.0 V at the pins in the loaded tt bench.
.param emf=0.2644 emf_rise=0 t_rise0=0 t_rise=1u
Bemf src_ep src_en V = ({emf} + {emf_rise}*min(max((time - {t_rise0})/{t_rise}, 0), 1))
+ * sin(6.283185307179586*915e6*time)
Rsp src_ep src_a 25
Rsn src_en src_b 25
Lp src_a src_c 50.62n
RLp src_c SP 14.55
Ln src_b src_d 50.62n
RLn src_d SN 14.55
Cm SP SN 236.5f
Rcmp src_ep 0 2G
Rcmn src_en 0 2G
Vsp SP RFP 0
Vsn SN RFN 0
