Datasheet plot: the power-good ramp's waveform (benches/pg_ramp.sp's set-up, schematic)
* Run: python3 -m tupwell.spice CORNER benches/datasheet/pg_ramp_wave.sp cells/pg_ref.spice
*      cells/pg_comp.spice cells/load_switch.spice --out DIR  (tupwell/datasheet.py does)
* pg_ramp's bench: VRECT from a bench source through 1 kohm, 0 -> 2.0 V -> 0 at 1 V/ms; EN tied
* to VRECT through 10 kohm; VOUT loaded by 100 pF and 75 kohm; all nodes from 0 V (uic).
* Writes pg_ramp.raw with VRECT and PG only (the plot's nodes) and prints pg_ramp's figures
* rise_v, fall_v (from ngspice's measures) for the script to compare with its own reading of
* the raw file.
VS vs 0 pwl(0 0 2m 2 4m 0)
RS vs vrect 1k
REN vrect en 10k
Xref vrect vref vbn bv 0 pg_ref
Xcmp vrect vref vbn bv pg 0 pg_comp
Xsw vrect pg en vout 0 load_switch
CL vout 0 100p
RL vout 0 75k
.control
save v(vrect) v(pg)
tran 1u 4m uic
let pgd = v(pg) - 0.5*v(vrect)
meas tran t_up when pgd=0 rise=1
meas tran m_rise find v(vrect) at=t_up
meas tran m_fall find v(vrect) when pgd=0 fall=1 td=$&t_up
echo "rise_v = $&m_rise"
echo "fall_v = $&m_fall"
write pg_ramp.raw v(vrect) v(pg)
.endc
.end
