* load_switch: PMOS load switch with a soft-start NAND(PG, EN) driver.
* Ports: VRECT PG EN VOUT VSS
* - Switch MSW: pfet_g5v0d10v5, n-well on VRECT. Ron = 1/(mu_p*Cox*W/L*(Vsg-|Vth|)):
*   ~30 uA/V2 * 200 * 0.45 V at 1.5 V, ss_cold -> ~370 ohm (<= 500 ohm).
* - Driver: NAND(PG, EN). Pull-ups NP1/NP2 are minimum and fast (opening is quick); the
*   pull-down is three long NMOS in series (W/L = 0.42/60 in all, ~0.1 uA), so the gate falls
*   slowly: with CM (gate to VOUT, ~0.67 pF) the switch acts as a Miller integrator,
*   dVOUT/dt ~ I_pd/CM, which limits the charging current into 100 pF to ~15 uA (R8).
* - Static: one of the pull-up or pull-down paths is always off: no static current.
.subckt load_switch VRECT PG EN VOUT VSS
XMSW VOUT SG VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029
XNP1 SG PG VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNP2 SG EN VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNN1 SG PG NX VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNN2 NX EN NY VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* third long device, gate on VRECT: the pull-down's current limit (no VBN port here)
XNN3 NY VRECT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* Miller cap, cap_mim_m3_1 18.2 x 18.2 um (~0.67 pF), top plate on the gate: VOUT ramps at
* I_pd/CM ~ 0.15 V/us, i.e. ~15 uA into 100 pF, below what the rectifier gives at 1.4 V once
* the 75 kohm load is served (1.8 pF first: a 50 us ramp, too slow for an RF start-up bench)
XCM SG VOUT sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2
* Fast start of the soft start. The Miller integrator cannot move VOUT until SG has fallen by
* the switch's |V_TH| (~1.0 V at ss_cold) on I_pd alone, ~10 us at VRECT = 1.7 V there, where
* the pull-down's long devices run weak; with the limiter holding VRECT near its knee that left
* VOUT short at the end of the start-up bench (design notes). XRD, a small copy of the switch
* against the weak XRW, reads whether SG is still above the switch's threshold; while it is, and
* PG and EN are high, XF1-XF3 pull SG down at uA. The soft start's ramp is then I_pd/CM as before.
* No static current: XRW is off once SG is low, XF2/XF3 once PG or EN is low.
* Stack order EN, PG, fq from SG down: with EN low and PG high (the idle states) both inner
* nodes sit on VSS through on devices instead of floating on leakage.
XRD th SG VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XRW th SG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XQP fq th VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XQN fq th VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XF3 SG EN FA VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XF2 FA PG FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XF1 FB fq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* estimated wire loads
CW1 SG VSS 5f
CW2 NX VSS 1f
CW3 NY VSS 1f
CW4 th VSS 1f
CW5 fq VSS 1f
CW6 FA VSS 1f
CW7 FB VSS 1f
.ends load_switch
