model devices: I-V and threshold runs of the rectifier stage's nfet and pfet (loss-model parameters)
* Block simulation for tupwell/model.py, run by benches/model/bench.py at the corner of
* $SIGNOFF_HEADER. The two devices are copied from the netlist under test ($SIGNOFF_NETLIST,
* the rectifier as signoff gives it): bench.py writes the parameters (w, l, diffusions) of its
* first nfet_01v8_lvt and pfet_01v8_lvt into the instances; bench.py checks that every device
* of a type has the same w and l.
* 1. I-V: each device with its body on its rail terminal (source node 0), as in a body-isolated
*    stage: the gate and the other terminal swept over a 2-D grid relative to the rail; the
*    current into that terminal is -i(V).
* 2. Threshold: drain at 50 mV, gate swept, body biased V_SB = 0 .. 3.0 V below the source (nfet;
*    the grounded-body stack's NMOS: its top stage's rail reaches ~2.9 V at 1.8 V amplitude in
*    the model's sweeps, past the device's 1.8 V rating: the kit's model is read there as it is)
*    and V_SB = 0 (pfet); tupwell/model.py reads V_TH by linear extrapolation at the largest gm.
XMn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt @NFET@
Vgn gn 0 0
Vdn dn 0 0
XMp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt @PFET@
Vgp gp 0 0
Vdp dp 0 0
XMt dt gt 0 bt sky130_fd_pr__nfet_01v8_lvt @NFET@
Vgt gt 0 0
Vdt dt 0 0.05
Vbt bt 0 0
XMq dq gq 0 0 sky130_fd_pr__pfet_01v8_lvt @PFET@
Vgq gq 0 0
Vdq dq 0 -0.05
.control
set noaskquit
dc Vdn @NLO@ @NHI@ @STEP@ Vgn @NLO@ @NHI@ @STEP@
wrdata nfet_iv.dat i(Vdn)
dc Vdp @PLO@ @PHI@ @STEP@ Vgp @PLO@ @PHI@ @STEP@
wrdata pfet_iv.dat i(Vdp)
dc Vgt 0 1.6 0.005 Vbt 0 -3.0 -0.25
wrdata nfet_vth.dat i(Vdt)
dc Vgq 0 -1.6 -0.005
wrdata pfet_vth.dat i(Vdq)
.endc
