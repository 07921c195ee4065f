* pg_comp: power-good comparator with hysteresis.
* Ports: VRECT VREF VBN BV PG VSS
* Threshold chain: VRECT_rise = 2 * (VREF + Vh_in/2 + Vos); divider ratio k = 1/2 exactly by
* construction (two equal PMOS diodes, each body on its own source, same current, same Vsg).
* - Pair MI1 (divider) / MI2 (VREF): nfet_g5v0d10v5 W/L = 2.5 in weak inversion, so the common
*   source sits ~0.2 V above VSS at ss_cold with the inputs at ~0.66 V (tail headroom), and the
*   drains at VRECT - Vsg_p ~0.3 V leave the pair saturated from VRECT ~1.05 V.
* - Loads: diodes PD1/PD2 with cross-coupled PX1/PX2 at beta = W_PX/W_PD = 1.29: input hysteresis
*   2*m*ln(beta) ~ 50 mV, ~100 mV referred to VRECT.
* - Output: PO1..4 (4x PD1) against MO (1 x I_U from VBN): O1 follows the latch state.
*   Zero tail current: PO off, leak MOL holds O1 low ("below").
* - PG = O1 AND BV (NAND + inverter); native MPD pulls PG down from VRECT = 0 while PGB is up.
.subckt pg_comp VRECT VREF VBN BV PG VSS
* divider: two equal pfet diodes, W/L = 20 so that even at ss_cold (~1 nA at 1.3 V) the tap
* follows a 1 V/ms ramp; ratio set by count, not by matching of two kinds
XDT VDIV VDIV VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XDB VSS VSS VDIV VDIV sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
* tail: one I_U copy from VBN (interface device W=2, L=4)
XMT CS VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* input pair, separate instances; W*L = 40 um2 keeps sigma(Vos) ~1 mV
XMI1 D1 VDIV CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XMI2 D2 VREF CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* PMOS load: diodes W=7, cross-coupled W=9 (beta = 1.29): the latch flips at I1/I2 = beta,
* i.e. at +/- m*ln(beta) ~ +/-25 mV at the inputs (m ~ 0.1 V measured at beta = 1.4, tt)
XPD1 D1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
XPD2 D2 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
XPX1 D1 D2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322
XPX2 D2 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322
* output stage: 4 x PD1 copies against 1 x I_U. Latched 'above', PD1 carries I1 >= It/(1+beta),
* so 4*I1 >= 1.7 It > I_U: O1 follows the latch, not the analog split (no early fall);
* latched 'below', PD1 is off and O1 is low. Static: O1 high limits PO to MO's I_U.
XPO1 O1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
XPO2 O1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
XPO3 O1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
XPO4 O1 D1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
XMO O1 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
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
CW3 D1 VSS 2f
CW4 D2 VSS 2f
CW5 O1 VSS 2f
CW6 PGB VSS 2f
CW7 NS VSS 1f
CW8 PG VSS 3f
.ends pg_comp
