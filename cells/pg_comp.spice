* ============================================================================================
* pg_comp.spice: power-good comparator, OTA with switched hysteresis
* ============================================================================================
* Rise: VRECT_rise = (VREF + Vos)/k_b, k_b = 16/35, while PG is low. While PG is high MH shorts
* the divider's top segment (k_a = 16/34) and MI3 joins MI1 (m ln 1.5 ~24 mV at the inputs), so
* VRECT_fall = (VREF - 24 mV + Vos)/k_a. pg_ramp at tt: rise 1.433 V, fall 1.336 V.
* Speed in a brown-out (VRECT falling at ~0.3 V/us):
* - The poly of the divider lies over an n-well on VRECT above the tap and over substrate below
*   it, so that the segments' own capacitance (~120 fF each) pulls on the tap from both sides.
*   Over substrate alone the tap lagged a 0.3 V/us fall by ~0.2 V (second cut, design notes).
* - The OTA's output O1 is pulled down by MI2 with the whole tail (12 I_U), where the second
*   cut's latch slewed a PMOS Vsg on ~0.2 pF and its output stage ran on 11 nA.
* - MI3 acts at once; the divider's switch only as fast as its distributed RC (~10 us).
.subckt pg_comp VRECT VREF VBN BV PG VSS

* ---- divider: 35 x res_high_po (w = 0.35, l = 880 um, ~0.78 MOhm), 19 over the tap, 16 under.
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
XRT19 RT18 VDIV VRECT sky130_fd_pr__res_high_po w=0.35 l=880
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
XRB16 RB15 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=880
* hysteresis switch: MH shorts XRT1 while PG is high (k = 16/34), a few kOhm against 0.78 MOhm
XMH RT1 PGB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* tap compensation: CT from VRECT against the pair's gate and wires on VDIV (~40 fF)
XCT VRECT VDIV sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---- tail: 12 x I_U from VBN (copies of the interface device W = 2, L = 4); at 6 x I_U PG had
* not fallen when a 0.3 V/us fall took VRECT to 0.7 V (pg_slope, tt)
XMT CS VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=12

* ---- input pair: W/L = 40/1, weak inversion; W*L = 40 um2 for ~1.5 mV sigma(Vos)
XMI1 D1 VDIV CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072
XMI2 O1 VREF CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072
* fast hysteresis: MI3 (half of MI1, drain D2) joins MI1 through MS while PG is high, m ln(1.5)
* ~24 mV at the inputs at once; the divider's switch acts only as fast as its distributed RC
XMI3 D2 VDIV CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XMS D1 PG D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- mirror load: diode PD on D1, PM to the output O1, 4 units of W/L = 4/2 a side (32 um2 for
* the mirror's matching; W/L = 2 for headroom at VRECT ~1.2 V). O1 is high while VDIV is above
* VREF; below it, MI2 pulls O1 down with the tail's current
XPDa D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPDb D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPDc D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPDd D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPMa O1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPMb O1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPMc O1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPMd O1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* ---- PG = O1 AND BV: NAND to PGB, inverter. XNP1 at W/L = 4 so that PGB rises within ns with
* VRECT near 1.1 V; the rest minimum
XNP1 PGB O1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XNP2 PGB BV VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNN1 PGB O1 NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNN2 NS BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XGP PG PGB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XGN PG PGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* PG pull-down: native (Vth ~0.1 V) on PGB; wins over the inverter's PMOS at any VRECT below its
* Vth, where PGB is only a subthreshold copy of VRECT
XMPD PG PGB VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- step guard: D1 follows a fast VRECT step through CD1 (50 fF), so that PM stays off and O1
* starts low. A guard from VRECT on PGB instead dragged PGB below VSS in a fast fall
XCD1 VRECT D1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- estimated wire loads
CW1 VDIV VSS 3f
CW2 CS VSS 2f
CW3 D1 VSS 4f
CW4 O1 VSS 3f
CW6 PGB VSS 2f
CW7 NS VSS 1f
CW8 PG VSS 3f
CW9 D2 VSS 2f
.ends pg_comp
