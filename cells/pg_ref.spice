* pg_ref: self-biased reference for the power-good monitor.
* Ports: VRECT VREF VBN BV VSS
* - Bias: weak-inversion beta multiplier. MA (VBN diode) against MB1..4 (4x, source over the
*   poly resistor RB): I*RB = n*Ut*ln(4), so I_U ~ 20 nA at tt. No PMOS diode sits on an NMOS
*   Vgs: PB's diode sits on MB's drain (~0.15 V), so the loop runs from VRECT ~ 1.0 V at ss_cold.
* - VREF: native follower MN (nfet_05v0_nvt) on VBN, loaded by M4 (copy of MA, carries I_U):
*   VREF = Vgs_std(I_U) - Vgs_nat(I_U), the threshold difference of the two kinds; native W/L = 14
*   sets VREF ~0.65 V so that the comparator (divider 1/2) trips at ~1.35 V.
* - BV: PC (copy of the mirror) against a replica MR1,MR2 (sqrt(4) = 2x) over RR = RB. The
*   replica carries x*I*2*4^(-y) when the loop carries x*I_nom: it equals the mirror at x = 1/2,
*   so node N goes high once the current passes half its nominal. Two inverters give BV.
* - Start-up: MS (native) feeds VBN while N is low (NB high), and lets go once N rises.
.subckt pg_ref VRECT VREF VBN BV VSS
* PMOS mirror, W/L = 10 keeps Vsg ~0.87 V at 20 nA, ss_cold (headroom at VRECT = 1.05 V)
XPB DB DB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XPA VBN DB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XPC N DB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
* MA: the VBN diode of the interface (W=2, L=4, I_U)
XMA VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* MB1..4: 4x MA, separate instances, sources on SB (ratio K = 4 sets n*Ut*ln K ~ 80 mV)
XMB1 DB VBN SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMB2 DB VBN SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMB3 DB VBN SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMB4 DB VBN SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* RB: res_high_po, 3 x 880 um at w = 0.35 (~2.8 MOhm): sets I_U = n*Ut*ln4 / RB
XRB1 SB RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRB3 RB2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=880
* VREF follower: native at I_U; W sets VREF against MA's Vgs
XMN VRECT VBN VREF VSS sky130_fd_pr__nfet_05v0_nvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207
XM4 VREF VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* BV detector: replica 2x MA over RR = RB, trips at half the nominal current
XMR1 N VBN SR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMR2 N VBN SR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XRR1 SR RR1 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRR2 RR1 RR2 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRR3 RR2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=880
* N leak: native at Vgs = 0: N reads low with the loop dead. L = 16 (first cut L = 4, ~0.5 nA
* tt, 3 nA ff_hot): a native's Vth spreads widely over mismatch, and at L = 4 one ff_hot sample's
* leak held N low against PC while the start-up forced VBN up, so the start-up never let go
* (Iref 230 nA, BV low; design notes). A quarter of the W/L keeps the dead-loop pull-down.
XML N VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* inverter N -> NB: minimum width, L = 1 (switch once per start; no static current)
XI1P NB N VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI1N NB N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* high-current detector: half copy PH against the same replica (2 x MA over RB): it equals the
* mirror at twice the nominal current, so NH goes high while the loop runs above 2 I_U
XPH NH DB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XMH1 NH VBN SH VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMH2 NH VBN SH VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XRH1 SH RH1 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRH2 RH1 RH2 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRH3 RH2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=880
* BV = NOR(NB, NH): high only with the start-up off and the current inside 1/2-2 I_U
XBP1 BVP NB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XBP2 BV NH BVP VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XBN1 BV NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XBN2 BV NH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* start-up: native follower MS from VRECT into VBN, gate on G. While N is low, NB (= VRECT)
* feeds G through RG into a clamp stack, MSD (native, 20 x MS) over MAD (4 x MA): MS then
* stops pushing once MA carries ~1/9 of the stack's current, so VBN cannot be forced far past
* its settled value (the first cut's follower, gate on NB, drove VBN to 1.45 V, 8.6 uA, at
* VRECT = 3.2 V, ss_cold). Below ~1.2 V the stack does not conduct, G = NB = VRECT, and MS
* starts the loop from VRECT ~0.8 V at ss_cold as before. Once N rises, NB and G fall to VSS.
XMS VRECT G VBN VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* RG: 9 segments (~8.4 MOhm): ~270 nA into the stack at VRECT = 3.5 V, none once NB is low
XRG1 NB RG1 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG2 RG1 RG2 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG3 RG2 RG3 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG4 RG3 RG4 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG5 RG4 RG5 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG6 RG5 RG6 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG7 RG6 RG7 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG8 RG7 RG8 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG9 RG8 G VSS sky130_fd_pr__res_high_po w=0.35 l=880
* clamp stack
XCG NB G sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMSD G G H VSS sky130_fd_pr__nfet_05v0_nvt w=4.2 l=4 ad=1.22 as=1.22 pd=9.22 ps=9.22 nrd=0.069 nrs=0.069
XMAD H H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
* MSP: a quarter of the stack's current pulls the mirror gate DB down, bounded like MS
XMSP DB H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* step guards: NB follows a fast VRECT step through CNB (NB must read 'off' before the
* inverters have any current), N is held at VSS by CN, so BV cannot rise with the step
XCNB VRECT NB sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN N VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCNH NH VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* estimated wire loads
CW1 DB VSS 3f
CW2 VBN VSS 3f
CW3 SB VSS 2f
CW4 N VSS 2f
CW5 NB VSS 2f
CW6 SR VSS 2f
CW7 VREF VSS 3f
CW8 G VSS 2f
CW9 H VSS 2f
CW10 NH VSS 2f
CW11 SH VSS 2f
CW12 BVP VSS 1f
.ends pg_ref
