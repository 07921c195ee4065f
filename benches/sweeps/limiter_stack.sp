limiter development: candidate sense stacks, tap ratio against VRECT (.dc, each point converges alone)
* A: five native NMOS diodes, bodies on VSS; B: five 5 V NMOS diodes, body = source (p-well over DNW);
* C: five 5 V PMOS diodes, each n-well on its source. tap = second node from the bottom (2/5).
VR vr 0 1.8
VRA vr ra 0
VRB vr rb 0
VRC vr rc 0
.param wa=1 la=8 wb=10 lb=1 wc=10 lc=1
XA5 ra ra a4 0 sky130_fd_pr__nfet_05v0_nvt w={wa} l={la} ad={wa*0.5} as={wa*0.5} pd={2*wa+1} ps={2*wa+1} nrd={0.5/wa} nrs={0.5/wa}
XA4 a4 a4 a3 0 sky130_fd_pr__nfet_05v0_nvt w={wa} l={la} ad={wa*0.5} as={wa*0.5} pd={2*wa+1} ps={2*wa+1} nrd={0.5/wa} nrs={0.5/wa}
XA3 a3 a3 a2 0 sky130_fd_pr__nfet_05v0_nvt w={wa} l={la} ad={wa*0.5} as={wa*0.5} pd={2*wa+1} ps={2*wa+1} nrd={0.5/wa} nrs={0.5/wa}
XA2 a2 a2 a1 0 sky130_fd_pr__nfet_05v0_nvt w={wa} l={la} ad={wa*0.5} as={wa*0.5} pd={2*wa+1} ps={2*wa+1} nrd={0.5/wa} nrs={0.5/wa}
XA1 a1 a1 0 0 sky130_fd_pr__nfet_05v0_nvt w={wa} l={la} ad={wa*0.5} as={wa*0.5} pd={2*wa+1} ps={2*wa+1} nrd={0.5/wa} nrs={0.5/wa}
XB5 rb rb b4 b4 sky130_fd_pr__nfet_g5v0d10v5 w={wb} l={lb} ad={wb*0.5} as={wb*0.5} pd={2*wb+1} ps={2*wb+1} nrd={0.5/wb} nrs={0.5/wb}
XB4 b4 b4 b3 b3 sky130_fd_pr__nfet_g5v0d10v5 w={wb} l={lb} ad={wb*0.5} as={wb*0.5} pd={2*wb+1} ps={2*wb+1} nrd={0.5/wb} nrs={0.5/wb}
XB3 b3 b3 b2 b2 sky130_fd_pr__nfet_g5v0d10v5 w={wb} l={lb} ad={wb*0.5} as={wb*0.5} pd={2*wb+1} ps={2*wb+1} nrd={0.5/wb} nrs={0.5/wb}
XB2 b2 b2 b1 b1 sky130_fd_pr__nfet_g5v0d10v5 w={wb} l={lb} ad={wb*0.5} as={wb*0.5} pd={2*wb+1} ps={2*wb+1} nrd={0.5/wb} nrs={0.5/wb}
XB1 b1 b1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wb} l={lb} ad={wb*0.5} as={wb*0.5} pd={2*wb+1} ps={2*wb+1} nrd={0.5/wb} nrs={0.5/wb}
XC5 c4 c4 rc rc sky130_fd_pr__pfet_g5v0d10v5 w={wc} l={lc} ad={wc*0.5} as={wc*0.5} pd={2*wc+1} ps={2*wc+1} nrd={0.5/wc} nrs={0.5/wc}
XC4 c3 c3 c4 c4 sky130_fd_pr__pfet_g5v0d10v5 w={wc} l={lc} ad={wc*0.5} as={wc*0.5} pd={2*wc+1} ps={2*wc+1} nrd={0.5/wc} nrs={0.5/wc}
XC3 c2 c2 c3 c3 sky130_fd_pr__pfet_g5v0d10v5 w={wc} l={lc} ad={wc*0.5} as={wc*0.5} pd={2*wc+1} ps={2*wc+1} nrd={0.5/wc} nrs={0.5/wc}
XC2 c1 c1 c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w={wc} l={lc} ad={wc*0.5} as={wc*0.5} pd={2*wc+1} ps={2*wc+1} nrd={0.5/wc} nrs={0.5/wc}
XC1 0 0 c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w={wc} l={lc} ad={wc*0.5} as={wc*0.5} pd={2*wc+1} ps={2*wc+1} nrd={0.5/wc} nrs={0.5/wc}
.control
dc VR 1.5 2.0 0.05
let ra_ = v(a2)/v(vr)
let rb_ = v(b2)/v(vr)
let rc_ = v(c2)/v(vr)
print v(vr) ra_ i(VRA) rb_ i(VRB) rc_ i(VRC)
.endc
.end
