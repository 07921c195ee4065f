* ============================================================================================
* pg_ref.spice  -  self-biased reference with a bias-valid window
* ============================================================================================
* Bias: weak-inversion beta multiplier. MA (VBN diode) against MB1..4 (4x, source over the poly
* resistor RB), I*RB = n*Ut*ln(4), so I_U ~ 20 nA at tt. PB's diode sits on MB's drain, so the
* loop runs from VRECT ~1.0 V at ss_cold. VREF = Vgs_std(I_U) - Vgs_nat(I_U) from the native
* follower MN loaded by M4.
* Matching: I_U follows the PMOS pair's ratio one for one (RB sets MB's current, PA copies it
* into MA) and every copy of VBN follows MA's threshold, ~3.5 %/mV for each at ss_cold. Those
* two pairs are sized for area; MB's four units matter 10x less, RB's segments not at all.
* BV is a window on VBN itself, the bias that the limiter and the comparator mirror. It is high
* only while all three hold:
*   start-up released   SU low (N high and VBN caught up with the mirror)
*   VBN not lagging     MA carries more than half the mirror's current (NL low)
*   VBN not overdriven  MA carries less than 2x the mirror's current, ~3 I_U settled (NO high)
* The mirror's current follows MB over RB (about linear in VBN) while MA's is exponential, so a
* ratio of the two reads VBN's level against the loop's own nominal at every corner.
.subckt pg_ref VRECT VREF VBN BV VSS
* PMOS mirror, W/L = 10 keeps Vsg ~0.87 V at 20 nA, ss_cold (headroom at VRECT = 1.05 V).
* L = 3.5 (3x the area of 20/2) for the pair's threshold mismatch; every copy on DB alike
XPB DB DB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58 nrd=0.008286 nrs=0.008286
XPA VBN DB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58 nrd=0.008286 nrs=0.008286
XPC N DB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58 nrd=0.008286 nrs=0.008286
* MA: the VBN diode of the interface, two by two units of W=2, L=4: the W/L and the model of one
* unit at I_U, a quarter of its threshold variance against the units that copy VBN
XMA1 VBN VBN AM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMA2 VBN VBN AM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMA3 AM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMA4 AM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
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

* loop detector: PC against a replica 2x MA over RR = RB; N rises once the mirror passes half
* its nominal, and holds the start-up on while MS alone lifts VBN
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

* ---- start-up handshake: SU = NAND(N, NLB), high while the loop is dead or VBN still lags
XNLIP NLB NL VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XNLIN NLB NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XSP1 SU N VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XSP2 SU NLB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XSN1 SU N SS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XSN2 SS NLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XSIP SUB SU VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XSIN SUB SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* ---- lag detector: PL (half copy of the mirror) against MG (copy of MA): NL stays high until MA
* carries half the mirror's current, i.e. until VBN has caught up with DB. Both detectors keep
* a 2:1 margin at the settled point: at 0.73:1 (MG W/L = 2/5.5) the mismatch run at tt held NL
* mid-rail in one sample, the start-up never let go and PG rose at 1.875 V; at 1.4:1 on the
* overdrive side one sample's NO sat mid-rail and BV fell at VRECT = 1.90 V.
XPL NL DB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=17.5 l=3.5 ad=5.075 as=5.075 pd=35.58 ps=35.58 nrd=0.01657 nrs=0.01657
XMG NL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---- overdrive detector: PO (copy of the mirror) against MO (MA / 2, by width at MA's L): NO
* falls once MA carries 2x the mirror's current, ~3 I_U settled, whatever drives VBN. Ratios
* against MA are set by width at MA's L = 4: with MG at 4/8 and MO at 2/16 (the same ratios by
* length) BV stayed low in 27 of 30 mismatch samples at tt, the longer devices' threshold being
* lower.
XPO NO DB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58 nrd=0.008286 nrs=0.008286
XMO NO VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XO1P NOB NO VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XO1N NOB NO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* ---- BV = NOR(SU, NL, NOB)
XBP1 BP1 SU VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XBP2 BP2 NL BP1 VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XBP3 BV NOB BP2 VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XBN1 BV SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XBN2 BV NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XBN3 BV NOB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* ---- start-up: native follower MS into VBN and MSP on the mirror gate, both from the clamp
* stack MSD over MAD, which SU feeds through RG while the start-up runs. MS stops once MA
* carries a fixed fraction of the stack's current, MSP pulls a fixed fraction, so neither can
* force VBN far past its settled value (the first cut's follower, gate on VRECT, drove VBN to
* 1.45 V, 8.6 uA, at VRECT = 3.2 V, ss_cold). Below ~1.2 V the stack does not conduct, G =
* VRECT, and MS alone starts the loop on a slow ramp, as the first cut did.
XMS VRECT G VBN VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* RG: 9 segments (~8.4 MOhm), ~250 nA into the stack at VRECT = 3.3 V
XRG1 SU RG1 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG2 RG1 RG2 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG3 RG2 RG3 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG4 RG3 RG4 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG5 RG4 RG5 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG6 RG5 RG6 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG7 RG6 RG7 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG8 RG7 RG8 VSS sky130_fd_pr__res_high_po w=0.35 l=880
XRG9 RG8 G VSS sky130_fd_pr__res_high_po w=0.35 l=880
* CG lifts G with a fast VRECT step, ahead of RG
XCG SU G sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* MSD 20 x MS, MAD 8 x MA: MS stops near MA = I_U at VRECT = 3.3 V
XMSD G G H VSS sky130_fd_pr__nfet_05v0_nvt w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0.069 nrs=0.069
XMAD H H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181
* MSP: 2.5x the stack's current (~600 nA at VRECT = 3.3 V), bounded whatever VRECT does. Sized
* with DB's gate area: at W = 8 the larger mirror made BV rise 2.1-2.7 us later on a step to 3.5 V
XMSP DB H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
* release: G and H to VSS at once, only with N high too. Gated by SUB alone they latched the
* start-up off at low VRECT: SU's PMOS is subthreshold there and cannot feed RG into a grounded
* G, so SU stayed low and the loop only started at VRECT = 1.2 V (monitor sweep, ss_cold).
XGR1 G N GX VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XGR2 GX SUB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XHR1 H N HX VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XHR2 HX SUB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* ---- step guards: SU follows a fast VRECT step through CSU (the start-up and BV's NOR read
* 'starting' before any bias exists); N is held at VSS by CN. NL needs no guard: high reads
* 'lagging'
XCSU VRECT SU sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN N VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- estimated wire loads
CW1 DB VSS 3f
CW2 VBN VSS 3f
CW3 SB VSS 2f
CW4 N VSS 2f
CW5 SU VSS 2f
CW6 SR VSS 2f
CW7 VREF VSS 3f
CW8 G VSS 2f
CW9 H VSS 2f
CW10 NO VSS 2f
CW11 NOB VSS 2f
CW12 NL VSS 2f
CW13 NLB VSS 2f
CW14 SUB VSS 2f
CW15 BP1 VSS 1f
CW16 BP2 VSS 1f
CW17 SS VSS 1f
CW18 GX VSS 1f
CW19 HX VSS 1f
CW20 AM VSS 1f
.ends pg_ref
