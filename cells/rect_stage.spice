* rect_stage: one cross-coupled CMOS rectifier stage with body-isolated NMOS (Tupwell).
* Ports: X Y  RF pins of the stage (X-Y carries the differential RF)
*        VLO  lower rail (stage input DC level); NMOS sources and bodies
*        VHI  upper rail (stage output); PMOS sources and bodies
*        VISO deep n-well under this stage's p-well. No device connects to it in this
*             schematic: the p-well/DNW and DNW/substrate diodes are added by the parent
*             (tupwell.spice) with areas from the layout script (design-review R11). The
*             rectifier ties it to VRECT.
* While X-Y > VHI-VLO, Mp_x (X to VHI) and Mn_y (Y to VLO) conduct; the other half cycle
* Mp_y and Mn_x. Each gate sees about the pin amplitude Va*|sin| as its drive.
*
* Sizes (tables printed by `make tables`, i.e. `python3 -m tupwell.tables --corner tt`,
* L = 0.35 um, V_SB = 0, W = 8 um rows):
*   Ron*W nfet_01v8_lvt  6364 / 5145 / 4338 ohm*um at VGS 0.75 / 0.80 / 0.85 V
*   Ron*W pfet_01v8_lvt 17764 /15336 /13450 ohm*um at VGS 0.75 / 0.80 / 0.85 V
*   -> W_p/W_n for equal Ron = 2.79 / 2.98 / 3.10; a stage at 1.0 V pins conducts with
*      VGS 0.5..1.0 V, weighted near 0.8 V: W_p/W_n = 3.
*   gm/ID nfet 22.3 /V at VGS 0.50 V (subthreshold, ID/W 0.51 uA/um), 6.4 /V at 0.80 V:
*      the NMOS is off below ~0.5 V (a stage's half-swing at theta = 0 is ~0.25 V, where
*      ID/W < 0.01 uA/um), so shoot-through leakage is negligible; the pfet at |VGS| 0.30 V
*      already carries 0.33 uA/um (gm/ID 15 /V): the PMOS leaks more, a reason to keep W_p small.
*   Resistive charge balance I_o = (1/pi) int (Va sin(t) - Vs)/(Rn(Va sin t) + Rp(Va sin t)) dt
*   over the conduction angle 30..150 deg (Va = 1.0 V, Vs = 0.5 V, table Ron, hand estimate)
*   gives ~56 uA at W_n = 2 um, W_p = 6 um; the triode table overstates conductance at the
*   ~0.25 V drops near the peak. Simulated (benches/rect_dev.sp, tt, 1.0 V, VRECT 1.5 V):
*   W_n = 1 / 1.5 / 2 / 3 um (W_p = 3 W_n) -> I_o = 19.3 / 30.3 / 41.1 / 62.1 uA at PCE
*   53.3 / 53.6 / 53.8 / 53.9 %: width sets current, not efficiency. W_n = 2 um keeps
*   ~35 % margin over 30 uA at tt (34.9 uA at ss_cold) without raising the current the
*   limiter must clamp at 1.8 V (~250 uA into 2.0 V at W_n = 2 um).
*
* Diffusions: single finger, 0.29 um drain/source length: ad = as = 0.29*W,
* pd = ps = 2*(W + 0.29), nrd = nrs = 0.29/W. The drawn pairs (layout/rectifier.py) share
* their source diffusion, so the extraction gives each device half that source area
* (as = 0.29 um2 for W = 2 um, 0.87 um2 for W = 6 um); the schematic keeps the unshared values.
.subckt rect_stage X Y VLO VHI VISO
XMn_x X Y VLO VLO sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* W_n = 2 um: Ron ~ 2.6 kohm at VGS 0.8 V (5145 ohm*um / 2 um)
XMn_y Y X VLO VLO sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMp_x X Y VHI VHI sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
* W_p = 3 * W_n = 6 um: Ron ~ 2.6 kohm at VGS 0.8 V (15336 ohm*um / 6 um), equal to Mn
XMp_y Y X VHI VHI sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
* C_h = 2.1 pF (32 x 32 um, 2 fF/um^2 on (w+0.15)(l+0.15) at tt): ripple
* 30 uA * T/2 / C_h ~ 8 mV p-p a stage; bottom plate (met3) on VLO, top plate on VHI.
XCh VHI VLO sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends rect_stage
