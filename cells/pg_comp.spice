* ============================================================================================
* pg_comp.spice: power-good comparator, cross-coupled PMOS load
* ============================================================================================
* VRECT is divided by k = 19/40 and compared with VREF by an NMOS pair whose PMOS load is a
* diode and a cross-coupled device on each side. The cross-coupled device of one side carries
* beta = 1.4 times the other side's diode current (three units of W = 2.8 against two of W = 3),
* so the load flips only when the pair's current ratio passes beta: +/- m ln(beta) at the inputs,
* VRECT_rise,fall = (VREF +/- m ln(beta) + Vos)/k. At tt 69 mV of hysteresis is static
* (0.01 V/ms); on the 1 V/ms ramp the load's slew adds 34 mV (pg_ramp: rise 1.426 V, fall
* 1.323 V), and at 10 V/ms 119 mV (make pg-rate).
* Speed in a brown-out (VRECT falling at 0.1-0.3 V/us):
* - The tail's gate VBT is VBN through ~9 MOhm and 0.2 pF: pg_ref's VBN sags ~30 mV while VRECT
*   falls at 0.3 V/us, which took the tail under half by the falling threshold (pg_slope, tt).
*   While BV is low a native switch shorts the filter, so that the tail is biased when BV rises.
* - CG1 (0.1 pF) holds D1 while VRECT falls: the diode on D1, and with it the cross device that
*   holds D2 up, lose C dVRECT/dt, so a fast fall flips the load early; a slow ramp does not.
* - PG is pulled down by a native on X, which acts from X ~0.2 V when VRECT is near 1 V at
*   ss_cold, where the NOR's 5 V NMOS alone needed X near VRECT.
.subckt pg_comp VRECT VREF VBN BV PG VSS

* ---- divider: 40 x res_high_po (w = 0.35, l = 880 um, ~0.78 MOhm), 21 over the tap, 19 under.
* The upper segments lie over an n-well on VRECT (terminal 3), the lower ones over substrate, so
* that the segments' own capacitance pulls on the tap from both sides as VRECT moves
XRT1 VRECT RT1 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT2 RT1 RT2 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT3 RT2 RT3 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT4 RT3 RT4 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT5 RT4 RT5 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT6 RT5 RT6 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT7 RT6 RT7 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT8 RT7 RT8 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT9 RT8 RT9 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT10 RT9 RT10 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT11 RT10 RT11 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT12 RT11 RT12 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT13 RT12 RT13 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT14 RT13 RT14 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT15 RT14 RT15 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT16 RT15 RT16 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT17 RT16 RT17 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT18 RT17 RT18 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT19 RT18 RT19 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT20 RT19 RT20 VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRT21 RT20 VDIV VRECT sky130_fd_pr__res_high_po w=0.35 l=880
XRB1 VDIV RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB12 RB11 RB12 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB14 RB13 RB14 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB16 RB15 RB16 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB17 RB16 RB17 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB18 RB17 RB18 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB19 RB18 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=880
* tap compensation: CT from VRECT against the pair's gate and wires on VDIV (~40 fF)
XCT VRECT VDIV sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---- tail bias filter: 12 segments (~9.4 MOhm) and CF (~0.2 pF) with the tail's gates, ~3 us
* estimated; VBT - VBN decayed with ~13 us at ss_cold (design notes), so states settle longer
XRF1 VBN RF1 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF2 RF1 RF2 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF3 RF2 RF3 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF4 RF3 RF4 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF5 RF4 RF5 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF6 RF5 RF6 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF7 RF6 RF7 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF8 RF7 RF8 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF9 RF8 RF9 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF10 RF9 RF10 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF11 RF10 RF11 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRF12 RF11 VBT VSS sky130_fd_pr__res_high_po w=0.35 l=880
XCF VBT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* bypass while BV is low (BVB high): native, off at Vgs = -VBN once BV is high
XSB VBN BVB VBT VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* ---- tail: 12 x I_U (copies of the interface device W = 2, L = 4)
XMT CS VBT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=12

* ---- input pair: W/L = 40/1, weak inversion; W*L = 40 um2 for ~1.5 mV sigma(Vos). Four fingers
* (drains shared), so that the drain junction on D1 and D2 is half a single stripe's
XMI1 D1 VDIV CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
XMI2 D2 VREF CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725

* ---- load: diodes PD (two W/L = 3/3 units a side) and cross-coupled PX (three W/L = 2.8/3 units
* a side, gate on the other side's drain): beta = 8.4/6 = 1.4. Unit area 9 um2 for the hysteresis
* over mismatch (30 samples at tt: 78-128 mV; 4 um2 units gave 75-130 mV and 1 um2 43-163 mV),
* though smaller units slew faster. W/L = 1 leaves the pair's drain ~0.3 V at VRECT = 1.3 V, ss_cold
XPD1a D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XPD1b D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XPX1a D1 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=3 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036
XPX1b D1 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=3 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036
XPX1c D1 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=3 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036
XPD2a D2 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XPD2b D2 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XPX2a D2 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=3 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036
XPX2b D2 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=3 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036
XPX2c D2 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=3 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036
* fast-fall hold on D1 (see the header)
XCG1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---- output X, high for 'below'. PB copies the D2 side at 2 (W/L = 4 against the diodes' 2),
* PA the D1 side at 1/19 (~10 nA at tt while above) into MA, and MB copies MA at 16: X rises once
* the D2 side carries ~0.4 of the D1 side's current, about midway through the load's flip. With
* MB at 2 x MA, X rose at the flip's start, and on pg_ramp the load's own step on VRECT (PG
* opening the switch) turned the load back: PG fell and rose four times more (design notes)
XPB X D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA NA D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XMA NA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMB X NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625

* ---- PG = NOR(X, BVB) = O1 AND BV with O1 = NOT X; minimum devices but XNN1 (W/L = 2)
XBP BVB BV VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XBN BVB BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XNP1 NP X VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XNP2 PG BVB NP VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XNN1 PG X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XNN2 PG BVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* native pull-downs (Vth ~0.1 V): on BVB, so that PG is low from VRECT = 0 while BV is low; on X
* (L = 2 for a ~nA leak at Vgs = 0), for the brown-out at ss_cold
XMPD PG BVB VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XNX PG X VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* ---- estimated wire loads
CW1 VDIV VSS 3f
CW2 CS VSS 2f
CW3 D1 VSS 4f
CW4 D2 VSS 4f
CW5 X VSS 2f
CW6 BVB VSS 2f
CW7 NP VSS 1f
CW8 PG VSS 3f
CW9 NA VSS 1f
.ends pg_comp
