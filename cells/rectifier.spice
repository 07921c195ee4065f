* rectifier: three stacked cross-coupled stages, body-isolated NMOS (Tupwell).
* Ports: RFP RFN  RF pins (differential, DC-free floating source)
*        VS1 VS2  stage 1 and stage 2 outputs (taps for the benches and the stack ratio)
*        VRECT    top of the stack; also the deep n-well (VISO) of every stage
*        VSS      ground / substrate
* Stage 1 is DC-coupled on RFP/RFN from VSS to VS1; stages 2 and 3 are coupled through C_c
* (cap_mim_m3_1, bottom plate on the RFP/RFN side, top plate on the coupled node) from VS1
* to VS2 and VS2 to VRECT. Requires rect_stage.spice.
*
* Coupling: kappa = C_c/(C_c + C_side) >= 0.975 needs C_c >= 39*C_side. C_side of one coupled
* node (X2, Y2, X3 or Y3), estimated at tt:
*   gates of the driven pair (W_n 2 + W_p 6 um) * 0.35 um * Cox 8.3 fF/um^2  ~ 23 fF
*   gate overlap and Miller share of C_gd (node swings against its partner)  ~ 8 fF
*   drain junctions ad 0.58 + 1.74 um^2, pd 4.6 + 12.6 um                     ~ 5 fF
*   MIM top-plate (capm) parasitic and its via3/met4 strap to the stage      ~ 3 fF
*   wiring (drawn; before the layout an estimate of 5 fF)                   ~ 5-15 fF
*   C_side ~ 44 fF -> C_c = 3.0 pF (38.7 x 38.7 um; 2.6 pF at cap low): kappa ~ 3.0/3.044
*   = 0.985. Measured by rect_dev (stage pin amplitude / pin amplitude, schematic with the
*   former 5 fF wire estimates): 0.991 tt, 0.993 ss_cold, 0.988 ff_hot (cap low), i.e.
*   C_side ~ 26-32 fF. Extracted (layout/rectifier.py, `signoff extract
*   signoff/rectifier.toml rectifier`): X2 13.5 fF of wiring to VSS, VS1, VS2, VRECT, Y2
*   (8.9 fF of it to VSS), Y2, X3 and Y3 13.5 fF; rect_dc on the extraction reads kappa 0.988 tt,
*   0.990 ss_cold, 0.985 ff_hot (design notes).
* Area: 4 C_c (4 x 1500 um^2) + 3 C_h (3 x 1024 um^2) ~ 9100 um^2 of MIM; the drawn core is
* 160.7 x 192.7 um (make gds), inside the 300 x 300 um budget.
* Drawn (layout/rectifier.py): every C_c and C_h is one cap_mim_m3_1 unit, as listed here (top
* plate first); no wire loads are listed: the extraction carries the drawn ones.
.subckt rectifier RFP RFN VS1 VS2 VRECT VSS
Xs1 RFP RFN VSS VS1 VRECT rect_stage
* stage 2 coupled from the pins, VS1 -> VS2
XCc2p X2 RFP sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCc2n Y2 RFN sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
Xs2 X2 Y2 VS1 VS2 VRECT rect_stage
* stage 3 coupled from the pins, VS2 -> VRECT
XCc3p X3 RFP sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCc3n Y3 RFN sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
Xs3 X3 Y3 VS2 VRECT VRECT rect_stage
.ends rectifier
