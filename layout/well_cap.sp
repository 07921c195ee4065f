well_cap: the kit p-well/deep-n-well junction capacitance at bias for the drawn p-wells
* (layout/rectifier.py prints the areas; cells/tupwell.spice carries the results as Cpw1-3).
* Run: python3 -m tupwell.spice CORNER layout/well_cap.sp --out build/rect/wellc/CORNER
* p-well (anode) to DNW (cathode) at reverse bias 1.5, 1.0, 0.5 V: stage 1, 2, 3; C = Im(I)/(w V)
Vb1 c1 0 DC 1.5 AC 1
Xd1 0 c1 sky130_fd_pr__model__parasitic__diode_pw2dn area=27.05 perim=20.82
Vb2 c2 0 DC 1.0 AC 1
Xd2 0 c2 sky130_fd_pr__model__parasitic__diode_pw2dn area=27.05 perim=20.82
Vb3 c3 0 DC 0.5 AC 1
Xd3 0 c3 sky130_fd_pr__model__parasitic__diode_pw2dn area=27.05 perim=20.82
* old estimate (192 um2, 56 um) at 1.5 V, for the check against the 63 fF in the notes
Vb4 c4 0 DC 1.5 AC 1
Xd4 0 c4 sky130_fd_pr__model__parasitic__diode_pw2dn area=192 perim=56
.control
ac lin 1 1e6 1e6
let w = 2*pi*1e6
print imag(-i(vb1))/w imag(-i(vb2))/w imag(-i(vb3))/w imag(-i(vb4))/w
.endc
.end
