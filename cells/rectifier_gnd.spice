* rectifier_gnd: three stacked cross-coupled stages with the NMOS bodies on the substrate
* (Tupwell; the grounded-body comparison for the design notes and the loss model, not part of
* the IP and not drawn).
* Ports: as rectifier.spice: RFP RFN (RF pins), VS1 VS2 (stage outputs), VRECT (top of the
*        stack), VSS (ground and substrate, now also every NMOS body).
* The same stack as rectifier.spice, same C_c (3.0 pF, 38.7 x 38.7 um) and C_h, with
* rect_stage_gnd for the stages: no deep n-well, so nothing ties to VRECT as an isolation well
* and no p-well/deep-n-well junction exists. Stage 1 is unchanged (its lower rail is VSS
* already); stages 2 and 3 lose the isolation (V_SB = VS1 and VS2). Requires
* rect_stage_gnd.spice.
.subckt rectifier_gnd RFP RFN VS1 VS2 VRECT VSS
Xs1 RFP RFN VSS VS1 VSS rect_stage_gnd
* stage 2 coupled from the pins, VS1 -> VS2; NMOS bodies on VSS (V_SB = VS1)
XCc2p X2 RFP sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCc2n Y2 RFN sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
Xs2 X2 Y2 VS1 VS2 VSS rect_stage_gnd
* stage 3 coupled from the pins, VS2 -> VRECT; NMOS bodies on VSS (V_SB = VS2)
XCc3p X3 RFP sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCc3n Y3 RFN sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
Xs3 X3 Y3 VS2 VRECT VSS rect_stage_gnd
.ends rectifier_gnd
