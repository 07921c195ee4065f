* limiter: shunt limiter on VRECT (Tupwell), all 5 V devices.
* Main path: a tap of a stack of nine equal native NMOS diodes (ratio ~0.359 of VRECT) is compared with VREF in a one-stage OTA whose tail is mirrored
* from VBN (2 x I_U); the OTA output NG drives the shunt XSH directly. The knee sits where
* tap = VREF, about VREF/0.359 = 1.82 V (VREF ~0.65 V from pg_ref). The loop's dominant pole is NG (OTA output resistance
* with CC + the shunt gate); VRECT (C_R with the rectifier's output resistance) is the second.
* Fast path (design-review F1): an adaptive tail. XTA, gated by the tap itself, adds to the OTA's
* tail a current that grows exponentially as the tap passes VREF and reaches uA once VRECT is a
* few hundred mV past the knee; the pair still decides the sign, so the extra tail only makes the
* OTA slew NG faster toward the right side. Off while BV is low (XTG) and capped (XTL).
* Release path (overdrive bench): a copy of the pair's tap-side current against a quarter of
* I_U; when it stays under, an inverter turns on a pull-down on NG (see its devices below).
* Back-up path: a bare PMOS/NMOS diode stack mirrored into XSB, knee ~2.1 V at tt (1 uA);
* it protects VRECT while BV is low.
* BV low: XBP holds the OTA mirror off and XBN (through the inverter on BV) holds NG at VSS, so
* the OTA cannot turn the shunt on by itself while the reference is not valid; XTG turns the
* fast path's tail off too.
* Junction areas: 5 V diffusion 0.5 um long (ad = as = 0.5*W, pd = ps = 2*W + 1).
.subckt limiter VRECT VREF VBN BV VSS

* ---- sense stack: nine equal natives, body on VSS (no well to leak). Body effect makes the
* upper devices take more of VRECT, so the tap ratio is not k/N; it is the same function of the
* node at every corner, and the 5th node from VSS reads 0.359 / 0.357 / 0.362 of VRECT at 1.9 V
* (tt / ss_cold / ff_hot; ten-, eleven-, twelve-, thirteen-, fourteen- and sixteen-device stacks
* compared, design notes). With pg_ref's VREF (0.652 / 0.648 / 0.658 V) the knee sits at
* VREF/ratio = 1.82 V at all three corners.
* W = 1, L = 10: nA at 1.5 V tt (drain budget), still far above the natives' junction leakage.
XS9 VRECT VRECT s8 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XS8 s8 s8 s7 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XS7 s7 s7 s6 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XS6 s6 s6 tap VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XS5 tap tap s4 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XS4 s4 s4 s3 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XS3 s3 s3 s2 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XS2 s2 s2 s1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XS1 s1 s1 VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
* capacitive divider in the stack's ratio: CT/(CT + CB + ~34 fF of gates and wire) = 0.359, so
* the tap follows VRECT at loop frequencies, where the nA stack alone would leave a pole.
* 4x the first cut's area (23.1 and 30.15 um squares): after an overdrive the tap kept a 'memory'
* (the stack pulls the tap toward its higher ratio at ~3 V before BV rises, and the pair's gate
* charge changes while the fast path runs it hard), and at 1x it set the knee ~0.1-0.3 V low for
* tens of us (design notes); charge over a 4x capacitance moves the tap a quarter as much. CB is
* trimmed so that the divider's ratio for a 20 mV step at 1.82 V (0.3580) equals the stack's DC
* ratio there (0.3578, tt).
XCT VRECT tap sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XCB tap VSS sky130_fd_pr__cap_mim_m3_1 w=30.15 l=30.15

* ---- OTA: tail 2 x I_U from VBN (equal W = 2, L = 4 devices, separate instances)
XT1 nt VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
XT2 nt VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
* input pair in weak inversion (W/L = 10): Vgs ~0.55-0.63 V at 20 nA keeps the tail node at
* 0.10 V (ss_cold) to 0.30 V (ff_hot) while clamping; body on the tail node (own p-well over
* DNW) removes body effect. At idle NG sits at ~40 mV and the tail still draws ~26 nA.
XI1 pm tap nt nt sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 nrd=0.025 nrs=0.025
XI2 NG VREF nt nt sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 nrd=0.025 nrs=0.025
* PMOS mirror load, long L for output resistance (gain ~ gm*ro of a 20 nA branch)
XL1 pm pm VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
XL2 NG pm VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
* dominant-pole capacitor on NG (bottom plate on VSS): 5 pF keeps PM >= 62 deg with a 10 kohm
* rectifier and the switch closed (1.8 pF gave 53 deg)
XCC NG VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* feed-forward CF from VRECT to NG (1 pF, 22.2 x 22.2 um): a proportional path beside the OTA's
* integral one. At loop frequencies the shunt sees VRECT through CF/(CF + CC) = 1/6, i.e. a
* damping conductance gm_sh/6 ~ 0.45 mS at 270 uA, so the loop crosses over near
* gm_sh/(6 C_R) ~ 5e6 rad/s, far above the zero k gm_ota/CF ~ 2e5 rad/s, whatever the
* rectifier's output resistance (with CC alone, a rectifier of high output resistance left two
* integrators and a ringing loop: design notes). No DC path; at start-up VRECT lifts NG by at
* most VRECT/6 (0.3 V at 1.8 V), below the shunt's threshold.
XCF VRECT NG sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---- fast path: adaptive tail (design-review F1). The OTA alone slews NG at 2 I_U/(CC + CF),
* ~7 mV/us, so VRECT ran to ~3 V for tens of us before the shunt took over. XTA (gate on the tap,
* drain on the tail node) adds tail current ~exp((tap - V_T)/(n Ut)): at idle (tap ~0.54 V) a
* few nA at ff_hot and ~0 at tt and ss_cold; at the knee tens of nA; at VRECT ~3 V (tap ~1.1 V)
* uA, so NG reaches the shunt's level within ~1 us once BV lets the OTA act. The pair still
* steers the whole tail, so the extra current only speeds NG in the direction the tap asks for;
* with no threshold of its own it cannot start a limit cycle against the OTA.
* W = 16, L = 1: the largest whose idle draw at ff_hot stays small (~50 nA at 1.5 V against the
* 2 uA budget at 1.52 V); a wider one did not shorten the recovery at ss_cold, where the pair's
* own V_T limits the tail near the knee (design notes).
XTA nt tap na VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33 nrd=0.03125 nrs=0.03125
* XTL caps the extra tail at ~200 I_U (~4 uA, tracking the reference): an uncapped XTA drove
* the pair into strong inversion, NG overshot and VRECT fell ~0.2 V under the knee after a
* large step, and the pair's gate charge added to the tap's memory (design notes)
XTL na VBN nb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=50 as=50 pd=201 ps=201 nrd=0.005 nrs=0.005
* XTG: BV low (reference not valid) turns the fast path off with the OTA
XTG nb2 BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 nrd=0.0625 nrs=0.0625

* ---- release path: pulls NG down once the OTA's tap-side branch has gone quiet. XL3 copies the
* pair's tap-side current I1 into q against XQ's ~I_U/4 sink; when I1 falls under that, q falls,
* the inverter XRP/XRN raises rl and XRL discharges NG. It is there for the state that the
* overdrive bench showed (design notes): after a fast drop from ~3.5 V, the shunt gate was left
* high and pinned VRECT near 1.2 V at ss_cold, where the OTA's tail (in triode) gave NG only
* ~10 nA of pull-down. What it does and does not do (runs in the design notes):
* - it cannot act while NG sits at its floor: there the VREF-side device has no drain voltage,
*   the whole tail flows through the tap side, and q is high (at idle, harmless: NG is low);
* - after the drop it acts only once the mirror gate pm has recovered from the fast path's uA
*   and VBN from the reference's own overdrive: ~9 us later at ss_cold (overdrive, 13 us);
* - while clamping q is high and XRL is off; at idle it adds ~5 nA (idle_1v5, tt).
XL3 q pm VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
* W = 1, L = 8: a quarter of one tail device (W = 2, L = 4), ~I_U/4
XQ q VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XRP rl q VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XRN rl q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
* W = 1, L = 4: ~0.5-3 uA with rl at VRECT = 1.2-1.6 V, NG down at ~0.1-0.5 V/us
XRL NG rl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5

* ---- shunt: >= 400 uA at VRECT = 1.97 V with NG ~1.1-1.3 V at every corner
XSH VRECT NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81 nrd=0.0125 nrs=0.0125

* ---- BV gating: BV low -> mirror gate to VRECT (XBP) and NG to VSS (XBN via the inverter)
XBP pm BV VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XIP bvb BV VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XIN bvb BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XBN NG bvb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5

* ---- back-up: bare stack (PMOS diode, NMOS diode, mirror diode), current gain 40 into XSB.
* No gain stage and no reference, so its knee moves with the corners (whole limiter with BV
* low: 1 uA at 2.10 V tt, 1.75 V ff_hot, 2.42 V ss_cold) and it is soft (400 uA only at
* 3.6-3.9 V); it only has to hold VRECT while BV is low. XB2's body on its source (p-well
* over DNW) removes one body effect.
XB3 b2 b2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
XB2 b2 b2 nb nb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XB1 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XSB VRECT nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81 nrd=0.0125 nrs=0.0125

* ---- well junctions: the pair's p-well (nt) and XB2's p-well (nb) sit in one DNW tied to
* VRECT, ~30 x 20 um. The DNW-substrate junction is modelled; the two p-well-DNW junctions
* (kit's pw2dn; ~1 pA from a .op at tt, a few tens of fF estimated) are left out: with them the
* slow-ramp transient stalls (see the design notes).
XDNW VSS VRECT sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=100

* ---- estimated wire loads on internal nets
CWtap tap VSS 3f
CWna na VSS 2f
CWnb2 nb2 VSS 2f
CWnt nt VSS 3f
CWpm pm VSS 3f
CWng NG VSS 5f
CWbvb bvb VSS 2f
CWq q VSS 2f
CWrl rl VSS 2f
CWnb nb VSS 3f
CWb2 b2 VSS 2f
CWs8 s8 VSS 1f
CWs7 s7 VSS 1f
CWs6 s6 VSS 1f
CWs4 s4 VSS 1f
CWs3 s3 VSS 1f
CWs2 s2 VSS 1f
CWs1 s1 VSS 1f
.ends limiter
