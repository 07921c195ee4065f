* tupwell: the whole IP (parent; .include'd by the benches, not listed in sign-off).
* 915 MHz RF-to-DC front end: three body-isolated cross-coupled stages, reservoir C_R, shunt
* limiter, power-good monitor (reference + comparator) and PMOS load switch.
* Pins: RFP RFN (RF, 0.7-1.8 V peak differential), VRECT (rail 0-2.0 V), VOUT (switched output),
*       PG (power good, active high), EN (enable, active high, no pull), VSS (ground, substrate).
.subckt tupwell RFP RFN VRECT VOUT PG EN VSS
Xrect RFP RFN VS1 VS2 VRECT VSS rectifier
Xlim  VRECT VREF VBN BV VSS limiter
Xref  VRECT VREF VBN BV VSS pg_ref
Xcmp  VRECT VREF VBN BV PG VSS pg_comp
Xsw   VRECT PG EN VOUT VSS load_switch

* Reservoir C_R: 8 x 74 x 74 um MIM = 88 pF at typical, 98 pF at cap high (budget <= 100 pF,
* about 0.044 mm2). Sized by start-up (design-review R8): it holds VRECT while the soft-started
* switch charges the 100 pF load; ripple at 30 uA is I*T/(2 C_R) = 0.2 mV, far below 10 mV.
XCR VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=74 l=74 m=8
* (its bottom plate is on VSS, so its parasitic to the substrate is shorted and needs no load)

* The rectifier's well diodes (design-review R11: here, not in the drawn leaf, so that the
* schematic and the extracted runs both carry them; Magic extracts no well junction). Areas
* (um2) and perimeters (um) are the drawn ones that `python3 layout/rectifier.py` (make gds)
* prints: each stage's p-well inside its DNW ring 5.00 x 5.41 um (27.05 um2, 20.82 um); each
* DNW with its n-well ring 9.00 x 9.41 um outside (84.69 um2, 36.82 um); each PMOS n-well
* 5.00 x 9.31 um (46.55 um2, 28.62 um).
* p-well of each stage (on its lower rail VSS, VS1, VS2) to its deep n-well (VRECT): these
* junctions stay reverse-biased by 1.5, 1.0 and 0.5 V in every state of the IP (each stage's
* lower rail lies below VRECT). The kit's pw2dn diode stalls ngspice's transient at 0.5 V reverse
* bias with RF ripple (7x the Newton iterations, 'timestep too small' alone; design notes), so
* each junction is carried as its capacitance at the operating bias, read from that model at tt
* for the drawn area and perimeter (12.4, 13.5, 15.1 fF; 14.8-17.9 fF at ss_cold, 9.9-12.2 fF at
* ff_hot; `python3 -m tupwell.spice CORNER layout/well_cap.sp`, an ac run of the kit diode
* at each bias); its fA leakage is left out:
Cpw1 VSS VRECT 12.4f
Cpw2 VS1 VRECT 13.5f
Cpw3 VS2 VRECT 15.1f
* the three deep n-wells with their n-well rings (VRECT) to the substrate (VSS), 3 x the drawn
* outline (the ring's outer sidewall is n-well; the kit's DNW junction stands in for it):
Xdn VSS VRECT sky130_fd_pr__model__parasitic__diode_ps2dn area=254.07 perim=110.46
* the PMOS n-wells (on each stage's upper rail VS1, VS2, VRECT) to the substrate; the kit has
* no n-well-to-substrate parasitic model in its combined set, so the deep n-well's stands in:
Xnw1 VSS VS1 sky130_fd_pr__model__parasitic__diode_ps2dn area=46.55 perim=28.62
Xnw2 VSS VS2 sky130_fd_pr__model__parasitic__diode_ps2dn area=46.55 perim=28.62
Xnw3 VSS VRECT sky130_fd_pr__model__parasitic__diode_ps2dn area=46.55 perim=28.62
.ends tupwell
