* rect_stage_gnd: one cross-coupled CMOS rectifier stage with its NMOS bodies on the substrate
* (Tupwell; the grounded-body comparison, not part of the IP).
* Ports: X Y  RF pins of the stage (X-Y carries the differential RF)
*        VLO  lower rail (stage input DC level); NMOS sources
*        VHI  upper rail (stage output); PMOS sources and bodies
*        VSUB substrate (VSS): the NMOS bodies
* The same stage as rect_stage.spice, same devices, sizes and diffusions (reasons there), with
* one difference: the NMOS sit in the substrate, not in a p-well of their own over deep n-well,
* so their bodies are on VSUB instead of VLO and there is no VISO port. In a stack, stage k's
* NMOS then see V_SB = V(VLO), about (k-1)/3 of the output (0, 0.5, 1.0 V at VRECT = 1.5 V),
* which raises their threshold: the usual stack that body isolation is measured against.
* Their drain and source junctions (ad/as/pd/ps) now go to the substrate too, reverse-biased
* by V(VLO) and more.
.subckt rect_stage_gnd X Y VLO VHI VSUB
* body on VSUB (the substrate), not on VLO: the only change from rect_stage
XMn_x X Y VLO VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMn_y Y X VLO VSUB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* PMOS as in rect_stage: W_p = 3 W_n for equal R_on at V_SB = 0, n-well on VHI
XMp_x X Y VHI VHI sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
XMp_y Y X VHI VHI sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
* C_h = 2.1 pF as in rect_stage, bottom plate on VLO
XCh VHI VLO sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends rect_stage_gnd
