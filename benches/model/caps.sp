model caps: capacitance runs for the loss model's kappa (coupling capacitors, coupled node)
* Block simulation for tupwell/model.py, run by benches/model/bench.py at the corner of
* $SIGNOFF_HEADER, small-signal at 915 MHz.
* 1. The coupling capacitors: each distinct cap_mim_m3_1 unit that the netlist under test
*    ($SIGNOFF_NETLIST) puts on a coupled node (X2, Y2, X3, Y3), alone, bottom plate held:
*    C = Im(I)/(omega V). bench.py writes those units (XCu<k> cu<k> 0 ...) below.
* 2. The coupled node's own capacitance from the stage's four devices (gates, overlaps,
*    junctions; the same devices as devices.sp): X and Y driven in anti-phase (AC 0.5 V
*    each, so that X-Y moves by 1 V and the X-Y capacitance counts twice, as under the
*    differential drive), the rails VLO = 0 and VHI = VOUT/3 (the stage voltage at the held
*    output), the DC bias of X and Y stepped along the RF cycle, X = VHI/2 + (a/2) cos(theta),
*    Y = VHI/2 - (a/2) cos(theta), 16 phases, a = 0.6 .. 1.8 V. C_side(a) = the mean over the
*    phases of Im(I_X)/(omega * 0.5 V); the wiring that the netlist adds to the node is
*    bench.py's part (read from the netlist).
XMnx X Y 0 0 sky130_fd_pr__nfet_01v8_lvt @NFET@
XMny Y X 0 0 sky130_fd_pr__nfet_01v8_lvt @NFET@
XMpx X Y vhi vhi sky130_fd_pr__pfet_01v8_lvt @PFET@
XMpy Y X vhi vhi sky130_fd_pr__pfet_01v8_lvt @PFET@
Vx X 0 DC 0 AC 0.5
Vy Y 0 DC 0 AC 0.5 180
Vh vhi 0 @VS@
@MIMS@
.control
set noaskquit
ac lin 1 915e6 915e6
@MIMMEAS@
foreach a 0.6 0.8 1.0 1.2 1.4 1.6 1.8
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let xv = @VS@/2 + $a/2*cos(2*pi*$k/16)
    let yv = @VS@/2 - $a/2*cos(2*pi*$k/16)
    alter Vx dc = $&xv
    alter Vy dc = $&yv
    ac lin 1 915e6 915e6
    let cx = imag(-i(vx))/(2*pi*915e6*0.5)
    let cy = imag(-i(vy))/(2*pi*915e6*0.5)
    echo "cside $a $k $&cx $&cy"
  end
end
.endc
