Settling run of a starting state (make states)
* ----------------------------------------------------------------------------------------------
* settle.sp: settling run of one starting state
* ----------------------------------------------------------------------------------------------
* A template: tupwell/states.py fills the @NAMES@ and runs it through signoff sim. The whole IP
* from the RF source at the state's EMF, EN through 10 kohm to a bench source that follows VRECT
* (or VSS), VOUT on 75 kohm and 100 pF. Every node that a state sets is saved over the last
* 3 us only (state.raw), to keep the file small.
.include $ROOT/benches/source.inc
.include $ROOT/cells/tupwell.spice
@NETLIST@
Xdut RFP RFN VRECT VOUT PG EN 0 tupwell
Ben ens 0 V = v(vrect)*@EN@
Ren EN ens 10k
Rload VOUT 0 75k
Cload VOUT 0 100p
@SAVE@
.control
@START@
alterparam emf = @EMF@
reset
tran @STEP@ @STOP@ @FROM@ @STEP@ @UIC@
let t_end = time[length(time) - 1]
if t_end < 0.999999*@STOP@
  echo "error: the transient stopped at $&t_end s, before its stop time"
  quit 1
end
write state.raw
.endc
.end
