# Tupwell design notes

All runs used ngspice-45 with one thread. Each figure names its run and says whether it comes from
the **schematic**, from the **extracted** rectifier (drawn by `layout/rectifier.py`, capacitance
extraction by signoff, the other blocks as schematics) or from the loss **model**
(`tupwell/model.py`). Decks and cells named under `build/` were scratch copies and are not in the
repository. The sign-off figures are those of the CI run that README.md names.

## 1 Rectifier

### 1.1 Design

The rectifier (`cells/rectifier.spice`) stacks three cross-coupled stages (`cells/rect_stage.spice`)
of nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um. Stage 1 is DC-coupled to RFP and RFN and runs
from VSS to VS1. Stages 2 and 3 are fed through coupling capacitors C_c and run from VS1 to VS2 and
from VS2 to VRECT. Each NMOS pair sits in its own p-well over deep n-well with its body on the
stage's lower rail, and every deep n-well is tied to VRECT, so no stage sees body effect. Each PMOS
body is on its stage's upper rail.

A stage at 1.0 V pin amplitude conducts from about 30 to 150 deg with a gate drive of 0.5-1.0 V,
weighted near 0.8 V. W_p/W_n = 3 equalises the on-resistance of the conducting pair there.
`make tables` (`python3 -m tupwell.tables --corner C`, W = 8 um, V_SB = 0) gives the ratio for
equal on-resistance at 0.80 V as 2.98 at tt, 3.87 at ss_cold and 2.50 at ff_hot.

Width sets the current and leaves the efficiency nearly unchanged. In the first-cut width sweep
(schematic, ideal floating drive of 1.0 V, VRECT held at 1.5 V, tt, copies of `benches/rect_dev.sp`
under `build/rect/sweep/`) W_n = 1, 2 and 3 um gave 19.26, 41.10 and 62.07 uA at 53.34, 53.77 and
53.93 %. W_n = 2 um leaves margin over the plan's 30 uA at every corner without raising the
current that the limiter must clamp. At 1.8 V amplitude with VRECT held at 2.0 V the rectifier
gives 254.2 / 247.2 / 248.5 uA at tt / ss_cold / ff_hot (same drive, copy `rect_dev_clamp.sp`).
There the largest gate-drain voltage equals the pin amplitude, 1.80 V, the devices' rating.

C_h is 2.1 pF (one 32 x 32 um cap_mim_m3_1) a stage. C_c is 3.0 pF (38.7 x 38.7 um) a coupled
node, sized for kappa = C_c/(C_c + C_side) >= 0.975 with C_side estimated at 44 fF. The CI run
reads kappa_min 0.988 at tt on the extracted rectifier. The MIM totals about 9100 um2.

The L-match of `benches/source.inc` was designed from the rectifier's input admittance at tt
(4361 ohm in parallel with 56.9 fF, first-cut rect_dev). With Q_L = 20 counted in the source
resistance it has Q = 7.358, 50.62 nH a side and 236.5 fF across the pins. At a fixed EMF the pin
amplitude moves by +3.0 % at ss_cold and -2.2 % at ff_hot, so every load bench searches its EMF.

From rest at the clamp point's EMF, while BV is low, VRECT reaches 3.39 / 3.56 / 3.19 V (tt /
ss_cold / ff_hot) for about 4 us, and the rectifier's devices see up to 2.11 / 2.17 / 2.07 V across
a terminal pair (overdrive, extracted). This stands in `signoff/pending` as lvt-overvoltage, held by
no row. It is set by the limiter's back-up path and by when BV rises.

### 1.2 Design failures

**The floating drive cancelled itself.** The first rect_dev run (`python3 -m tupwell.spice tt
benches/rect_dev.sp cells/rect_stage.spice cells/rectifier.spice --out build/rect/dev_tt`) printed
a stage-1 amplitude of 0. The node order of the second half-source already inverts it, so its minus
sign cancelled the drive. Both halves now carry the same sign.

**The stack was read before it settled.** At 360 cycles the same bench showed VS1 drifting -1.2 mV
between the last two 100-cycle means, against 1 mV. The hold capacitors settle with a time constant
of about 120 cycles at tt (section 7.1). The bench now runs 800 cycles, with a drift of -0.003 mV.

**Per-cycle means by sample count were biased.** Binned means of i(VR) never settled to 0.1 uA,
because the partial sample at each cycle edge carries a current spike. Means are now integrated
with interpolation at the exact cycle boundaries.

## 2 Rectifier layout and extraction

### 2.1 Design

`layout/rectifier.py` (gdstk, `make gds`) draws the stages in 60 um bands, stage 1 at the bottom.
In each band C_h lies lowest with its bottom plate on the lower rail, then the NMOS pair in its
p-well inside a deep n-well whose ring and taps are on VRECT, then the PMOS pair in an n-well on
the upper rail, 4.6 um from the deep n-well. The C_c stand left and right, their bottom plates
merged into the RFP and RFN met3 buses. The core is mirror-symmetric about x = 0 except inside each
pair, which is point-symmetric so that X and Y need no crossing. It measures 160.7 x 192.7 um
(30953 um2) and is rendered in `doc/rectifier_layout.png` (`make layout-png`). `make gds` prints
each drawn well's area and perimeter for the parent. A stage's p-well is
5.00 x 5.41 um (27.05 um2), its deep n-well with the ring 9.00 x 9.41 um (84.69 um2) and its PMOS
n-well 5.00 x 9.31 um (46.55 um2).

Magic's extraction holds no well junction, so the parent `cells/tupwell.spice` carries them in both
the schematic and the extracted runs (R11). The p-well to deep n-well junctions are capacitances at
their bias, read from the kit's model (`python3 -m tupwell.spice CORNER layout/well_cap.sp`) as
12.4 / 13.5 / 15.1 fF for stages 1 / 2 / 3 at tt. The deep n-well outlines and the PMOS n-wells are
the kit's ps2dn diodes.

The extraction (`signoff extract signoff/rectifier.toml rectifier`) gives 13.48 fF of wiring on
each of X2, Y2, X3 and Y3 and 75.57 fF on each pin, mostly the C_c bottom plates and buses. It also
lists 129.0 fF between the plates of each C_c, the MIM overlap counted again beside the device,
which raises kappa by about 0.1 % and is left as signoff gives it.

The extraction lowers the stack ratio and kappa slightly, as the runs below show (`signoff sim
signoff/tupwell.toml load_1v0 --corner C`, with and without `--schematic`, limiter and monitor as
they stood when the rectifier was drawn).

| corner | current, schematic / extracted | stack ratio, schematic / extracted | kappa_min, schematic / extracted |
|---|---|---|---|
| tt | 42.55 / 43.00 uA | 2.933 / 2.899 | 0.9922 / 0.9880 |
| ss_cold | 35.76 / 36.70 uA | 2.935 / 2.896 | 0.9938 / 0.9900 |
| ff_hot | 44.91 / 44.86 uA | 2.926 / 2.898 | 0.9895 / 0.9852 |

The rectifier alone (`signoff run signoff/rectifier.toml`, bench rect_dc, extracted, VRECT held at
1.5 V) gives 43.42 / 36.99 / 45.65 uA and a stack ratio of 2.897 / 2.895 / 2.896 at tt / ss_cold /
ff_hot. DRC is clean in the kit's KLayout deck and in Magic, and LVS matches.

### 2.2 Design failures

**The kit's p-well to deep n-well diode stalled the transient.** The first load_1v0 at tt with the
junctions as `sky130_fd_pr__model__parasitic__diode_pw2dn` did not finish its first transient in
10 minutes (`signoff sim signoff/tupwell.toml load_1v0 --corner tt`). Stage 3's junction,
reverse-biased by only 0.5 V, took 20 ns of the whole IP from 2,927 to 23,857 Newton iterations,
and no ngspice option helped. The junctions, reverse-biased in every state of the IP, are now
capacitances at bias and their fA leakage is left out (`signoff/pending`, well-diodes-pw2dn).

**Via1 at the ring corner was under-enclosed.** The first `signoff run signoff/rectifier.toml
--only drc,lvs` failed DRC with six KLayout via.5a items and twelve Magic items at the VRECT feeds,
where the via sat on the corner of the ring's 0.29 um met1. A 0.32 um met1 pad clears both decks.

### 2.3 Planted faults in the layout

Faults 1 and 3 were first caught by hand in patched scratch copies after `make gds`. Fault 1
(stage 3's NMOS body on VSS, in the schematic and the layout script) passes DRC and LVS and gives an
extracted stack ratio of 2.244 / 2.144 / 2.396 at tt / ss_cold / ff_hot (load_1v0). Fault 3 (the
VS1 label off its metal) fails LVS on the VS1 port. The CI run at commit c614ae9 caught all three
planted faults.

## 3 Limiter

### 3.1 Design (third cut)

The limiter (`cells/limiter.spice`) is a proportional-integral loop around an nfet_g5v0d10v5 shunt
(W = 200 um, L = 1 um). The sense stack is nine natives (W = 8 um, L = 2.5 um, about 30 nA at 1.5 V
at tt) tapped at the fifth node, the upper four 1.2 times wide, so that the tap is 0.370 / 0.367 / 0.374 of VRECT at 1.8 V (tt / ss_cold / ff_hot)
and the knee sits near 1.8 V with pg_ref's VREF. A MIM divider in the same ratio makes the tap follow
VRECT at loop frequencies.

The proportional path is CF = 3 pF from VRECT to the shunt's gate NG, with no capacitor from NG to
VSS. NG follows about 0.8 of every change of VRECT, so the shunt answers a rise of the RF level at
once and lets go at once after a fall. The loop's crossover is a gm_sh / C_VRECT with a ~0.8, far
above the integral path's zero k gm_ota / CF, and the phase margin is close to 90 deg less the
rectifier's and the switch's parasitic poles.

The integral path is a symmetric OTA with a native input pair (Vgs 0.1-0.3 V), PMOS diode loads and
1:1 copies of both branches to NG, so NG swings from VSS to near VRECT whatever the tail node does.
Its tail has four parts:

| part | devices | current | purpose |
|---|---|---|---|
| base | XT1 from VBN | I_U (~20 nA) | the whole tail at idle |
| replica | XR, 1/100 of the shunt | I_sh/100 | gm_ota, and the integral zero, follow the shunt current as the crossover does, so the margin holds from light clamp to the clamp row's current |
| up boost | XP1C, XN2C, XBD, XBO, XRB | 4 (I1 - 1.25 I2)+, degenerated by ~21 kohm | NG driven up at uA once VRECT is ~0.1 V past the knee; zero at balance at every corner |
| down boost | XO1B, XN1D, XP2C, XN1C, XSW2, XR2 | I_sh/25 while I2 > 2 I1 | a shunt left on after a fall is pulled off at a rate that follows its own current; nothing at idle |

The sink copy XN1/XN2 is native, so it works from ~1.15 V of VRECT at ss_cold, and a standing sink
of about I_U/4 (XPD) holds NG low where the pair has no drain voltage (below ~1.4 V at ss_cold).
While BV is low, XBP1/XBP2 turn every copy off and XBN with the native XBNN hold NG at VSS. The
back-up stack of the earlier cuts (a PMOS diode, an NMOS diode and a mirror diode, 40 times into
XSB) holds VRECT while BV is low.

`make limiter-dev` (`python3 -m tupwell.limiter_sweep`) runs the knee table, the back-up and
`benches/sweeps/limiter_events.sp` at the three corners. That deck puts the limiter, pg_ref, pg_comp
and the switch on a Thevenin stand-in of the rectifier (2.6 V and 25 kohm at the design point's EMF,
3.6 V and 6 kohm at the clamp point's) and runs the steps, the RF-level ramps, the overdrive and the
start-up in seconds a case. It is a design aid, not a sign-off bench.

### 3.2 Design failures (third cut)

The stand-in runs are `make limiter-dev` or `python3 -m tupwell.spice CORNER DECK CELLS` on
development copies of `benches/sweeps/limiter_events.sp` (schematic); the whole-IP runs are
`signoff sim signoff/tupwell.toml BENCH --corner C -j 1` (rectifier extracted).

**A capacitor from NG to VSS slowed the response to an RF rise.** The first third-cut cell kept
CC = 1.5 pF beside CF = 2 pF (a ~0.5). On the stand-in's 1 us rise from the design point's to the
clamp point's EMF VOUT reached 2.039 V at tt and 2.100 V at ff_hot. Without CC (a ~0.8) it reached
1.940 / 1.897 / 1.988 V (tt / ss_cold / ff_hot), and the step responses kept overshoots of 0.01-0.1.

**The up boost conducted at balance.** With equal copies of I1 and I2 the boost's diode sat at
0.53-0.74 V while the loop regulated (stand-in, tt), adding tail current at balance. The copy of I2
that the boost compares with is now 1.25 times wide, so the boost is zero at balance at every corner.

**The shunt stayed on through the soft start at ss_cold.** In the stand-in's start-up at ss_cold the
up boost drove NG to 0.97 V as BV rose with VRECT at 2.3 V, and NG then fell at ~20 mV/us on the
base tail alone while the switch charged VOUT, so the shunt kept taking current below the knee. The
down boost (a second shunt replica switched in while I2 > 2 I1) now pulls such a shunt off at a rate
that follows its own current.

**CF lifted NG during the first microsecond of a start-up.** At VRECT ~0.9 V (ss_cold) NG followed to
0.86 V before XBN, a 5 V device, could hold it, and the W = 100 um shunt took part of the start-up
current. The native XBNN beside XBN holds NG from VRECT ~0.2 V on.

**The start-up missed function at ss_cold.** With the limiter holding VRECT near its knee from BV's
rise on, the whole-IP start-up gave vout_v 0.892 V at ss_cold (1.677 V at tt, 1.786 V at ff_hot).
The switch's soft start could not move VOUT until SG had fallen by the switch's |V_TH| on the
pull-down chain's current, which at VRECT = 1.7 V and 0 C took ~4 us longer than at the 2.3-2.4 V
where the second cut's slower limiter had left VRECT. A fast start in `cells/load_switch.spice`
(a small copy of the switch against a weak NMOS, which enables a uA pull-down of SG until the
switch reaches its threshold) gave 1.750 / 1.764 / 1.808 V (ss_cold / tt / ff_hot, with the
limiter before the knee was lowered).

**The OTA latched the shunt on at 1.3 V in one ss_cold mismatch sample.** `signoff sim
signoff/tupwell.toml limiter_knee --corner ss_cold` (30 samples) failed 5 samples, whose knee read
1.30 V. Below ~1.4 V at ss_cold the pair has no drain voltage, so I1 = I2 and only the copies'
mismatch sets NG, and the 5 V sink mirror needed ~1.65 V of VRECT, so the source copy won and NG
rose at ~0.1 V/ms until the shunt latched. The native sink mirror cut the failures to 1 of 30, and
the standing sink XPD (~I_U/4) to none (knee 1.757-1.838 V over the 30 samples at ss_cold).

**The tap remembered the overdrive, and the clamp states would not settle.** The first `make
states` runs of the third cut (tt and ss_cold) still crept by +0.3 to +1.3 mV of VRECT per 2 us
after 54 us, against the 0.3 mV that limiter_loop's drift check allows. On the stand-in (heavy
clamp, tt) the tap's ratio fell from 0.379 to 0.375 between 8 and 40 us while VREF had settled by
16 us. The divider holds the ratio that the stack had near 3.4 V, before BV rose, and the stack of
W = 1, L = 10 natives (~2.5 nA) recharges it over hundreds of microseconds. A stack of W = 8,
L = 2.5 (32 times the current) left 0.00 mV of drift at tt and 0.72 mV at ss_cold at 40 us on the
stand-in, for ~85 nA more drain at 1.5 V (idle_1v5 427.9 nA at tt against 342.9 nA). Dividers of a
quarter of the area, or none, did not help enough (none left 0.31 of overshoot at tt).

### 3.3 First cut

The first cut was designed alone with bench stand-ins for pg_ref and the rectifier (schematic).

**The first knee run read a lagging loop.** A 0.1 V/ms ramp (`python3 -m tupwell.spice CORNER
benches/sweeps/limiter_sweep.sp build/limiter/limiter_first_cut.spice`) put the knee at 1.924 V at
tt and gave only 322 uA at 1.97 V at ss_cold, because the OTA output's time constant is
milliseconds. The ramp is now 2 V/s, and the tail current no longer moves the knee.

**The phase margin was short with a 10 kohm source and the switch closed.** With CC = 1.8 pF the
.ac margin was 52.8-53.7 deg (`python3 -m tupwell.limiter_sweep --cell
build/limiter/limiter_first_cut.spice`), the crossover too close to the pole of VRECT. CC = 5 pF
raised it to at least 62.6 deg in every case.

**The back-up stack was too soft.** In the same run three nfet_g5v0d10v5 diodes with bodies on VSS
did not reach 400 uA by 4.0 V at tt, because of the upper diodes' body effect. A PMOS diode, an
NMOS diode with its body on its source and a mirror diode, mirrored 40 times, reach it at 3.77 V.

**The pair's p-well diode stalled the ramp.** With the kit's pw2dn on the pair's p-well the ramp
made no progress in 11 minutes (`build/limiter/dtest/`), so the cell leaves it out and says so.

**Bench slips in the step bench.** A measure at the exact minimum failed and kept the previous
case's value, so a failed measure now fails the run, and the .ac loop break went to 1e12 H.

**The knee moved with the real reference.** The first cut was sized against a 0.73 V stand-in, and
the reference gives 0.652 / 0.648 / 0.658 V (tt / ss_cold / ff_hot), a knee near 1.70 V. A first
retarget to 14 natives tapped at the fifth node put the knee above 2.1 V (`make limiter-sweep`, tt,
0.16 uA at 1.97 V), because the natives' body effect makes the upper devices take most of VRECT.
Nine natives tapped at the fifth node give a tap ratio of 0.359 / 0.357 / 0.362 at 1.9 V.

**The loop rang with the real rectifier.** In a 60 us run of the whole IP clamping at 1.8 V (tt,
EN high, CC alone) VRECT rang with a period of about 20 us, decaying by only about 0.35 a period.
Near its open-circuit voltage the rectifier is close to a current source, so VRECT is a second
integrator. CF = 1 pF from VRECT to NG fixed it, and every step estimate of the limiter alone rose
to 67.5 deg or more (`python3 -m tupwell.spice CORNER benches/sweeps/limiter_step.sp
cells/limiter.spice`).

**limiter_loop lost its first run's figures.** In the first CI run (`.ci/run`) the tt run failed on
'os_hi: no such variable', because the second transient replaced the plot that held the first
one's results. Each run's figures are now kept in the const plot.

**limiter_loop did not settle at ss_cold and ff_hot.** The same CI run ended the bench in its own
error at ss_cold (drift -3.3 mV over 2 us) and ff_hot (1.6 mV), against 1 mV. NG started from the
typical corner's level, and the integral path closes the gap at about 7 mV/us (review finding F2).

**VRECT overshot during start-up.** VOUT's highest value in the start-up's final window was 2.19 V
at tt, 2.32 V at ss_cold and 1.99 V at ff_hot (`signoff sim signoff/tupwell.toml startup`), because
VRECT passed the knee faster than the OTA slews NG (review finding F1).

### 3.4 Second cut

The stand-in runs below are `python3 -m tupwell.spice CORNER benches/sweeps/limiter_slew.sp CELL`
(a 150 to 490 uA Norton step with 10 kohm and 100 pF). Before the merge the whole-IP runs were
`benches/overdrive.sp` and `benches/startup.sp` through `python3 -m tupwell.spice` with every cell,
schematic.

**A capacitive slew boost could not arm and left an offset.** A MIM from NG into a pre-biased diode
mirrored into the OTA's tail cut the stand-in's recovery from 61 to 17 us at tt. It armed only after
NG had risen by 0.3-0.5 V, and its stored charge held VRECT 60-150 mV off the knee afterwards. It
was abandoned for the adaptive tail, which follows the tap and stores nothing.

**The uncapped adaptive tail overshot and left a tap memory.** XTA alone recovered the stand-in in
1.1-1.7 us, but in the overdrive run at tt VRECT fell to 1.27 V after the drop. The tap read high
afterwards (ratio 0.387 against the stack's 0.358), charged while VRECT sat near 3 V. XTL now caps
the extra tail, XTG turns it off while BV is low, and the divider has four times the area. VRECT
then landed no lower than 1.49 V.

**A larger CF traded the undershoot for a slow approach.** CF = 2 and 3 pF slowed the approach at
ss_cold to 53 and 73 us, since the integral path's zero moves down with CF, so CF stays at 1 pF.

**Near the knee at ss_cold the pair limits the OTA.** With XTA at W = 8 to 32 um the stand-in still
took 27-40 us at ss_cold, because the tail node sits at 20-50 mV and the OTA gives 30-60 nA. A
four times wider pair cut this to 20-28 us but doubled the idle drain. It was not fixed.

**A current-comparator fast path slammed the shunt.** A fixed microampere source into NG gave the
best stand-in figures, but in the overdrive run at tt it took VRECT down to 0.86 V and pg_ref lost
its state.

**limiter_loop did not settle from its first starting states.** Starting NG at 0.95 V left 15 mV of
drift before the step at tt (`signoff sim signoff/tupwell.toml limiter_loop --corner tt`), and a
bench current source handing over to the RF left 14-55 mV. NG now starts at 1.115 V.

**startup_vout_max was missed in the limiter's own runs.** Before the merge the start-up gave
2.118 V at tt and 2.254 V at ss_cold. The merged design, with the second-cut comparator and the
extracted EMF, gave 1.918 / 1.861 / 1.940 V (`signoff sim signoff/tupwell.toml startup --corner C
-j 1`, extracted). The two changes were not separated by runs.

**overdrive sagged at ss_cold after the merge.** The merged design gave vout_min 1.143 V and
vrect_pp 31.9 mV at ss_cold (`signoff sim signoff/tupwell.toml overdrive --corner ss_cold -j 1`,
extracted). BV rose at about 3.4 us with VBN still overdriven by the reference's start-up, so the
currents mirrored from VBN ran at tens of microamperes and VRECT fell from 3.5 to 1.18 V in about
1 us. NG then stayed high for about 30 us with the OTA's tail in triode. A release path (XL3, XQ,
XRP, XRN, XRL) now pulls NG down once a copy of the pair's tap-side current falls below about
I_U/4, which gives vout_min 1.680 V and vrect_pp 20.26 mV. A native input pair met every overdrive
row (2.30 mV), but the knee fell to 1.654 V at ff_hot and the start-up at tt missed function_tt
(1.4999 V) and startup_vout_max (2.041 V), so it was not kept.

**limiter_pm missed at ff_hot once the bench settled.** With the first step at 30 us (a 56 us run,
`signoff sim signoff/tupwell.toml limiter_loop --corner C -j 1`, extracted) ff_hot gave 43.3 deg
and ss_cold still ended in the settling error. With the release path the CI run at commit bedc962
gave 42.1 deg. Gating the adaptive tail from the node below the tap (attempt 5) made
startup_vout_max miss at tt (2.266 V). A poly resistor in XTA's source (attempts 6 and 7, about
150 and 37 kohm) gave 69.9 and 53.1 deg at ff_hot but made startup_vout_max miss at tt (2.217 and
2.160 V). This shows the cause. At ff_hot the adaptive tail adds about 1 uA at the knee, which
raises the OTA's gm and brings the integral path's zero up toward the crossover, while the same
device holds the start-up's overshoot at tt. Neither resistor was kept.

### 3.5 Second cut, figures at its last CI run

`signoff/pending` records two rows of the limiter as it stands, both from the CI run at commit
bedc962 with the rectifier extracted. limiter_pm is 42.1 deg at ff_hot (EN high, overshoot 0.265,
and 60.5 deg with EN low) against 45 deg. ss_cold has no figure, because the bench's own settling
check fails (1.5 mV over 2 us against 1 mV after 30 us). tt gives 72.0 deg, a lower bound.
overdrive_vrect_pp is 20.26 mV at ss_cold against 10 mV, with 2.36 mV at tt and 1.30 mV at ff_hot.
After the drop from about 3.5 V NG stays high and VRECT approaches the knee from below on the OTA's
current of about 10 nA, still climbing through the final window.

## 4 Monitor (pg_ref, pg_comp and load_switch)

### 4.1 Design

pg_ref is a weak-inversion beta multiplier (K = 4) over a res_high_po resistor, which sets I_U
(idle_1v5 reads 19.5 nA at tt). Its PMOS mirror is at W/L = 35/3.5 and the VBN diode MA is made of
two by two units of W/L = 2/4, because the mismatch of those two pairs sets the spread of I_U
(section 4.2). VREF is the threshold difference between a standard
nfet_g5v0d10v5 and a native nfet_05v0_nvt at I_U, about 0.65 V. A replica over an equal resistor
tells when the loop's current passes half its nominal. A native follower from VRECT into VBN
starts the loop from about 0.9 V at ss_cold. The detector's native leak ML is at L = 16 so that the
start-up lets go in every mismatch sample. 50 fF capacitors hold NB and PGB while VRECT steps.

The bias-valid output BV is a window on VBN. Two detectors compare MA's current, which grows
exponentially with VBN, with the mirror's, which grows about linearly through RB. The lag detector
(a half copy of the mirror against a copy of MA) reads low once MA carries at least half the
mirror's current, and the overdrive detector (a full copy against MA at half width) reads high
while MA carries less than twice it, about 3 I_U settled. BV = NOR(SU, NL, NOB), where SU, the
start-up enable, is released only when the loop runs and VBN has caught up with the mirror. The
start-up itself is bounded. Its follower reaches only about I_U at VRECT = 3.3 V (8.6 uA before),
and a bounded pull of ~600 nA, sized with the mirror's gate area, brings the mirror gate down
within about 2 us. In the overdrive bench at commit 093e1a3, before the larger mirror, VBN was
0.71-0.85 V when BV rose (0.95-1.01 V with the first start-up, 0.79 V settled at ss_cold), with
the reference current at 2.5-3 times nominal instead of about 40 times. The overdrive bench was
run again at ss_cold only (section 4.2). The two detector branches cost
about 20 nA of drain.

pg_comp divides VRECT by 27 res_high_po segments, 14 over the tap and 13 under it (k = 13/27), so
that the trip centre is near VREF/k = 1.35 V. A resistor divider follows the ramp at ss_cold, where
PMOS diodes lag. An nfet_g5v0d10v5 pair of W/L = 40/1 on a tail of 6 I_U drives a latch of four
diode and five cross-coupled pfet units (W/L = 2/4) a side, so beta = 5/4 by count. The output
stage PO of two units works against MO (W/L = 2/8, about 0.55 I_U). The rising threshold is
VRECT_rise = (VREF + V_h,in/2 + V_os)/k.

load_switch is a pfet_g5v0d10v5 switch driven by NAND(PG, EN). Its pull-down is three long NMOS in
series, and a 0.67 pF Miller capacitor from the gate to VOUT ramps VOUT at about 0.15 V/us, about
15 uA into 100 pF. A fast start brings the gate down at uA until the switch reaches its threshold. A
small copy of the switch (W = 2 um) against a weak NMOS reads whether the gate is still above the
threshold, and while it is, with PG and EN high, three series NMOS pull the gate down (limiter
section, the start-up at ss_cold). None of these devices draws static current.

The monitor's figures from `signoff sim signoff/tupwell.toml BENCH --corner C -j 1` at commit
4a9e40d (schematic) are listed below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pg_ramp rise_v | 1.3985 V | 1.3999 V | 1.4054 V |
| pg_ramp fall_v | 1.3105 V | 1.2957 V | 1.3241 V |
| pg_ramp hyst_v | 88.0 mV | 104.2 mV | 81.3 mV |
| ref_start iref_na | 17.50 nA | 14.55 nA | 23.01 nA |
| ref_start pg_max_v | 3.5 mV | 7.7 mV | 1.7 mV |

The figures in the rest of this paragraph come from earlier commits, before the larger mirror.
Over 300 mismatch samples at tt (`signoff sim signoff/tupwell.toml pg_ramp --corner tt --samples
300 -j 1`) the rise is 1.369-1.423 V, the fall 1.278-1.343 V and the hysteresis 64.8-110.4 mV,
every sample inside its row. pg_comp alone draws 191.8 nA at 1.5 V with PG high, against its
250 nA budget, and the CI run gives a whole drain of 302.3 nA at tt. In `make monitor-sweep` BV is
high from 1.0 V at ss_cold (0.9 V at tt, 0.8 V at ff_hot), PG is low up to 1.3 V and high at
1.4 V, and VREF at 1.5 V is 0.648 / 0.652 / 0.658 V (ss_cold / tt / ff_hot).

### 4.2 Design failures

The bias-valid window's failures below are from `signoff sim signoff/tupwell.toml BENCH --corner
C -j 1` (schematic monitor, extracted rectifier) and the development decks
`benches/sweeps/ref_step.sp` (pg_ref, pg_comp and the limiter on VRECT stepped 0 to 3.5 V through
2 kohm into 88 pF, `python3 -m tupwell.spice C DECK CELLS`) and `benches/sweeps/overdrive_bv.sp`
(the overdrive bench with a copy of the VBN device to read Iref).

**A clamped start-up follower alone held BV for 7.5-12 us.** It competed with the loop and N stayed
low. The bounded pull on the mirror gate and the start-up handshake fixed it.

**A high-current detector made from a half copy of the mirror saw only the start-up's own pull.**
Its node fell at nA, which held BV for about 10 us. It was replaced by the ratio of MA's current to
the mirror's.

**A mirror at W/L = 10/1 raised I_U by 37 %.** Drain-induced barrier lowering at L = 1 moved VREF
by 17 mV, so the mirror is back at L = 2.

**A window read from the mirror alone let BV rise with Iref at 3 nA.** The lag detector was added.

**Detector margins of 0.73:1 and 1.4:1 failed over mismatch.** In one sample the start-up never let
go (PG rose at 1.875 V), and in another BV fell at 1.90 V. Both detectors now have 2:1 margins, set
by width at L = 4. Ratios set by length (L = 8 and 16) held BV low in 27 of 30 samples.

**Release devices gated by the start-up enable alone latched the start-up off at low VRECT.** The
loop then started only at 1.2 V at ss_cold. They are now in series with N.


**A self-cascode reference had no stable point.** The trial loop died, ran away, or followed VRECT
from 14 to 56 nA (`build/monitor/dev/core.sp`, tt). The beta multiplier replaced it.

**BV rose with a dead loop.** At ss_cold the first start-up's current reached the detector, and BV
read high from 0.9 V while the loop started near 1.6 V (`build/monitor/dev/reft.sp`). The start-up
now feeds VBN through a native follower, and N's leak was made stronger.

**PG followed a fast VRECT step.** The first ref_start at tt gave PG 1.21 V on a 100 ns step,
because the output inverters pull up before any bias exists. 50 fF guards on PGB, NB, O1 and N
brought pg_max_v down to 3.4 mV.

**The output stage fell before the latch.** In the first cut PO at twice PD1 fell on the analog
split at +27 mV input (pg_ramp, tt). PO at four times PD1 followed the latch.

**The soft start was first too fast and then too slow.** With 0.8 pF the switch closed in under
20 us, about 50 uA into 100 pF (pg_ramp, tt). With 1.8 pF VOUT took about 50 us after PG, tens of
minutes of RF simulation (`signoff sim signoff/tupwell.toml startup`). 0.67 pF was kept.

**The hysteresis was the latch's delay.** The first cut gave 177 / 254 / 144 mV at tt / ss_cold /
ff_hot, and 171 / 73 / 43 mV at 1 / 0.1 / 0.01 V/ms on slowed copies of pg_ramp (`python3 -m
tupwell.spice tt DECK cells/pg_ref.spice cells/pg_comp.spice cells/load_switch.spice`). The side
that the latch leaves slews a PMOS Vsg on about 0.35 pF with a current that grows from zero with
the ramp, about 95 mV of VRECT, and at ss_cold the PMOS-diode divider lagged by about 60 mV more.
The resistor divider and a faster latch followed.

**Latch sizing in the second cut.** Each variant below ran pg_ramp at 1 V/ms at tt.

- Beta set by two narrow widths (variant c) gave 8.5 mV of static hysteresis, so beta is a count.
- Variant u24 fell on the analog split at 1.304 V, so the pair and the tail were made larger.
- PO at twice PD1 gave 186 mV, since O1 waited for the leaving side. PO is now half of PD1.
- A pair at L = 0.5 um gave 37 mV through its drain-induced offset, so L = 1 um was kept.
- Units of W/L = 1/2 gave 56.8-130.2 mV over 30 samples, so the units are 2/4.
- 60 fF on the PMOS divider's tap moved the trip by about 2 mV per fF at ss_cold and was dropped.

**The start-up overshoot grew with the second-cut comparator.** startup at tt gave 2.326 V against
2.192 V with the first cut, whose PMOS-diode divider had drawn 10.6 uA at 2.3 V as an unintended
shunt (`build/f3/div.sp`). The overshoot was mended in the limiter (section 3.2).

**pg_ref did not start in one ff_hot mismatch sample.** In sample 15 of `signoff sim
signoff/tupwell.toml ref_start --corner ff_hot --samples 30` BV stayed low with 229.6 nA in the
loop. The start-up follower lifted VBN and ate the detector's margin, and the native leak ML, whose
current follows its mismatched threshold exponentially, took the rest. ML at L = 16 instead of 4
fixed it (14.8-31.6 nA over the 30 samples), and ref_start now fails when BV stays low.

**The reference current fell below 10 nA over mismatch at ss_cold.** `signoff sim
signoff/tupwell.toml ref_start --corner ss_cold --samples 30 -j 1` at commit 1b3b143 (schematic)
read 7.64-22.09 nA (sigma 2.82 nA, nominal 14.00 nA), with sample 18 below the 10 nA of
ref_startup. The pending list gave 10.29-27.18 nA at tt and 15.03-34.82 nA at ff_hot for the same
bench. To find the
cause, each loop device's threshold was moved by 2 mV through a source in its gate, in a scratch
copy of ref_start's step run (ss_cold, schematic). The sensitivities below are weighted by the
kit's mismatch, sigma(Vth) = 8.2 mV um / sqrt(WL) for nfet_g5v0d10v5 and 12 mV um / sqrt(WL) for
pfet_g5v0d10v5. The res_high_po segments vary by 2.06 % um / sqrt(WL), which is 0.12 % each. The
sensitivities are today's, and the smaller mirror's differ by under 0.05 %/mV.

| device | sigma(Vth) | dI/I per mV | share of sigma(I)/I, then | now |
|---|---|---|---|---|
| PA, mirror into MA | 1.90 mV (20/2), now 1.08 mV (35/3.5) | -3.97 % | 7.6 % | 4.3 % |
| PB, mirror diode | 1.90 mV, now 1.08 mV | +4.20 % | 7.9 % | 4.6 % |
| MA, VBN diode | 2.90 mV a unit | +3.49 %, now +0.88 % a unit | 10.1 % | 5.1 % |
| MB1..4 | 2.90 mV a unit | -0.36 % a unit | 2.1 % | 2.2 % |
| the bench's copy of VBN | 2.90 mV | -1.94 % | 5.6 % | 5.6 % |
| root sum of squares | | | 16.1 % | 10.1 % |

RB sets MB's current and the PMOS pair copies it into MA, so the pair's ratio error reaches I_U
one for one, and the loop about doubles it, because I*RB (45 mV) is below n*Ut (56 mV). MA's threshold
moves VBN against every device that copies it. A larger K helps only the loop's part. K = 16 with
RB doubled cut the PMOS sensitivity from 4.0 to 3.1-3.2 %/mV and MA's from 3.5 to 2.7 %/mV
(scratch copy, ss_cold), so K stayed at 4 and the two pairs were given area. With the mirror at
W/L = 40/4 and MA in two by two units the ss_cold run read 11.97-17.80 nA, but BV rose at 8.32 us
instead of 4.27 us in `benches/sweeps/ref_step.sp` (ss_cold), because MSP's bounded pull then had
four times the gate area to slew. MA's units alone gave 9.18-17.52 nA. The mirror is now at
W/L = 35/3.5 (3x the area, every copy on DB alike), MA is two by two units and MSP is W = 40
(was 8). The runs at commit 4a9e40d (schematic) are listed below.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| ref_start iref_na, nominal | 17.50 nA | 14.55 nA | 23.01 nA |
| ref_start iref_na, 30 samples (row ref_startup_mismatch) | 13.97-20.66 nA | 11.25-17.60 nA | 18.86-26.62 nA |
| ref_step bv_rise_us, then | 3.489 us | 4.267 us | 2.781 us |
| ref_step bv_rise_us, now | 3.383 us | 4.036 us | 2.764 us |
| ref_step Iref at BV's rise, then | 211 nA | 209 nA | 234 nA |
| ref_step Iref at BV's rise, now | 914 nA | 880 nA | 930 nA |

The ref_start rows come from `signoff sim signoff/tupwell.toml ref_start --corner C --samples 30
-j 1` and ref_step from `python3 -m tupwell.spice C benches/sweeps/ref_step.sp cells/pg_ref.spice
cells/pg_comp.spice cells/limiter.spice` (then: commit 1b3b143). BV now rises earlier at every
corner, with VBN further overdriven at that moment (0.92-1.03 V against 0.79-0.92 V), since the
window reads MA against the mirror and MSP drives both. With MSP at W = 8 the larger mirror made
BV rise at 5.56 / 6.99 us (tt / ss_cold).

The other rows that use pg_ref were run again at commit 4a9e40d (schematic, `signoff sim
signoff/tupwell.toml BENCH --corner C -j 1`, then: the same decks at commit 1b3b143 through
`python3 -m tupwell.spice`). Every row is met at the three corners, over its 30 samples too.
VREF is read at VRECT = 1.2 V in the scratch copy of ref_start. The knee moves by a few mV.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF at 1.2 V, then / now | 647.75 / 647.94 mV | 643.67 / 644.69 mV | 653.64 / 652.76 mV |
| limiter_knee knee_v, then / now | 1.8098 / 1.8067 V | 1.8063 / 1.8052 V | 1.7110 / 1.7143 V |
| limiter_knee knee_v, 30 samples now | 1.7664-1.8358 V | 1.7661-1.8331 V | 1.6881-1.7421 V |
| pg_ramp rise_v, 30 samples now | 1.3761-1.4170 V | 1.3784-1.4163 V | 1.3831-1.4241 V |
| pg_ramp fall_v, 30 samples now | 1.2946-1.3312 V | 1.2777-1.3176 V | 1.3081-1.3439 V |
| pg_ramp hyst_v, 30 samples now | 74.5-108.6 mV | 90.3-122.7 mV | 68.9-102.4 mV |
| idle_1v5 drain_na, then / now | 427.9 / 421.8 nA | - | - |

The overdrive bench at ss_cold (`signoff sim signoff/tupwell.toml overdrive --corner ss_cold -j 1`,
extracted rectifier) puts BV's first rise at 3.58 us against 3.82 us at commit 1b3b143, and the
rectifier's 1.8 V devices spend 2.95 us above 1.95 V against 3.54 us. Their largest voltage after
BV's rise stays at 2.192 V (row overdrive_lvt_bv, pending), because VRECT is still at its 3.66 V
peak when BV rises. Every other overdrive row is met there. The overdrive bench was not run at tt
or ff_hot.

At tt the knee's 30 samples read 1.7547-1.8371 V before the change (signoff sim at commit 1b3b143),
so the reference's part of the knee's spread shrank too. The starting states in benches/states/
were made with the smaller mirror and were not made again, so `tests/test_states.py` fails on
MA's new mid node AM until `make states` is run.

### 4.3 Open points

These two points were left open, and pg-threshold-rate stands in `signoff/pending`.

- pg-threshold-rate. The second cut's hysteresis is 88.6 / 42.9 / 26.2 mV at 1 / 0.1 / 0.01 V/ms
  (tt, schematic, slowed copies of pg_ramp), so two thirds of what pg_hyst judges is the latch's
  delay. At 10 V/ms PG falls at 1.166 V, below the output range.
- pg-high-after-drop. After the overdrive's drop from about 3.5 V at ss_cold PG stays high for
  about 8 us with VRECT at 1.12-1.18 V (overdrive, extracted). The comparator's state after a fast
  fall was not looked into.

## 5 Loss model and its bench

### 5.1 Model

`tupwell/model.py` follows "Design of a rectifier for radio-frequency power harvesting in CMOS
technology" (2010), chapter 3 "Model". Each stage sees A cos(wt) differentially, and the DC level
of X and Y is solved so that no DC flows into them. The device currents come from the kit's I-V
tables at the corner instead of the thesis's square law, because the stages run at 0.49-0.54 V
against a pair threshold of 0.50-0.60 V, below the thesis's own validity condition. The charge
balance over a period is I_o T = 2 dQ_d - 4 dQ_i - dQ_sb, with the forward and subthreshold charges
integrated and the reverse charge taken as the thesis's triangle. The coupled node's capacitance
divides the drive of stages 2 and 3 by kappa = C_c/(C_c + C_side). The IP model adds the block
table of the limiter, monitor and switch at VRECT. Beside each PCE the model prints the
resistive-switch ceiling, 67.70 / 55.75 / 41.24 % at 0.8 / 1.0 / 1.4 V.

The bench `model` (`benches/model/bench.py`) takes the parameters from block runs of the netlist
that signoff gives it, with the rectifier extracted. Its parameters at the three corners are listed
below (`signoff sim signoff/tupwell.toml model --corner C -j 1`).

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| V_TH nfet / pfet at V_SB = 0 | 0.551 / 0.489 V | 0.596 / 0.594 V | 0.499 / 0.383 V |
| C_c, MIM and overlap | 3.148 pF | 3.511 pF | 2.803 pF |
| C_side at 1.0 V, with 14.0 fF of wiring | 42.6 fF | 40.8 fF | 45.6 fF |
| kappa at 1.0 V | 0.9867 | 0.9886 | 0.9841 |
| C_hold, C_R | 2.067, 87.97 pF | 2.319, 98.34 pF | 1.829, 78.09 pF |
| drain at VRECT = 1.50 V | 0.303 uA | 0.214 uA | 0.632 uA |

### 5.2 Model against the transistors

The bench holds the model against the whole IP (extracted rectifier, EN high, VOUT held at 1.5 V)
at 0.8, 1.0 and 1.4 V, and the same runs gave the PCE below. The CI run at commit c614ae9 gave
0.064 pp at tt and 0.064-0.549 pp over the corners.

| corner | PCE at 0.8 V, model / extracted | at 1.0 V | at 1.4 V | pce_err_pp | run time |
|---|---|---|---|---|---|
| tt | 63.01 / 62.99 % | 53.61 / 53.55 % | 39.73 / 39.67 % | 0.064 | 1 min 57 s |
| ss_cold | 63.77 / 64.32 % | 53.60 / 53.55 % | 39.58 / 39.52 % | 0.549 | 2 min 13 s |
| ff_hot | 55.86 / 56.03 % | 51.72 / 51.79 % | 39.43 / 39.40 % | 0.173 | 2 min 15 s |

The model's current is 2-5 % low at every point (41.42 against 42.84 uA at 1.0 V, tt), while its
PCE is within 0.6 pp. The cause of the current's offset was not looked into. At ff_hot the off
pair's leakage costs 0.80 uW a stage at 1.0 V in the model, which is why the 0.8 V PCE there is
56 % against the 67.7 % ceiling.

### 5.3 Design failures

- The first caps run ended in 'unknown parameter (stands)', because the runner also replaced the
  placeholder in the deck's comment. Placeholders now stand only in cards.
- Vectors made with `let` were lost when each `ac` replaced the plot, so the deck loops with
  `foreach` over literal values.
- Y's capacitance came out negative, because Y is driven at 180 deg. C_Y now takes its drive's sign.
- PG was read after the end of the block run ('out of interval' at 130 us). It is read at 129 us.
- Nested bisections took the model 3 minutes. A bracketed secant for each root and a cache of
  solved stages take 2.2 s, with the same figures to four digits.
- Fault 2's first layout failed DRC (Magic capm.11), with the RFN bus 1.30 um from stage 2's moved
  plate against 1.34 um. The patch draws that bus 0.1 um narrower.

### 5.4 Planted fault 2

Fault 2 ties both of stage 2's coupling capacitors to RFP in the schematic and the layout script,
and DRC and LVS still pass. The model reads C_c from the capacitances on each coupled node, which
the slip does not change, while the transistors lose stage 2's differential drive. In a patched
scratch copy the bench gave pce_err_pp 69.69 / 67.68 / 69.15 at tt / ss_cold / ff_hot, with the
extracted PCE at 0.8 V down to -6.68 % at tt. The CI run at commit c614ae9 caught it.

### 5.5 Width for the stretch row

`make width` (`python3 -m tupwell.width`, model) scales every device of each stage and finds the
width that gives 20 uA into 1.5 V from 0.8 V. The results are listed below.

| corner | I_OUT at 0.8 V, W_n = 2 um | W_n for 20 uA | rectifier current at the clamp point |
|---|---|---|---|
| tt | 12.11 uA | 3.37 um | 279.4 to 463.8 uA |
| ss_cold | 8.84 uA | 4.65 um | 270.4 to 614.2 uA |
| ff_hot | 13.36 uA | 3.03 um | 273.4 to 409.6 uA |

Every corner needs W_n = 4.65 um, set by ss_cold. The rectifier was not resized while the
limiter's loop is short of margin at ff_hot. The stretch row stands in `signoff/pending`
(stretch-iout_0v8), with the CI run's 12.70 uA at tt.

## 6 Grounded-body stack and the model's sweeps

### 6.1 The grounded-body stack

`cells/rectifier_gnd.spice` is the usual stack against which body isolation is measured, with the
same devices and capacitors, every NMOS body on VSS and no deep n-well. It is a comparison cell,
not part of the IP, not drawn and not in sign-off. `make grounded` runs `benches/grounded.sp`
(rect_dc's set-up) on both stacks at tt, schematic without wire loads. The isolated stack gives
42.96 uA at 53.73 % with a stack ratio of 2.932 and stage voltages of 0.512 / 0.494 / 0.494 V. The
grounded stack gives 26.78 uA at 51.49 % with 2.258 and 0.664 / 0.572 / 0.263 V. The same decks
run by hand give 35.96 / 21.04 uA at ss_cold and 45.70 / 32.05 uA at ff_hot (isolated /
grounded). `python3 -m tupwell.vth --corner tt` puts stage 2's grounded NMOS 97 mV and stage 3's
160 mV above the isolated threshold of 0.5472 V. The stages carry one current, so the weak upper
stages set it, and body effect costs current rather than conversion ceiling. The stack-ratio row
catches it, as fault 1 shows.

### 6.2 The model's sweeps

`make model-sweep` (`python3 -m tupwell.sweeps`, model, tt parameters from the extracted bench
runs) sweeps the isolated and the grounded stack side by side. A few of its points are listed
below, the rectifier alone with VRECT held at 1.5 V unless said.

| sweep point | isolated current, PCE | grounded current, PCE |
|---|---|---|
| 0.7 V amplitude | 4.331 uA, 69.06 % | 0.955 uA, 43.64 % |
| 1.0 V amplitude | 41.974 uA, 54.03 % | 29.625 uA, 52.09 % |
| 1.8 V amplitude | 305.618 uA, 31.58 % | 278.904 uA, 31.28 % |
| 1.0 V, VRECT held at 2.0 V | 24.159 uA, 66.77 % | 17.539 uA, 63.34 % |
| 1.0 V, four stages | 51.198 uA, 41.08 % | no solution |

The model prices the grounded stack's loss of current at -29 % against the bench's -38 %, with its
PCE within 0.6 pp of the bench. The cause of the 9-point gap was not looked into, and the grounded
stack was not run in the model at other corners.

### 6.3 Design failure

**One deck for both stacks by `.if` stopped on the kit's models.** With `.if (iso == 1)` in the
deck ngspice stopped with 'Undefined parameter [crdlm2]' before any analysis (`python3 -m
tupwell.spice tt benches/grounded.sp ...`), and `.if (1 == 0)` stopped the same way. As far as was
shown, the parameter pass then reaches model lines that a deck without `.if` leaves alone. The deck
now names the grounded stack, and `make grounded` writes the isolated copy and checks it.

## 7 Benches, settling and CI time

### 7.1 Settling

The load benches search the EMF (at most 5 transients, 0.5 % of the pin amplitude) and judge
settling on two successive 100-cycle means of I_out, VS1, VS2 (1 mV) and VRECT/VS1 (0.2 %). The
current alone is not enough, because the split between VS1 and VS2 settles later. With both
started 50 mV low (first-cut schematic, copy `rect_settle.sp`) the time constant of VS1 is 118 /
41 / 73 cycles at tt / ss_cold / ff_hot, and VS2 is within 1 mV after 269 / 348 / 204 cycles.

Benches that judge a settled state start from committed starting states (`benches/states/`,
written by `make states`, `tupwell/states.py`). The node list is read from the cells, so a changed
block needs only `make states` again, and `tests/test_states.py` fails while the committed states
do not match the cells. Each state is a settling run of the whole IP at the benches' 40 ps step
(rectifier extracted), 30 us from rest and then up to three 12 us runs from its own end, until the
1-us means over the last 3 us move by at most the state's tolerance on VRECT and 5 mV on every
node. A deck picks its corner's block by `$temp` and ends in an error when none matches. The
states are heavy clamp at the clamp point's EMF with EN high and EN low, light clamp at the design
point's EMF with EN low (limiter_loop) and delivering at the design point's EMF (rf_step).

An 80 ps largest step was compared with 40 ps on rf_step at tt with the second-cut limiter
(`make step-compare`). VOUT's peak read 2.4955 against 2.4845 V and the final window's
peak-to-peak 38.9 against 33.8 mV, in 192 against 378 s. The 5 mV difference is half the 10 mV row,
so no bench uses 80 ps. A 40 ps run started from an 80 ps state moved VRECT by 32 mV within 5 us,
which is why the states are made at 40 ps.

### 7.2 Design failures

**The second-cut limiter could not give limiter_loop a figure from its states.** At tt (`signoff
sim signoff/tupwell.toml limiter_loop --corner tt -j 1`, second-cut limiter) every case passed its
first step's drift check, but the half step's pre-step drift was 98-153 % of its excursion against
3 %, because the response recovered with a time constant of about 3 us and had not finished 6 us
after the step. Its heavy-clamp states also crept by +0.6 mV per 2 us after 66 us of runs (a slow
mode of about 70 us). The third-cut limiter's cases watch each response for 5 us (heavy clamp) and
8 us (light clamp).


**The clamp bench read the limiter while NG was still slewing.** The first clamp_1v8 at tt ended in
the bench's own 'not settled' error, the current moving 11.7 uA per 100 cycles (`signoff sim
signoff/tupwell.toml clamp_1v8 --corner tt`). The operating point held VRECT at 2.0 V, so the OTA
drove NG to its rail. `benches/load.inc` no longer sets VRECT by `.ic`, and the drift is -0.24 uA.

**The start-up counted a PG edge at t = 0.** At ss_cold the bench counted a crossing at 0.09 ns,
where PG and VRECT/2 are both zero. Crossings are now counted from 100 ns.

**Held outputs below PG's rise did not settle.** In the datasheet runs VOUT held at 1.2 and 1.35 V
ended in 'not settled' with PG low. At 1.2 V VRECT falls below PG's falling threshold, as designed.
At 1.35 V VRECT sits inside the hysteresis window, and why PG had not risen again was not looked
into. The held-output points now start at 1.45 V.

**The datasheet script refused a repeated name.** It stopped on m_edge, which the 0.7 V burst run
prints once per crossing, and now refuses a repeated name only where a figure needs it. The
committed plots come from a later `make datasheet DS_JOBS=2` with every run fresh.

### 7.3 Crossings

`make crossings` runs each block's shortest bench at the four crossings beyond the three corners
and the rectifier alone at ff_hot with VRECT held at 1.2 V. On the merged design (schematic) it made
21 runs, none failed and no figure missed, in 29 s with two runs at once, so no crossing row was
added. The idle drain at ff_hot with high passives is 541.8 nA, and at ss_cold with low passives
the hysteresis is 90.43 mV against 105.5 mV with high passives.

### 7.4 CI time

The CI run at commit c614ae9 took 1706 s (28.4 min) of wall time on 8 cores, with two datasheet
simulations sharing the machine. The long poles are the whole-IP transients (startup, overdrive and
limiter_loop, about 12-17 min each at a corner), then the faults (428 s, since fault 2 reruns the
model bench at three corners). limiter_loop is one 56 us run, about 13 min a corner alone.
