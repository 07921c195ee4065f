* ============================================================================================
* limiter.spice: shunt limiter on VRECT, all 5 V devices
* ============================================================================================
.subckt limiter VRECT VREF VBN BV VSS

* ---- sense stack: nine natives, body on VSS (no well to leak), tapped at the 5th node. Body
* effect makes the upper devices take more of VRECT, so the ratio is not 5/9; the upper four are
* 1.2x wide to raise it to 0.370 / 0.367 / 0.374 at 1.8 V (tt / ss_cold / ff_hot; equal devices
* gave 0.358 / 0.355 / 0.361), which with pg_ref's VREF (0.652 / 0.648 / 0.658 V) puts the knee
* near 1.78 V and leaves ~0.2 V to the output range's top for a rise of the RF level.
* W = 8, L = 2.5 (upper 9.6): ~30 nA at 1.5 V tt. The stack's own current sets how fast the tap
* forgets a high VRECT: after an overdrive the divider below holds the ratio it had at ~3.4 V, where
* the stack's ratio is higher, and the knee sits ~70 mV low until the stack has recharged the
* divider. At W = 1, L = 10 (~2.5 nA) that took hundreds of us and the clamp states crept by
* ~1 mV per 2 us; 32 times the current brings it to tens of us at ss_cold (design notes).
XS9 VRECT VRECT s8 VSS sky130_fd_pr__nfet_05v0_nvt w=9.6 l=2.5 ad=4.8 as=4.8 pd=20.2 ps=20.2 nrd=0.052 nrs=0.052
XS8 s8 s8 s7 VSS sky130_fd_pr__nfet_05v0_nvt w=9.6 l=2.5 ad=4.8 as=4.8 pd=20.2 ps=20.2 nrd=0.052 nrs=0.052
XS7 s7 s7 s6 VSS sky130_fd_pr__nfet_05v0_nvt w=9.6 l=2.5 ad=4.8 as=4.8 pd=20.2 ps=20.2 nrd=0.052 nrs=0.052
XS6 s6 s6 tap VSS sky130_fd_pr__nfet_05v0_nvt w=9.6 l=2.5 ad=4.8 as=4.8 pd=20.2 ps=20.2 nrd=0.052 nrs=0.052
XS5 tap tap s4 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=2.5 ad=4 as=4 pd=17 ps=17 nrd=0.0625 nrs=0.0625
XS4 s4 s4 s3 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=2.5 ad=4 as=4 pd=17 ps=17 nrd=0.0625 nrs=0.0625
XS3 s3 s3 s2 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=2.5 ad=4 as=4 pd=17 ps=17 nrd=0.0625 nrs=0.0625
XS2 s2 s2 s1 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=2.5 ad=4 as=4 pd=17 ps=17 nrd=0.0625 nrs=0.0625
XS1 s1 s1 VSS VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=2.5 ad=4 as=4 pd=17 ps=17 nrd=0.0625 nrs=0.0625
* capacitive divider in the stack's ratio, so that the tap follows VRECT at loop frequencies
* (the nA stack alone would leave a pole there); CB scaled from the equal stack's trimmed
* 30.15 um (divider 0.3580 against the stack's 0.3578) to the new ratio
XCT VRECT tap sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XCB tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* ---- error amplifier: symmetric OTA, native pair, both branches copied to NG
* Natives (Vgs ~0.1-0.2 V at the tail's current) keep the tail node near 0.45-0.55 V at every
* corner, so every tail device below keeps its drain voltage while the tail grows to uA; the
* copies to NG let NG swing from VSS to near VRECT whatever the tail node does.
XI1 pm1 tap nt VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=2 ad=10 as=10 pd=41 ps=41 nrd=0.025 nrs=0.025
XI2 pm2 VREF nt VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=2 ad=10 as=10 pd=41 ps=41 nrd=0.025 nrs=0.025
* PMOS loads W/L = 2: |Vgs| stays near V_T up to a few uA, which leaves the pair its drain voltage
XL1 pm1 pm1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
XL2 pm2 pm2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
* output: I1 sourced into NG, I2 sunk from it (1:1 copies). The sink's mirror XN1/XN2 is native
* (Vgs ~0.2 V), so the sink needs only |Vgs_p| + 0.2 V of VRECT (~1.15 V at ss_cold) and wins
* below the knee wherever the pair itself works; with 5 V devices it needed ~1.65 V, and over
* mismatch at ss_cold the source copy won at VRECT = 1.3 V and latched the shunt on (design
* notes). At Vgs = 0 the natives leak ~1 nA (tt) to 8 nA (ff_hot), a small pull-down on NG.
XO1 NG pm1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
XO2 nn pm2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
XN1 nn nn VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XN2 NG nn VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
* Standing sink on NG, ~I_U/4 from VBN: below ~1.4 V at ss_cold the pair has no drain voltage,
* I1 = I2 and only the copies' mismatch decides NG; over 30 samples at ss_cold one sample drifted
* NG up at 0.1 V/ms and latched the shunt on at VRECT = 1.3 V (limiter_knee; design notes). The
* sink sets NG low there. In regulation the OTA gives I1 - I2 = I_U/4, ~+30 mV on the 1 uA knee
* (tail ~30 nA) and a few mV at light clamp (tail ~0.3 uA).
XPD NG VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5

* ---- tail: base bias, a replica of the shunt, and two boosts
* base: I_U from VBN (a copy of pg_ref's W = 2, L = 4 diode); at idle it is the whole tail and,
* with its copy into XN1, the OTA's whole draw (~40 nA at tt)
XT1 nt VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
* Replica of the shunt, 1/100 of its width: the tail, and with it the integral path's zero
* gm_ota k / CF, follows the shunt current, as the loop's crossover a gm_sh / C_VRECT does, so
* their ratio (the margin) holds from light clamp to the clamp row's current. Nothing at idle.
XR nt NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
* Up boost: (I1 - 1.25 I2)+ into XBD, copied x4 into the tail. It is zero at balance (the 1.25
* copy of I2 wins there at every corner) and grows with the pair's imbalance, so NG is driven
* up at uA once VRECT is ~0.1 V past the knee (a step in RF level, BV rising over an
* overdrive). XRB degenerates the copy (~21 kohm), capping it at a few uA even with VBN
* overdriven.
XP1C d1 pm1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
XN2C d1 nn VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1.25 l=4 ad=0.625 as=0.625 pd=3.5 ps=3.5 nrd=0.4 nrs=0.4
XBD d1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XBO nt d1 bs VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
XRB bs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
* Down boost: when I2 passes 2 I1 (VRECT ~70 mV under the knee) d2 goes high and a second
* replica (1/25 of the shunt) joins the tail, so a shunt left on after a fast fall is pulled
* off at a rate that follows its own current. d2 is a current comparator with no diode, so it
* draws nothing at idle, and XR2 carries nothing while the shunt is off.
XO1B n1 pm1 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
XN1D n1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
XP2C d2 pm2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
XN1C d2 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
XSW2 nt d2 r2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
XR2 r2 NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 nrd=0.0625 nrs=0.0625

* ---- proportional path: CF from VRECT to NG, 3 pF (38.7 um square)
* With no capacitor from NG to VSS the shunt's gate follows ~0.8 of every VRECT change
* (CF over CF plus the shunt's gate and the copies' drains), so the shunt answers a rise
* at once and lets go at once after a fall; the OTA only sets NG's level (integral path, zero
* k gm_ota / CF far below the crossover). No DC path: while BV is low XBN and XBNN hold NG.
XCF VRECT NG sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* ---- shunt: W = 200, L = 1, weak to moderate inversion at the clamp current (NG ~0.85-1.0 V),
* so that a rise from light to heavy clamp costs NG, and VRECT, little
XSH VRECT NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=100 as=100 pd=401 ps=401 nrd=0.0025 nrs=0.0025

* ---- BV gating: BV low -> both load gates to VRECT (every copy off) and NG to VSS
XBP1 pm1 BV VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XBP2 pm2 BV VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
* bvb's inverter is skewed ~600:1 (W/L) towards the PMOS: below VRECT ~1.1 V pg_ref's logic is
* subthreshold and BV sits at ~0.45 of VRECT; an even inverter then read BV as high, CF lifted NG
* to ~0.9 V with VRECT's first rise and the shunt held VRECT at ~1.0 V, where the reference cannot
* start, for ~10 us at ss_cold (start-up, design notes). Its threshold is now near VRECT - |V_TP|.
XIP bvb BV VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17 nrd=0.0625 nrs=0.0625
XIN bvb BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XBN NG bvb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
* Native beside XBN: it holds NG from VRECT ~0.2 V on, where CF would otherwise lift NG with
* VRECT's first rise; with BV high (bvb at VSS) it leaks ~1 nA (tt), which the OTA integrates out
XBNN NG bvb VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5

* ---- back-up: bare stack (PMOS diode, NMOS diode, mirror diode), current gain 40 into XSB.
* No gain stage and no reference, so its knee moves with the corners (1 uA at 2.10 V tt,
* 1.75 V ff_hot, 2.42 V ss_cold); it only holds VRECT while BV is low. XB2's body on its
* source (p-well over DNW) removes one body effect.
XB3 b2 b2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
XB2 b2 b2 nb nb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XB1 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XSB VRECT nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81 nrd=0.0125 nrs=0.0125

* ---- release: below the knee, a second comparison pulls NG down whatever the OTA holds.
* The OTA's PMOS diode loads need VRECT above |Vgs_p| + nt, so with the shunt's replica in its
* tail (uA at heavy clamp) the pair has no drain voltage below ~1.65 V, I1 = I2 and NG is left
* where it was (design notes, clamp release). This pair's load is a PMOS current source, which
* needs ~0.1 V, so rel is valid from VRECT ~1.05 V, where the reference runs.
* Pair: natives as in the OTA; tail I_U/2 from VBN plus a 1/476 replica of the shunt, so that
* rel turns within ~0.2 us at the clamp currents and the tail is I_U/2 at idle
XDT nd VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XDR nd NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 nrd=1.2 nrs=1.2
XD1 rel tap nd VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
XD2 VRECT VREF nd VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125
* load: 0.3 of the tail (a diode fed by I_U/8 plus a 1/1900 replica, copied 1.2 times), so that
* rel rises once XD1 carries less than 0.3 of the tail, tap ~28 mV under VREF (VRECT ~75 mV
* under the knee): clear of the knee over mismatch, above where the OTA loses its headroom
XDB pbd VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XDBR pbd NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 nrd=1.2 nrs=1.2
XDP pbd pbd VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
XDS rel pbd VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.4 nrs=0.4
* Two inverters square rel up to rel2. rel's low level is the pair's tail node (0.45-0.55 V),
* within ~50 mV of a 5 V NMOS threshold at ff_hot, where XRS on rel leaked ~20 nA from NG and
* moved light clamp by +16 mV. Long devices keep the crowbar current of a slow ramp in nA.
XIR1P relb rel VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 nrd=1.2 nrs=1.2
XIR1N relb rel VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84 nrd=1.2 nrs=1.2
XIR2P rel2 relb VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84 nrd=1.2 nrs=1.2
XIR2N rel2 relb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84 nrd=1.2 nrs=1.2
* Pull-down while rel2 is high: a 1/570 replica of the shunt, which lets a heavy shunt go in
* ~1 us and weakens as NG falls, so that VRECT's rise after a release ends within ~0.1 V of the
* knee (1/50 overshot to 2.08 V), and a 4 I_U sink that takes the shunt under 0.1 uA within
* 20 us. Nothing flows at idle (NG at VSS).
XRS NG rel2 rr VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
XRR rr NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.2 ad=0.21 as=0.21 pd=1.84 ps=1.84 nrd=1.2 nrs=1.2
XRC rr VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 nrd=0.125 nrs=0.125

* ---- well junction: XB2's p-well sits in a DNW tied to VRECT (~15 x 20 um); the DNW-substrate
* junction is modelled, the p-well-DNW one (kit's pw2dn, ~1 pA) is left out because it stalls
* the slow-ramp transient (design notes)
XDNW VSS VRECT sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=70

* ---- estimated wire loads
CWtap tap VSS 3f
CWnt nt VSS 3f
CWpm1 pm1 VSS 3f
CWpm2 pm2 VSS 3f
CWnn nn VSS 2f
CWng NG VSS 5f
CWd1 d1 VSS 2f
CWbs bs VSS 2f
CWn1 n1 VSS 2f
CWd2 d2 VSS 2f
CWr2 r2 VSS 1f
CWbvb bvb VSS 2f
CWnb nb VSS 3f
CWb2 b2 VSS 2f
CWnd nd VSS 2f
CWrel rel VSS 2f
CWpbd pbd VSS 2f
CWrr rr VSS 1f
CWrelb relb VSS 1f
CWrel2 rel2 VSS 1f
CWs8 s8 VSS 1f
CWs7 s7 VSS 1f
CWs6 s6 VSS 1f
CWs4 s4 VSS 1f
CWs3 s3 VSS 1f
CWs2 s2 VSS 1f
CWs1 s1 VSS 1f
.ends limiter
