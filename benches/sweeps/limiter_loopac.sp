limiter loop gain by .ac with the loop broken at the OTA's tap input (cross-check of the step bench)
* Run through tupwell/limiter_sweep.py, which writes limiter_brk (cells/limiter.spice with XI1's
* gate moved to a port TIN, the tap brought out as TAPO, and a replica of XI1's gate load on TAPO).
* Same stand-ins as limiter_step.sp. The break: TAPO -> 1e12 H (far above the tap's MOhm at
* 10 Hz) -> TIN closes the loop at DC and
* opens it at AC; TIN is driven through 1 F. Loop gain LG = -v(TAPO)/v(TIN); PM = 180 + phase at
* |LG| = 1. This is a small-signal result at an operating point, so the bench prints that
* point's VRECT and NG beside it, to compare with the transient bench's settled values.
VIN 0 nin 0
IN nin vr 490u
RP vr 0 5k
XCR vr 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
RSW vr vout 1e12
CL vout 0 100p
RL vout 0 75k
VVREF vref 0 0.65
IU 0 vbn 20n
XD vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25
X1 vr vref vbn vr 0 tin tapo limiter_brk
LBRK tapo tin 1e12
CBRK tin acs 1
VAC acs 0 dc 0 ac 1
.options method=gear
.control
let rps = vector(4)
compose rps values 3k 10k 3k 10k
let rsws = vector(4)
compose rsws values 1e12 1e12 500 500
let j = 0
while j < 4
  let rp_now = rps[j]
  let rsw_now = rsws[j]
  let in_now = 300e-6 + 1.9/rp_now
  alter RP resistance = rp_now
  alter RSW resistance = rsw_now
  alter IN dc = in_now
  op
  let vr_op = v(vr)
  let ng_op = v(x1.ng)
  echo loopac_op rp= $&rp_now rsw= $&rsw_now vr_op= $&vr_op ng_op= $&ng_op
  ac dec 50 10 1g
  let lg = -v(tapo)/v(tin)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  let lg0 = -1000
  let fc = -1
  meas ac lg0 find lgdb at=10
  meas ac fc when lgdb=0 fall=1
  if fc < 0
    echo ERROR: loop case rp= $&rp_now the loop gain has no unity crossing
  end
  meas ac phc find lgph at=fc
  let pm = 180 + phc
  echo loopac rp= $&rp_now rsw= $&rsw_now lg_10hz_db= $&lg0 fc_hz= $&fc pm_deg= $&pm
  let j = j + 1
end
.endc
.end
