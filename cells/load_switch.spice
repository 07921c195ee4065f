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
* estimated wire loads
CW1 SG VSS 5f
CW2 NX VSS 1f
CW3 NY VSS 1f
.ends load_switch
