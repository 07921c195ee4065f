* pg_comp: power-good comparator with hysteresis.
* Ports: VRECT VREF VBN BV PG VSS
* Threshold chain: VRECT_rise = (VREF + Vh_in/2 + Vos)/k + d_rise, VRECT_fall = (VREF - Vh_in/2
* + Vos)/k - d_fall, k = Rb/(Rt+Rb) = 13/27 (equal res_high_po segments: a ratio of counts),
* Vh_in/2 = m*ln(beta) less the pair's drain-induced offset, d = the latch's delay on a 1 V/ms ramp.
* - Divider: 27 segments, ~21 MOhm (~72 nA at 1.5 V, tt). Its tap follows a 1 V/ms ramp within a
*   few mV at every corner, unlike the first cut's PMOS-diode divider, whose 22 pA at ss_cold
*   (0.5 nA tt, 16 nA ff_hot) let the tap lag the ramp by ~30 mV (design notes). k = 13/27, not
*   1/2, puts the trip centre at VREF/k ~1.35 V: rise ~1.40 V, fall ~1.31 V (P2: rise 1.23-1.47 V,
*   fall >= 1.2 V leave the rise centre +/-65 mV).
* - Pair MI1 (divider) / MI2 (VREF): nfet_g5v0d10v5 W/L = 40/1 in weak inversion at ~3 I_U each;
*   W/L = 40 keeps the common source CS at 60 mV (ss_cold) to 190 mV (ff_hot) at 1.5 V, so the
*   6 x I_U tail gives ~5.5 I_U. L = 1: its drain-induced offset (the side that the latch leaves
*   has the higher drain) takes ~10 mV off the hysteresis at tt; at L = 0.5 it took 60 mV.
* - Load: diodes PD (4 units a side) and cross-coupled PX (5 units a side), unit pfet W/L = 2/4:
*   beta = 5/4 by count. The latch flips at I1/I2 = beta, +/- m*ln(beta) at the inputs (m = n*Ut
*   ~ 60 mV, measured on the first cut's pair at tt). The side that the latch leaves must slew a
*   PMOS Vsg (~0.8 V) with only the pair's excess current before the feedback takes over, which on
*   a 1 V/ms ramp adds a delay d of 25-37 mV an edge at tt (static hysteresis ~26 mV, 89 mV at
*   1 V/ms: design notes); the first cut's 0.35 pF on D1 (four 7/4 PO gates, PD 7/4, PX 9/4)
*   at a 1 x I_U tail took ~95 us, +95 mV on the rise (design notes). Unit area 8 um2 is the
*   balance: 2 um2 units slewed faster but the hysteresis spread sigma 18 mV over mismatch.
* - Output: PO (2 units = PD1/2) against MO (W/L 2/8, ~0.55 I_U): latched 'above', PD1 carries
*   I1 >= It/(1+beta) ~ 2.4 I_U, so PO gives >= 1.2 I_U against MO's 0.55 I_U and O1 follows the
*   latch; latched 'below', PD1 is off and O1 is low. Zero tail current: PO off, leak MOL holds
*   O1 low ("below").
* - PG = O1 AND BV (NAND + inverter); native MPD pulls PG down from VRECT = 0 while PGB is up.
* - Static current at 1.5 V, tt (PG high): 192 nA (tail 109, MO 11, divider ~72) against 250 nA.
.subckt pg_comp VRECT VREF VBN BV PG VSS
* divider: res_high_po w = 0.35, l = 880 um (~0.78 MOhm each at tt), separate instances; 14 over
* the tap, 13 under it
XRT1 VRECT RT1 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT4 RT3 RT4 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT5 RT4 RT5 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT6 RT5 RT6 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT7 RT6 RT7 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT8 RT7 RT8 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT9 RT8 RT9 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT10 RT9 RT10 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT11 RT10 RT11 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT12 RT11 RT12 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT13 RT12 RT13 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRT14 RT13 VDIV VSS sky130_fd_pr__res_high_po w=0.35 l=880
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
XRB13 RB12 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=880
* tail: 6 x I_U, copies of the interface device (W=2, L=4) from VBN; its matching to MA
* only scales the tail, so one instance with m = 6
XMT CS VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=6
* input pair, separate instances; W*L = 40 um2 keeps sigma(Vos) ~1.5 mV
XMI1 D1 VDIV CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072
XMI2 D2 VREF CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072
* PMOS load, unit W/L = 2/4 (8 um2 of gate each), separate instances so that beta = 5/4 holds
* by count and each unit has its own mismatch; diodes PD (4 units a side)
XPD1a D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPD1b D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPD1c D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPD1d D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPD2a D2 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPD2b D2 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPD2c D2 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPD2d D2 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* cross-coupled PX (5 units a side): gate on the other side's drain
XPX1a D1 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPX1b D1 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPX1c D1 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPX1d D1 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPX1e D1 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPX2a D2 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPX2b D2 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPX2c D2 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPX2d D2 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPX2e D2 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* output stage: PO = 2 units (PD1/2) against MO (see the header)
XPOa O1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPOb O1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* MO: L = 8, ~0.55 I_U (10.8 nA at 1.5 V, tt)
XMO O1 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* O1 leak: native at Vgs = 0 (~0.5 nA tt): a dead tail reads "below"
XMOL O1 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* NAND(O1, BV) -> PGB, minimum devices
XNP1 PGB O1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNP2 PGB BV VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNN1 PGB O1 NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNN2 NS BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* PG inverter
XGP PG PGB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XGN PG PGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* PG pull-down: native (Vth ~0.1 V) on PGB; wins over the inverter's PMOS at any VRECT
* below its Vth, where PGB is only a subthreshold copy of VRECT
XMPD PG PGB VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* step guards: PGB follows a fast VRECT step through CPGB (50 fF against a few fF to VSS),
* so PG's inverter starts 'low'; O1 held at VSS by CO1
XCPGB VRECT PGB sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCO1 O1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* estimated wire loads
CW1 VDIV VSS 3f
CW2 CS VSS 2f
CW3 D1 VSS 4f
CW4 D2 VSS 3f
CW5 O1 VSS 2f
CW6 PGB VSS 2f
CW7 NS VSS 1f
CW8 PG VSS 3f
.ends pg_comp
