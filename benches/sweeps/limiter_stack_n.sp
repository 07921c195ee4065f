limiter development: native NMOS diode stacks (W = 1, L = 10, as in the cell), every tap ratio at VRECT = 1.5-2.0 V (.dc)
* Run: python3 -m tupwell.spice CORNER benches/sweeps/limiter_stack_n.sp --out DIR
* Stacks of 6, 7 and 10 equal natives, bodies on VSS. Prints the stack currents and each node over
* VRECT (rs<N>_<k> = node k from the bottom over VRECT). The cell uses N = 10, tap k = 6.
* .dc is used here: a chain of diodes has one operating point and the sweep converges point by point.
VR vr 0 1.9
V6 vr s6_6 0
X6_6 s6_6 s6_6 s6_5 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X6_5 s6_5 s6_5 s6_4 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X6_4 s6_4 s6_4 s6_3 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X6_3 s6_3 s6_3 s6_2 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X6_2 s6_2 s6_2 s6_1 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X6_1 s6_1 s6_1 0 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
V7 vr s7_7 0
X7_7 s7_7 s7_7 s7_6 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X7_6 s7_6 s7_6 s7_5 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X7_5 s7_5 s7_5 s7_4 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X7_4 s7_4 s7_4 s7_3 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X7_3 s7_3 s7_3 s7_2 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X7_2 s7_2 s7_2 s7_1 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X7_1 s7_1 s7_1 0 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
V10 vr s10_10 0
X10_10 s10_10 s10_10 s10_9 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X10_9 s10_9 s10_9 s10_8 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X10_8 s10_8 s10_8 s10_7 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X10_7 s10_7 s10_7 s10_6 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X10_6 s10_6 s10_6 s10_5 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X10_5 s10_5 s10_5 s10_4 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X10_4 s10_4 s10_4 s10_3 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X10_3 s10_3 s10_3 s10_2 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X10_2 s10_2 s10_2 s10_1 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
X10_1 s10_1 s10_1 0 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.5 nrs=0.5
.control
dc VR 1.5 2.0 0.1
let rs6_1 = v(s6_1)/v(vr)
let rs6_2 = v(s6_2)/v(vr)
let rs6_3 = v(s6_3)/v(vr)
let rs6_4 = v(s6_4)/v(vr)
let rs6_5 = v(s6_5)/v(vr)
let rs7_1 = v(s7_1)/v(vr)
let rs7_2 = v(s7_2)/v(vr)
let rs7_3 = v(s7_3)/v(vr)
let rs7_4 = v(s7_4)/v(vr)
let rs7_5 = v(s7_5)/v(vr)
let rs7_6 = v(s7_6)/v(vr)
let rs10_1 = v(s10_1)/v(vr)
let rs10_2 = v(s10_2)/v(vr)
let rs10_3 = v(s10_3)/v(vr)
let rs10_4 = v(s10_4)/v(vr)
let rs10_5 = v(s10_5)/v(vr)
let rs10_6 = v(s10_6)/v(vr)
let rs10_7 = v(s10_7)/v(vr)
let rs10_8 = v(s10_8)/v(vr)
let rs10_9 = v(s10_9)/v(vr)
print v(vr) i(V6) i(V7) i(V10)
print rs6_1 rs6_2 rs6_3 rs6_4 rs6_5
print rs7_1 rs7_2 rs7_3 rs7_4 rs7_5 rs7_6
print rs10_1 rs10_2 rs10_3 rs10_4 rs10_5 rs10_6 rs10_7 rs10_8 rs10_9
op
let q6 = v(s6_3)/v(vr)
let q7 = v(s7_4)/v(vr)
let q10 = v(s10_6)/v(vr)
echo at_1v9 i6= $&i(V6) i7= $&i(V7) i10= $&i(V10) tap6_3= $&q6 tap7_4= $&q7 tap10_6= $&q10
.endc
.end
