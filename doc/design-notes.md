# Tupwell design notes

All runs: ngspice-45, one thread. Each figure names its run and whether it comes from the
**schematic**, the **extracted** rectifier (`layout/rectifier.py`, capacitance extraction by
signoff, other blocks as schematics) or the loss **model** (`tupwell/model.py`). `build/` paths were
scratch copies. Sign-off figures are the CI run's that README.md names; git keeps the history.

## 1 Rectifier

### 1.1 Design

`cells/rectifier.spice` stacks three cross-coupled stages (`cells/rect_stage.spice`) of
nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um: stage 1 DC-coupled to RFP/RFN (VSS to VS1), stages
2 and 3 fed through C_c (VS1 to VS2, VS2 to VRECT). Each NMOS pair has its own p-well (body on the
lower rail) over a deep n-well on VRECT, so no body effect; each PMOS body is on the upper rail.

- W_p/W_n = 3: at 1.0 V pin amplitude a stage conducts from ~30 to 150 deg, gate drive weighted near
  0.8 V, where equal on-resistance needs 2.98 / 3.87 / 2.50 at tt / ss_cold / ff_hot (`make tables`,
  `python3 -m tupwell.tables --corner C`, W = 8 um, V_SB = 0).
- W_n = 2 um: width sets the current, hardly the efficiency. The first-cut sweep (schematic, ideal
  1.0 V floating drive, VRECT held at 1.5 V, tt, copies of `benches/rect_dev.sp` under
  `build/rect/sweep/`) gave 19.26 / 41.10 / 62.07 uA at 53.34 / 53.77 / 53.93 % for 1 / 2 / 3 um;
  2 um keeps margin over the plan's 30 uA. At 1.8 V amplitude, VRECT held at 2.0 V: 254.2 / 247.2 /
  248.5 uA (tt / ss_cold / ff_hot, copy `rect_dev_clamp.sp`), gate-drain at most 1.80 V, the rating.
- C_h 2.1 pF (32 x 32 um cap_mim_m3_1) a stage; C_c 3.0 pF (38.7 x 38.7 um) for kappa >= 0.975
  with C_side ~44 fF (CI run: kappa_min 0.988 at tt, extracted); MIM ~9100 um2 in all.
- L-match (`benches/source.inc`) from the input admittance at tt (4361 ohm parallel 56.9 fF,
  first-cut rect_dev), Q_L = 20: Q = 7.358, 50.62 nH a side, 236.5 fF across the pins. At fixed EMF
  the pin amplitude moves +3.0 / -2.2 % at ss_cold / ff_hot, so every load bench searches its EMF.
- While BV is low, from rest at the clamp point's EMF, VRECT reaches 3.39 / 3.56 / 3.19 V (tt /
  ss_cold / ff_hot) for ~4 us and the devices see up to 2.11 / 2.17 / 2.07 V (overdrive, extracted):
  lvt-overvoltage in `signoff/pending`, held by no row, set by the back-up path and BV's rise.

### 1.2 Design failures

- **Floating drive cancelled itself.** The first rect_dev run (`python3 -m tupwell.spice tt
  benches/rect_dev.sp cells/rect_stage.spice cells/rectifier.spice --out build/rect/dev_tt`)
  printed a stage-1 amplitude of 0: the second half-source's node order already inverts it, so its
  minus sign cancelled the drive. Both halves now carry the same sign.
- **Stack read before it settled.** At 360 cycles the same bench showed VS1 drifting -1.2 mV over
  100 cycles (limit 1 mV), C_h settling with ~120 cycles at tt (7.1). Now 800 cycles (-0.003 mV).
- **Per-cycle means by sample count were biased.** Binned i(VR) never settled to 0.1 uA, the partial
  sample at each cycle edge carrying a current spike. Means are integrated to exact cycle edges.

## 2 Rectifier layout and extraction

### 2.1 Design

`layout/rectifier.py` (gdstk, `make gds`) draws the stages in 60 um bands, stage 1 at the bottom:
C_h lowest (bottom plate on the lower rail), the NMOS pair's p-well in a deep n-well with ring and
taps on VRECT, the PMOS pair in an n-well on the upper rail 4.6 um away; the C_c left and right,
bottom plates merged into the RFP and RFN met3 buses. Mirror-symmetric about x = 0, each pair
point-symmetric (X and Y need no crossing): 160.7 x 192.7 um (30953 um2), `doc/rectifier_layout.png`
by `make layout-png`. Wells, printed by `make gds`: p-well 5.00 x 5.41 um (27.05 um2), deep n-well
with ring 9.00 x 9.41 um (84.69 um2), PMOS n-well 5.00 x 9.31 um (46.55 um2).

- Magic's extraction holds no well junction; the parent `cells/tupwell.spice` carries them in both
  runs (R11): p-well to deep n-well as capacitances at bias (`python3 -m tupwell.spice CORNER
  layout/well_cap.sp`: 12.4 / 13.5 / 15.1 fF, stages 1 / 2 / 3, tt), other wells as ps2dn diodes.
- `signoff extract signoff/rectifier.toml rectifier`: 13.48 fF of wiring on each of X2, Y2, X3, Y3,
  75.57 fF on each pin (mostly C_c bottom plates and buses), plus 129.0 fF between each C_c's
  plates, the MIM overlap counted again (+0.1 % kappa, left as signoff gives it).
- Extraction lowers the stack ratio and kappa slightly: at tt 2.933 to 2.899, kappa_min 0.9922 to
  0.9880 (`signoff sim signoff/tupwell.toml load_1v0 --corner C`, schematic / extracted, limiter and
  monitor as when the rectifier was drawn). Alone (`signoff run signoff/rectifier.toml`, rect_dc,
  extracted, VRECT held at 1.5 V): 43.42 / 36.99 / 45.65 uA, stack ratio 2.897 / 2.895 / 2.896 (tt /
  ss_cold / ff_hot). DRC is clean in the kit's KLayout deck and in Magic; LVS matches.

### 2.2 Design failures

- **The kit's pw2dn diode stalled the transient.** The first load_1v0 at tt with
  `sky130_fd_pr__model__parasitic__diode_pw2dn` junctions did not finish its first transient in
  10 minutes (`signoff sim signoff/tupwell.toml load_1v0 --corner tt`): stage 3's junction at 0.5 V
  took 20 ns from 2,927 to 23,857 Newton iterations. The junctions, reverse biased in every state,
  are capacitances at bias, fA leakage left out (`signoff/pending`, well-diodes-pw2dn).
- **Via1 at the ring corner was under-enclosed.** The first `signoff run signoff/rectifier.toml
  --only drc,lvs` failed DRC (six KLayout via.5a, twelve Magic items) at the VRECT feeds, the via on
  the corner of the ring's 0.29 um met1. A 0.32 um met1 pad clears both decks.

### 2.3 Planted faults in the layout

Fault 1 (stage 3's NMOS body on VSS) passes DRC and LVS with an extracted stack ratio of 2.244 /
2.144 / 2.396 at tt / ss_cold / ff_hot (load_1v0, patched scratch copy); fault 3 (VS1 label off its
metal) fails LVS. The CI run at commit c614ae9 caught all three planted faults.

## 3 Limiter

### 3.1 Design (third cut)

`cells/limiter.spice`: a proportional-integral loop around an nfet_g5v0d10v5 shunt (W/L = 200/1).
Sense stack: nine natives (W = 8 um, L = 2.5 um, ~30 nA at 1.5 V, tt) tapped at the fifth node, the
upper four 1.2 times wide: tap 0.370 / 0.367 / 0.374 of VRECT at 1.8 V (tt / ss_cold / ff_hot),
knee near 1.8 V; a MIM divider in the same ratio makes the tap follow VRECT at loop frequencies.

- Proportional path: CF = 3 pF from VRECT to the shunt's gate NG, nothing from NG to VSS. NG follows
  ~0.8 of every change of VRECT, so the shunt answers an RF rise, and lets go after a fall, at once.
  Crossover a gm_sh / C_VRECT (a ~0.8), far above the integral zero k gm_ota / CF; phase margin
  close to 90 deg less the rectifier's and switch's parasitic poles.
- Integral path: a symmetric OTA, native input pair (Vgs 0.1-0.3 V), PMOS diode loads, 1:1 copies
  of both branches to NG (NG swings VSS to near VRECT). The native sink copy XN1/XN2 works from
  ~1.15 V at ss_cold; a standing sink XPD (~I_U/4) holds NG low where the pair has no drain voltage
  (below ~1.4 V at ss_cold). Its tail:

| part | devices | current | purpose |
|---|---|---|---|
| base | XT1 from VBN | I_U (~20 nA) | the whole tail at idle |
| replica | XR, 1/100 of the shunt | I_sh/100 | gm_ota and the integral zero follow the shunt current as the crossover does, so the margin holds from light clamp to the clamp row's current |
| up boost | XP1C, XN2C, XBD, XBO, XRB | 4 (I1 - 1.25 I2)+, degenerated by ~21 kohm | NG driven up at uA once VRECT is ~0.1 V past the knee; zero at balance at every corner |
| down boost | XO1B, XN1D, XP2C, XN1C, XSW2, XR2 | I_sh/25 while I2 > 2 I1 | a shunt left on after a fall is pulled off at a rate that follows its own current; nothing at idle |

- While BV is low XBP1/XBP2 turn every copy off, XBN and the native XBNN hold NG at VSS (bvb skewed,
  3.2), and the back-up stack (PMOS, NMOS and mirror diodes, 40 times into XSB) holds VRECT.
- Release: a second native pair (XD1, XD2) compares the tap with VREF. Its load is a PMOS current
  source of 0.3 of its tail (I_U/2 and a 1/476 replica of the shunt), which needs ~0.1 V, so it
  works from VRECT ~1.05 V, where the OTA's diode loads have long lost their headroom. Once VRECT
  is ~75 mV under the knee its output, squared by two long-channel inverters, turns on XRS, which
  lets NG down through a 1/570 replica of the shunt and a 4 I_U sink. `make limiter-release`
  (`benches/sweeps/limiter_release.sp`, schematic, three corners) starts NG at 0.95 and 1.25 V with
  VRECT held at 1.05-1.65 V: 20 us later at most 1.40 uA is drawn at every point, the three
  blocks' own bias, where up to 148 uA flowed at 2 us. At ss_cold from 1.25 V with VRECT at 1.05
  and 1.1 V the shunt's first pull stopped the reference (BV low), and XBN held NG instead.
- `make limiter-dev` (`python3 -m tupwell.limiter_sweep`), a design aid: knee table, back-up and
  `benches/sweeps/limiter_events.sp` (limiter, pg_ref, pg_comp and switch on a Thevenin stand-in:
  2.6 V, 25 kohm at the design point's EMF, 3.6 V, 6 kohm at the clamp point's), seconds a case.

The CI run that README.md names (rectifier extracted) gives limiter_pm 57.05-66.55 deg over the
corners (lowest case), the knee at 1.707-1.807 V (30 samples at tt 1.768-1.840 V), rf_step's highest
VOUT 1.876-1.905 V, overdrive's final-window peak-to-peak 0.7066-1.145 mV and start-up's highest
VOUT 1.788-1.923 V. After the clamp's held output is let go, VOUT reads 1.768-1.771 V over the
corners and 1.734-1.794 V over 6 samples at tt 15-17 us later with PG high, and at most 1.821 V.
Its drain at 1.5 V is 508.6 nA at tt, over the plan's 300 nA aim (the 600 nA row holds), mostly
the sense stack. The design runs before it (`signoff sim
signoff/tupwell.toml limiter_loop --corner C -j 3`) gave lowest cases of 70.0 / 69.9 / 65.8 deg
(tt / ss_cold / ff_hot, heavy clamp), overshoots below 0.025, light clamp overdamped; from the
states made again for the final cells (commit df9c3fe, ff_hot's delivering state once more) they
gave 62.5 / 66.5 / 57.9 deg, heavy clamp with EN high, overshoot 0.067 / 0.036 / 0.106.

### 3.2 Design failures (third cut)

Stand-in (schematic): `make limiter-dev`, `python3 -m tupwell.spice CORNER DECK CELLS` on copies of
limiter_events.sp. Whole IP (extracted): `signoff sim signoff/tupwell.toml BENCH --corner C -j 1`.

- **A capacitor from NG to VSS slowed the answer to an RF rise.** Stand-in, 1 us rise to the clamp
  point's EMF: VOUT 2.039 V (tt), 2.100 V (ff_hot) with CC = 1.5 pF beside CF = 2 pF (a ~0.5);
  1.940 / 1.897 / 1.988 V (tt / ss_cold / ff_hot) without CC (a ~0.8). CC was removed.
- **The up boost conducted at balance.** With equal copies of I1 and I2 its diode sat at
  0.53-0.74 V while regulating (stand-in, tt). The I2 copy is now 1.25 times wide.
- **The shunt stayed on through the soft start at ss_cold.** Stand-in start-up: the up boost drove
  NG to 0.97 V as BV rose, then NG fell at ~20 mV/us, the shunt drawing below the knee (fix: the
  down boost).
- **CF lifted NG in a start-up's first microsecond.** At VRECT ~0.9 V (ss_cold, stand-in) NG reached
  0.86 V before the 5 V XBN could hold it; the native XBNN holds it from ~0.2 V.
- **The start-up missed function at ss_cold.** Whole-IP startup: vout_v 0.892 V (1.677 / 1.786 V at
  tt / ff_hot); with VRECT near the knee, SG took ~4 us longer to fall by |V_TH| than at the second
  cut's 2.3-2.4 V. The load switch's fast start (4.1) gave 1.750 V (1.764 / 1.808 V at tt / ff_hot).
- **The OTA latched the shunt on at 1.3 V.** `signoff sim signoff/tupwell.toml limiter_knee --corner
  ss_cold` (30 samples) failed 5: with no drain voltage on the pair the copies' mismatch set NG, and
  the 5 V sink mirror needed ~1.65 V. A native sink mirror left 1, XPD none (knee 1.757-1.838 V).
- **The tap remembered the overdrive; the clamp states crept.** The first third-cut `make states`
  (tt, ss_cold) crept +0.3 to +1.3 mV per 2 us after 54 us (limit 0.3 mV): the divider kept the
  ratio from ~3.4 V, slowly corrected by W = 1, L = 10 natives (~2.5 nA). W = 8, L = 2.5 left 0.00 /
  0.72 mV (tt / ss_cold, stand-in) for ~85 nA more drain (idle_1v5 427.9 against 342.9 nA, tt).
- **With the bias-valid window merged, the shunt held VRECT at 1.0 V in the start-up at ss_cold.**
  The CI run at commit 82cb41f ended startup at ss_cold in its own error. On the stand-in BV sat at
  ~0.45 V below VRECT ~1.1 V, which the limiter's inverter read as high, so CF lifted NG to 0.90 V.
  bvb's inverter is now skewed ~600:1 to its PMOS: PG rose at 8.79 us, one edge, vout_v 1.721 V
  (`signoff sim signoff/tupwell.toml startup --corner ss_cold -j 1`, extracted rectifier).

- **A shunt left on below the knee stayed on after the clamp's held output was let go.**
  `signoff sim signoff/tupwell.toml clamp_release --corner tt --samples 6` (commit 42dbf4c,
  extracted): sample 6 held VRECT at 1.737 V, fell to 1.220 V after the release, PG fell and VOUT
  read 0.584 V 15 us later. With the shunt's replica in the OTA's tail (~17 uA while the output is
  held) the pair had no drain voltage below ~1.65 V, I1 = I2 and NG stayed where it was. On the
  stand-in (the same release, 30 samples a corner, a scratch configuration) 1 of 30 failed at tt
  and 2 at ss_cold; in the failing one pm1, pm2 and nt lay within 25 mV of each other and NG stayed
  near 0.95 V. Fix: the release (3.1).
  Tried on the way: a bare switch on NG (VRECT then overshot to 2.29 V at ss_cold), a 1/50
  replica (2.08 V), XRS driven by the pair's output itself (~20 nA leak at ff_hot, light clamp
  16 mV high) and short-channel inverters (their crowbar current moved the knee table's 1 uA point
  at ff_hot by 100 mV). On the stand-in no sample of 90 fails, VRECT's highest value after the
  release 1.84-1.88 V. The project's mismatch rows run 6 samples at tt, where the case was found;
  ss_cold was as tight on the stand-in (2 of 30 before the release) and has no samples in CI.

### 3.3 Earlier cuts

First and second cuts: an OTA with 5 pF on NG, CF = 1 pF, a 5 V NMOS pair.

- **The knee read wrong.** A 0.1 V/ms ramp (`python3 -m tupwell.spice CORNER
  benches/sweeps/limiter_sweep.sp CELL`) put it at 1.924 V at tt (NG's time constant is ms; now
  2 V/s). Sized for a 0.73 V stand-in it fell near 1.70 V with pg_ref's 0.65 V: nine natives fix it.
- **The back-up stack was too soft.** Three 5 V diodes on VSS bodies missed 400 uA by 4.0 V at tt;
  PMOS diode, NMOS diode on its own source and mirror diode, 40 times, reach it at 3.77 V.
- **The loop rang, overshot and lost margin.** With a capacitor on NG alone VRECT rang at ~20 us at
  tt (whole IP), the rectifier a second integrator: CF added a proportional path. Start-up VOUT
  reached 2.19 / 2.32 V (tt / ss_cold, `signoff sim signoff/tupwell.toml startup`), NG slewing at
  ~7 mV/us; the adaptive tail that fixed it left limiter_loop 42.1 deg at ff_hot (CI run at commit
  bedc962), pulling the integral zero up, and overdrive_vrect_pp 20.26 mV at ss_cold.

## 4 Monitor (pg_ref, pg_comp and load_switch)

### 4.1 Design

- pg_ref: a weak-inversion beta multiplier (K = 4) over res_high_po sets I_U (idle_1v5: 19.5 nA,
  tt); mirror W/L = 35/3.5 and VBN diode MA of two by two W/L = 2/4 units, their mismatch setting
  I_U's spread (4.2). VREF (~0.65 V): threshold difference of an nfet_g5v0d10v5 and a native
  nfet_05v0_nvt at I_U. A native follower from VRECT into VBN starts the loop from ~0.9 V at
  ss_cold; a replica over an equal resistor tells when it passes half its nominal current; the
  native leak ML at L = 16 lets the start-up go in every sample. 50 fF guards hold SU and N.
- BV, a window on VBN, MA's current (exponential in VBN) against the mirror's (~linear through RB):
  the lag detector (half mirror copy against an MA copy) reads low once MA carries half the mirror's
  current, the overdrive detector (full copy against half-width MA) high while it carries less than
  twice (~3 I_U settled); ~20 nA for both. BV = NOR(SU, NL, NOB); the start-up enable SU is released
  when the loop runs and VBN has caught up. The start-up is bounded: the follower gives ~I_U at
  VRECT = 3.3 V, and a ~600 nA pull sized with the mirror's gate area brings it down within ~2 us.
- pg_comp (third cut, for the brown-out of design-review F10) divides VRECT by 35 res_high_po
  segments, 19 over the tap over an n-well on VRECT, 16 under it over substrate, so each segment's
  own capacitance (~120 fF) pulls on the tap from both sides and the tap follows a fast fall. A 5 V
  NMOS pair (W/L = 40/1) on a 12 I_U tail and a PMOS mirror (four W/L = 4/2 units a side) form a
  five-transistor OTA; the VREF device pulls its output O1 down with the whole tail once VDIV is
  below VREF. PG = O1 AND BV. While PG is high the top segment is shorted (k = 16/34, not 16/35) and
  a half-size MI3 joins the VDIV side, m ln 1.5 ~ 24 mV at once, as the switched divider alone is
  as slow as its RC (4.2). VRECT_rise = 35 (VREF + V_os)/16, VRECT_fall = 34 (VREF - 24 mV +
  V_os)/16; with no latch delay the hysteresis hardly moves with the slope.
- load_switch: a pfet_g5v0d10v5 switch driven by NAND(PG, EN); pull-down three long NMOS in series,
  0.67 pF from the gate SG to VOUT ramping VOUT at ~0.15 V/us (~15 uA into 100 pF). Fast start: a
  W = 2 um copy of the switch against a weak NMOS reads whether SG is still above threshold, and
  while it is, with PG and EN high, three series NMOS (gates EN, PG, fq from SG down) pull SG down
  at uA (3.2). No static current.

Monitor figures, `signoff sim signoff/tupwell.toml BENCH --corner C -j 1` (schematic): pg_ramp is
the third cut at commit c8e515d (in brackets the range over the 30 fixed-seed mismatch samples),
ref_start pg_ref's larger mirror at commit 4a9e40d.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pg_ramp rise_v | 1.4326 V (1.401-1.456) | 1.4289 V (1.398-1.451) | 1.4417 V (1.412-1.465) |
| pg_ramp fall_v | 1.3359 V (1.308-1.367) | 1.3374 V (1.301-1.359) | 1.3497 V (1.310-1.372) |
| pg_ramp hyst_v | 96.7 mV (84.9-97.6) | 91.5 mV (87.9-103.8) | 92.1 mV (89.4-102.6) |
| ref_start iref_na | 17.50 nA | 14.55 nA | 23.01 nA |
| ref_start pg_max_v | 3.5 mV | 7.7 mV | 1.7 mV |

The third cut's rise comes within 5 mV of pg_rise's 1.47 V in one ff_hot sample; its ref_start
pg_max_v at ss_cold read 13.5 mV (schematic). pg_ramp over 300 samples and `make monitor-sweep`
were run with the second cut only. In CI pg_hyst_mismatch and pg_fall_mismatch run at every corner
and pg_rise_mismatch_corners at ss_cold and ff_hot (30 samples each); the widest hysteresis and
lowest fall lie at ss_cold, the highest rise at ff_hot (README.md). The 12 I_U tail (~240 nA) and divider (~58 nA at 1.5 V) bring
idle_1v5 at tt to 505.4 nA (commit c8e515d), against drain_1v5's 600 nA (second cut: 421.8 nA).

The brown-out bench (`benches/brownout.sp`) starts from the corner's delivering state at the design
point's EMF (VOUT on 75 kohm, 100 pF) and takes the load to 15 kohm for 20 us from 5 us. The third
cut's run is `signoff sim signoff/tupwell.toml brownout --corner C -j 1` (extracted rectifier) at
commit `b695286`; the second cut's tt column is the same bench at commit e54bf17.

| figure | tt, second cut | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pg_high_below_us (<= 1 us) | 15.74 us | 0.999 us | **2.805** us | 0.510 us |
| pg_fall_us, from the step | 17.89 us | 3.142 us | 5.066 us | 2.464 us |
| vrect_pg_fall_v | 0.876 V | 1.053 V | 0.900 V | 1.108 V |
| vrect_low_v | 0.810 V | 0.741 V | 0.722 V | 1.060 V |
| vout_min_v, final window (>= 1.2 V) | 1.791 V | 1.760 V | 1.760 V | 1.755 V |

### 4.2 Design failures

- **The fourth cut lengthened the overvoltage of a start from rest.** pg_comp's fourth cut, the
  named NMOS pair with a cross-coupled PMOS load (diode two W/L = 3/3 units, cross device three
  2.8/3 units a side, beta = 1.4, 69 mV static hysteresis), with a tail filter (VBT from VBN
  through ~9 MOhm and 0.2 pF, shorted onto VBN by a native while BV is low), 0.1 pF on D1 and a
  native PG pull-down on X, was on main from commit 288ee20 to 38f1b1a, and its CI run at commit
  af744d0 was green. It met every pg_comp row and took brownout_pg_below at ss_cold from 2.632 to
  2.367 us, but in overdrive the rectifier's 1.8 V devices stayed above 1.95 V before BV's rise for
  2.79 / 3.47 / 2.18 us (tt / ss_cold / ff_hot) against 2.45 / 3.05 / 1.91 us with the third cut
  (CI run at commit 8f83ae0), 14 % longer; the peak was unchanged. Cause: while BV is low the
  bypass puts the filter's chain and its 0.2 pF on VBN, which rises more slowly, and BV first rose
  at 3.33 us at tt. ref_step (`python3 -m tupwell.spice tt benches/sweeps/ref_step.sp
  cells/pg_ref.spice CELL cells/limiter.spice`, schematic) reads BV's rise at 3.787 us against
  3.450 us with the third cut. A cut that makes a listed figure more than a tenth worse fails, so
  the fourth cut was undone and stands as the named comparator's first attempt (pending
  pg-comp-structure). Its earlier CI run at commit 682b2ad had failed limiter_pm at ss_cold and
  planted fault 1 there; its design runs and failures are in section 4.2 of these notes at
  commit 38f1b1a.
- **A filter fed from VBN pulled VBN down in a start.** The second attempt: the fourth cut without
  the bypass, with 6 of the tail's 12 units on VBN and 6 on VBT (scratch cells; ref_step and
  ref_start as above, overdrive `signoff sim signoff/tupwell.toml overdrive --corner C -j 1`,
  extracted rectifier). ref_step at tt: BV rose at 3.540 us (third cut 3.450 us), but then the
  chain drew CF's charge from VBN, ~30 nA for VBT 0.3 V behind against I_U ~20 nA: the reference
  current fell from 25 to 4.3 nA by 7.25 us and BV fell again. In overdrive the 1.8 V devices
  stayed above 1.95 V for 10.03 / 14.17 / 1.98 us (tt / ss_cold / ff_hot), BV's last rise at
  10.6 / 14.8 / 2.5 us. With the whole tail on VBT and no bypass, ref_start put PG at 1.19 V at tt
  and ff_hot: the tail was off when BV rose. Not kept.
- **A filter fed from a replica of VBN lost the brown-out.** The third attempt (fifth cut, commit
  e99f193 on the branch pg-split): 6 tail units on VBN and 6 on VBT, the chain fed from VBR, a
  replica of VBN (a unit on VBN into a PMOS mirror and back into a unit diode, 2 I_U), no bypass.
  ref_step at tt: BV rose at 3.398 us and the reference current stayed above 20.1 nA. overdrive
  (extracted rectifier, design runs): above 1.95 V for 2.40 / 3.00 / 1.86 us, overdrive_lvt_bv
  2.132 / 2.190 / 2.093 V, every other row met. brownout (`signoff sim signoff/tupwell.toml
  brownout --corner C -j 1`, from delivering states made for the cell from rest): 0.969 / 3.238 /
  0.510 us against 0.925 / 2.632 / 0.467 us with the third cut, 23 % worse at ss_cold. Cause: the
  chain from VBN to the held VBT had also held VBN, and with it VREF, up while VRECT fell; fed from
  the replica, VBN sagged to 0.673 V 2 us into pg_slope's fall at tt against 0.686 V, VREF 6 mV
  lower, and PG fell at VRECT = 0.893 V against 0.946 V in the second attempt (`make
  monitor-slope`'s deck, tt). idle_1v5 read 559.4 nA. Not kept.

pg_comp, third cut: `make monitor-slope` (`benches/sweeps/pg_slope.sp`: pg_ref, pg_comp and
load_switch, VRECT down at 0.3 V/us from 1.78 V after a dip to 1.5 V, schematic, tt; variants in
`build/dev/`), pg_ramp (`signoff sim signoff/tupwell.toml BENCH --corner tt -j 1`, schematic).

- **PG said good through a brown-out (F10).** brownout at tt, second cut (commit e54bf17, extracted
  rectifier): PG high 15.7 us with VRECT below 1.2 V. In pg_slope the tap lagged k VRECT by 202 mV
  (27 segments, ~3.3 pF to substrate along 21 MOhm, ~4 us) and the latch slewed a PMOS Vsg on
  ~0.2 pF. With the upper divider over an n-well on VRECT the tap stays within 4 mV of k VRECT.
- **A push-pull output and a slope boost on the latch still decided at 0.4 V.** pg_slope, divider
  mended: PG fell at 0.399 V. The latch's leaving side took ~2 us to slew, and the 0.5 pF boost
  pulled the common source (50-90 mV above VSS at the trip) below VSS. The OTA replaced the latch.
- **A falling threshold near 1.25 V left the OTA no headroom.** pg_slope: O1 moved only near 1.1 V,
  the mirror's pfet (|V_TH| ~0.9-1.0 V) and the NAND subthreshold; PG had not fallen at 0.7 V. Rise
  1.43 V, fall 1.34 V, mirror units at W/L = 2, NAND PMOS at 4, 12 I_U: PG fell 0.88 us after 1.2 V.
- **A guard capacitor on PGB dragged PGB below VSS.** The 50 fF from VRECT that held PGB on a fast
  rise pulled it to -0.3 V in the fall (pg_slope). The guard sits on the mirror's gate D1.
- **The switched divider alone gave 19 mV of hysteresis.** pg_ramp at tt: rise 1.432 V, fall
  1.413 V (8.6-109 mV over 30 samples). The tap follows the switch only with the divider's RC
  (~10 us), and PG's own load dips VRECT ~35 mV just after PG rises. MI3 adds 24 mV at once.
- **VREF sags as VRECT falls.** pg_slope: VREF 0.655 to 0.626 V as VRECT fell 1.76 to 1.29 V,
  pg_ref's line sensitivity (its native follower's drain is VRECT), ~60 mV off the fall. Not mended.
- **The latch cuts.** The first cut's hysteresis was the latch's delay: 171 / 73 / 43 mV at 1 / 0.1
  / 0.01 V/ms at tt (slowed copies of pg_ramp, `python3 -m tupwell.spice tt DECK cells/pg_ref.spice
  cells/pg_comp.spice cells/load_switch.spice`). In the second cut's sizing (pg_ramp, 1 V/ms, tt)
  beta by narrow widths gave 8.5 mV of static hysteresis, PO at twice PD1 186 mV, an L = 0.5 um pair
  37 mV and 1/2 units a 56.8-130.2 mV spread.

pg_ref: `signoff sim signoff/tupwell.toml BENCH --corner C -j 1` (schematic monitor, extracted
rectifier), `benches/sweeps/ref_step.sp` (pg_ref, pg_comp, limiter, VRECT stepped 0 to 3.5 V through
2 kohm into 88 pF, `python3 -m tupwell.spice C DECK CELLS`), `benches/sweeps/overdrive_bv.sp`.

- **The bias-valid window held BV, or let it rise early.** A clamped start-up follower alone held BV
  7.5-12 us (fix: bounded pull, start-up handshake); a half-copy detector saw only the start-up's
  pull, ~10 us (fix: MA against the mirror); a window on the mirror alone let BV rise at Iref 3 nA
  (fix: the lag detector). Margins of 0.73:1 and 1.4:1 failed over mismatch (PG rising at 1.875 V,
  BV falling at 1.90 V): now 2:1 by width at L = 4. Release devices on the start-up enable alone
  latched it off (loop from 1.2 V at ss_cold); they are in series with N.
- **Early trials.** A self-cascode reference died, ran away or followed VRECT from 14 to 56 nA
  (`build/monitor/dev/core.sp`, tt): a beta multiplier replaced it. A 10/1 mirror raised I_U by 37 %
  (DIBL moved VREF 17 mV): back to L = 2. At ss_cold BV read high from 0.9 V, the loop starting near
  1.6 V (`build/monitor/dev/reft.sp`): a native follower now feeds VBN, N's leak stronger. The first
  ref_start at tt gave PG 1.21 V on a 100 ns step before any bias: 50 fF guards, pg_max_v 3.4 mV.
- **pg_ref did not start in one ff_hot sample.** Sample 15 of `signoff sim signoff/tupwell.toml
  ref_start --corner ff_hot --samples 30` kept BV low (229.6 nA): the follower and the mismatched
  native leak ML ate the detector's margin. ML at L = 16 (was 4): 14.8-31.6 nA over 30 samples.
- **The reference current fell below 10 nA over mismatch at ss_cold.** `signoff sim
  signoff/tupwell.toml ref_start --corner ss_cold --samples 30 -j 1` at commit 1b3b143 (schematic):
  7.64-22.09 nA, sample 18 below ref_startup's 10 nA. Each loop device's threshold moved by 2 mV (a
  scratch copy of ref_start's step run, ss_cold, schematic), weighted by the kit's mismatch:

| device | sigma(Vth) | dI/I per mV | share of sigma(I)/I, then | now |
|---|---|---|---|---|
| PA, mirror into MA | 1.90 mV (20/2), now 1.08 mV (35/3.5) | -3.97 % | 7.6 % | 4.3 % |
| PB, mirror diode | 1.90 mV, now 1.08 mV | +4.20 % | 7.9 % | 4.6 % |
| MA, VBN diode | 2.90 mV a unit | +3.49 %, now +0.88 % a unit | 10.1 % | 5.1 % |
| MB1..4 | 2.90 mV a unit | -0.36 % a unit | 2.1 % | 2.2 % |
| the bench's copy of VBN | 2.90 mV | -1.94 % | 5.6 % | 5.6 % |
| root sum of squares | | | 16.1 % | 10.1 % |

The PMOS pair's error reaches I_U one for one, doubled by the loop (I*RB = 45 mV < n*Ut = 56 mV);
K = 16 cut the sensitivities only to 3.1-3.2 and 2.7 %/mV, so the pairs got area. A 40/4 mirror
delayed BV to 8.32 us (from 4.27, ref_step, ss_cold), MSP's pull slewing four times the gate; the
fix is 35/3.5, MA two by two, MSP W = 40 (was 8). Runs at commit 4a9e40d, schematic (then:
1b3b143): ref_start over 30 samples, ref_step, VREF in the scratch copy of ref_start, the other rows
with the second-cut comparator. Every row that uses pg_ref is met at all corners and samples.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| ref_start iref_na, 30 samples (row ref_startup_mismatch) | 13.97-20.66 nA | 11.25-17.60 nA | 18.86-26.62 nA |
| ref_step bv_rise_us, then / now | 3.489 / 3.383 us | 4.267 / 4.036 us | 2.781 / 2.764 us |
| VREF at VRECT = 1.2 V, then / now | 647.75 / 647.94 mV | 643.67 / 644.69 mV | 653.64 / 652.76 mV |
| limiter_knee knee_v, 30 samples now | 1.7664-1.8358 V | 1.7661-1.8331 V | 1.6881-1.7421 V |
| idle_1v5 drain_na, then / now | 427.9 / 421.8 nA | - | - |

overdrive at ss_cold only (`signoff sim signoff/tupwell.toml overdrive --corner ss_cold -j 1`,
extracted rectifier): BV's first rise at 3.58 us (3.82 us at 1b3b143), VRECT still at its 3.66 V
peak, so the 1.8 V devices' 2.192 V stays (overdrive_lvt_bv, pending); every other row is met.

load_switch:

- **The soft start was too fast, then too slow.** 0.8 pF closed the switch in under 20 us, ~50 uA
  into 100 pF (pg_ramp, tt); 1.8 pF took VOUT ~50 us after PG (`signoff sim signoff/tupwell.toml
  startup`). 0.67 pF was kept.
- **A state would not settle on the fast start's floating node.** `make states` ended in an error:
  the ff_hot block of heavy_en_low was marked not settled after 66 us on the load switch's node FB
  alone (between XF2 and XF3, floating while EN is low: -8.7 mV over the last 3 us), VRECT's drift
  0.000 mV. With EN low the stack's lowest device was off and its inner nodes floated on leakage.
  The stack now runs EN, PG, fq from SG down, so with EN low and PG high both inner nodes sit on
  VSS through on devices (`cells/load_switch.spice`); the states are made again with it (7.1).

### 4.3 Open points

- ref-current-mismatch is closed: ref_startup_mismatch is met (13.97-20.66 / 11.25-17.60 /
  18.86-26.62 nA at tt / ss_cold / ff_hot, 30 samples, commit 4a9e40d, schematic).
- pg-threshold-rate is closed. The second cut's hysteresis was 88.6 / 42.9 / 26.2 mV at 1 / 0.1 /
  0.01 V/ms, two thirds of it the latch's delay, and at 10 V/ms PG fell at 1.166 V. The third cut
  (`make pg-rate`, tt, schematic, commit 4dfd16a): rise 1.454 / 1.431 / 1.429 / 1.427 V, fall
  1.309 / 1.343 / 1.341 / 1.348 V at 10 / 1 / 0.1 / 0.01 V/ms; only 10 V/ms moves them (+23 and
  -34 mV), and its fall stays above 1.2 V.
- brownout_pg_below is missed at ss_cold and met at tt and ff_hot: 0.925 / 2.632 / 0.466 us in the
  CI runs at commits 8f83ae0 and 8ee8116 (2.805 us at ss_cold in table 4.1, before the limiter's
  release). Below ~1.15 V the OTA's mirror and the NAND are subthreshold, so PG must fall before
  that; three attempts above, and three at the cross-coupled load (4.2). brownout_vout_min is met
  at every corner.
- PG high after the overdrive's drop (~8 us at ss_cold, second-cut limiter): held by the row
  overdrive_pg_below, met with the third-cut limiter.

## 5 Loss model and its bench

### 5.1 Model

`tupwell/model.py` follows "Design of a rectifier for radio-frequency power harvesting in CMOS
technology" (2010), chapter 3 "Model": each stage sees A cos(wt) differentially, X's and Y's DC
level solved for no DC into them. Device currents come from the kit's I-V tables, not the square
law: the stages run at 0.49-0.54 V, pair threshold 0.50-0.60 V, outside its validity. Balance:
I_o T = 2 dQ_d - 4 dQ_i - dQ_sb, forward and subthreshold charges integrated, the reverse charge the
thesis's triangle; kappa divides stages 2 and 3's drive. The IP model adds the other blocks at VRECT
and prints the resistive-switch ceiling, 67.70 / 55.75 / 41.24 % at 0.8 / 1.0 / 1.4 V. The bench
`model` (`benches/model/bench.py`) takes its parameters from block runs of signoff's netlist,
rectifier extracted (`signoff sim signoff/tupwell.toml model --corner C -j 1`):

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
at 0.8, 1.0 and 1.4 V; the CI run at commit c614ae9 gave 0.064-0.549 pp over the corners.

| corner | PCE at 0.8 V, model / extracted | at 1.0 V | at 1.4 V | pce_err_pp | run time |
|---|---|---|---|---|---|
| tt | 63.01 / 62.99 % | 53.61 / 53.55 % | 39.73 / 39.67 % | 0.064 | 1 min 57 s |
| ss_cold | 63.77 / 64.32 % | 53.60 / 53.55 % | 39.58 / 39.52 % | 0.549 | 2 min 13 s |
| ff_hot | 55.86 / 56.03 % | 51.72 / 51.79 % | 39.43 / 39.40 % | 0.173 | 2 min 15 s |

The model's current is 2-5 % low at every point (41.42 against 42.84 uA at 1.0 V, tt), its PCE
within 0.6 pp; the offset's cause was not looked into. At ff_hot the off pair's leakage costs
0.80 uW a stage at 1.0 V (model), hence 56 % at 0.8 V against the 67.7 % ceiling.

### 5.3 Design failures

- The first caps run ended in 'unknown parameter (stands)', the runner replacing the placeholder in
  the deck's comment too. Placeholders stand only in cards.
- Vectors made with `let` were lost when each `ac` replaced the plot; the deck loops with `foreach`.
- Y's capacitance came out negative, Y being driven at 180 deg. C_Y takes its drive's sign.
- PG was read after the end of the block run ('out of interval' at 130 us). It is read at 129 us.
- Nested bisections took the model 3 minutes; a bracketed secant and a cache of solved stages take
  2.2 s, same figures to four digits.
- Fault 2's first layout failed DRC (Magic capm.11): the RFN bus 1.30 um from stage 2's moved plate
  against 1.34 um. The patch draws that bus 0.1 um narrower.

### 5.4 Planted fault 2

Fault 2 ties both of stage 2's coupling capacitors to RFP; DRC and LVS pass, and the model, reading
C_c from each node's capacitances, misses it while the transistors lose stage 2's drive: pce_err_pp
69.69 / 67.68 / 69.15 at tt / ss_cold / ff_hot (patched scratch copy; extracted PCE at 0.8 V
-6.68 % at tt). The CI run at commit c614ae9 caught it.

### 5.5 Width for the stretch row

`make width` (`python3 -m tupwell.width`, model) scales each stage for 20 uA into 1.5 V from 0.8 V.

| corner | I_OUT at 0.8 V, W_n = 2 um | W_n for 20 uA | rectifier current at the clamp point |
|---|---|---|---|
| tt | 12.11 uA | 3.37 um | 279.4 to 463.8 uA |
| ss_cold | 8.84 uA | 4.65 um | 270.4 to 614.2 uA |
| ff_hot | 13.36 uA | 3.03 um | 273.4 to 409.6 uA |

W_n = 4.65 um (ss_cold) would meet it everywhere. A 4.7 um stage, drawn and extracted on the branch
rect-wide (commit b825e71), gave 23.67 / 29.96 / 32.56 uA (ss_cold / tt / ff_hot) but moves the
design and clamp points' EMFs and every whole-IP bench's state, and was not landed. The stretch row
stands in `signoff/pending` (stretch-iout_0v8), the CI run that README.md names giving
12.48 uA at tt.

## 6 Grounded-body stack and the model's sweeps

### 6.1 The grounded-body stack

`cells/rectifier_gnd.spice`, a comparison cell outside the IP: the same stack with every NMOS body
on VSS and no deep n-well. `make grounded` (`benches/grounded.sp`, rect_dc's set-up, tt, schematic
without wire loads): isolated 42.96 uA at 53.73 %, stack ratio 2.932, stages 0.512 / 0.494 /
0.494 V; grounded 26.78 uA at 51.49 %, 2.258, 0.664 / 0.572 / 0.263 V. By hand: 35.96 / 21.04 uA at
ss_cold, 45.70 / 32.05 uA at ff_hot (isolated / grounded). `python3 -m tupwell.vth --corner tt` puts
stage 2's grounded NMOS 97 mV and stage 3's 160 mV above the isolated 0.5472 V; the weak upper
stages set the one current: body effect costs current, not ceiling (the stack-ratio row, fault 1).

### 6.2 The model's sweeps

`make model-sweep` (`python3 -m tupwell.sweeps`, model, tt parameters from the extracted bench
runs) sweeps both stacks, the rectifier alone with VRECT held at 1.5 V unless said.

| sweep point | isolated current, PCE | grounded current, PCE |
|---|---|---|
| 0.7 V amplitude | 4.331 uA, 69.06 % | 0.955 uA, 43.64 % |
| 1.0 V amplitude | 41.974 uA, 54.03 % | 29.625 uA, 52.09 % |
| 1.8 V amplitude | 305.618 uA, 31.58 % | 278.904 uA, 31.28 % |
| 1.0 V, VRECT held at 2.0 V | 24.159 uA, 66.77 % | 17.539 uA, 63.34 % |
| 1.0 V, four stages | 51.198 uA, 41.08 % | no solution |

The model prices the grounded stack's loss of current at -29 % against the bench's -38 %, PCE
within 0.6 pp. The 9-point gap was not looked into; other corners were not run in the model.

### 6.3 Design failure

- **One deck for both stacks by `.if` stopped on the kit's models.** `.if (iso == 1)`, even
  `.if (1 == 0)`, stopped ngspice with 'Undefined parameter [crdlm2]' (`python3 -m tupwell.spice tt
  benches/grounded.sp ...`), the parameter pass apparently reaching model lines it leaves alone
  otherwise. The deck names the grounded stack; `make grounded` writes the isolated copy.

## 7 Benches, settling and CI time

### 7.1 Settling

Load benches search the EMF (at most 5 transients, 0.5 % of the pin amplitude) and judge two
successive 100-cycle means of I_out, VS1, VS2 (1 mV) and VRECT/VS1 (0.2 %), the VS1/VS2 split
settling last: from 50 mV low (first-cut schematic, copy `rect_settle.sp`) VS1's time constant is
118 / 41 / 73 cycles (tt / ss_cold / ff_hot), VS2 within 1 mV after 269 / 348 / 204.

Benches that judge a settled state start from committed states (`benches/states/`, `make states`,
`tupwell/states.py`), the node list read from the cells; `tests/test_states.py` fails while they do
not match. Each is a whole-IP run at the benches' 40 ps step (rectifier extracted), 30 us from rest
and up to three 12 us runs more, until the 1-us means over the last 3 us move by at most the state's
tolerance on VRECT and 5 mV on every node; a deck picks its corner by `$temp`. States: heavy
clamp (EN high, low) and light clamp (EN low) for limiter_loop, delivering for rf_step and brownout,
made again for pg_ref's larger mirror, pg_comp's third cut and the reordered fast start (4.2),
and again for the limiter's release (3.1).

`make step-compare` (rf_step, tt, second-cut limiter): an 80 ps step read VOUT's peak 2.4955
against 2.4845 V and the final window 38.9 against 33.8 mV (5 mV, half the 10 mV row), in 192
against 378 s; a 40 ps run from an 80 ps state moved VRECT 32 mV in 5 us. All use 40 ps.

### 7.2 Design failures

- **The second-cut limiter gave limiter_loop no figure.** At tt (`signoff sim signoff/tupwell.toml
  limiter_loop --corner tt -j 1`) the half step's pre-step drift was 98-153 % of its excursion
  (limit 3 %), a ~3 us recovery unfinished. The third cut's cases watch 5 us (heavy), 8 us (light).
- **The clamp bench read the limiter while NG still slewed.** The first clamp_1v8 at tt (`signoff
  sim signoff/tupwell.toml clamp_1v8 --corner tt`) ended 'not settled' (11.7 uA per 100 cycles): an
  `.ic` held VRECT at 2.0 V and the OTA drove NG to its rail. `benches/load.inc` dropped it.
- **The clamp bench's operating point left the reference unstarted at ss_cold.** The CI run at
  commit 1b3b143 ended clamp_1v8 at ss_cold 'not settled': gmin and source stepping failed and the
  transient op left VBN at 0.668 V (0.786 V settled). A `.nodeset` on VBN (0.72 V) and VRECT gives
  VBN 0.786 V and the row -1353 uA (`signoff sim signoff/tupwell.toml clamp_1v8 --corner ss_cold
  -j 1`, extracted rectifier); startup and ref_start judge the start-up with no hint.
- **brownout stopped on its own drift check at ff_hot.** From the regenerated delivering state
  (commit df9c3fe, `signoff sim signoff/tupwell.toml brownout --corner ff_hot -j 1`) VRECT dipped
  3.3 mV in the first 150 ns after the restart and recovered over ~3 us, so the 1-us means 1-2 and
  3-4 us read 1.33 mV apart (limit 1 mV); one more 12 us state run left 1.42 mV. The step moved
  from 4 to 5 us, as in rf_step, whose means 2-3 and 4-5 us read 0.46 mV from the same state.
- **load_0v8 ran out of time in a CI run.** At commit 740c2c0 the stretch row printed 'not
  measured': ngspice had not finished after the bench's 10 minutes (529 s in the run at b26ac04;
  a crossings run shared the machine at the start, likely the cause). Its budget is now 20 minutes.
- **clamp_release's highest VOUT read the hold.** Taken from the release on, it gave 1.998 V at tt
  (`signoff sim signoff/tupwell.toml clamp_release --corner tt`, extracted), the held 2.0 V as the
  hold opened. It is now read from VRECT's dip on (1.790 V in a run after the change).
- **The start-up counted a PG edge at t = 0.** At ss_cold a crossing at 0.09 ns, where PG and
  VRECT/2 are both zero. Crossings are counted from 100 ns.
- **Held outputs below PG's rise did not settle.** Datasheet runs with VOUT held at 1.2 and 1.35 V
  ended 'not settled', PG low: VRECT below PG's fall at 1.2 V, as designed; inside the hysteresis at
  1.35 V, where why PG had not risen was not looked into. Held points start at 1.45 V.
- **The datasheet script refused a repeated name** (m_edge, once per crossing in the 0.7 V burst
  run); it now refuses one only where a figure needs it. The committed plots come from a later `make
  datasheet DS_JOBS=2` with every run fresh.

### 7.3 Crossings

`make crossings` runs each block's shortest bench at the four crossings beyond the three corners
and the rectifier alone at ff_hot, VRECT held at 1.2 V. Run again on the cells of commit 740c2c0
(`python3 -m tupwell.crossings --jobs 1`, schematic): 21 runs, none failed, no figure missed. The
limiter's sense current at 1.52 V is 64.6 / 627.6 / 145.6 nA (ss_cold_rclow / ff_hot_rchigh /
tt_rchigh), its clamp current at 1.97 V 4.57-4.66 mA; PG's thresholds 1.425-1.441 V rise and
1.332-1.351 V fall, hysteresis 86.5-93.2 mV; the reference 15.6-21.0 nA. The limiter and idle
blocks were run again for the limiter's release (`python3 -m tupwell.crossings --jobs 2 --only
limiter idle`, cells of commit a38d702, schematic): 8 runs, none failed, no figure missed. The
limiter's sense current at 1.52 V is now 75.4 / 640.4 / 157.3 nA (ss_cold_rclow / ff_hot_rchigh /
tt_rchigh), its clamp current at 1.97 V 4.58-4.67 mA. The idle drain at 1.5 V is 460.5 / 576.9 nA
at tt_rchigh / tt_rclow and 1014 nA at ff_hot_rchigh, where no row judges it (drain_1v5 is a
typical-corner row). No crossing row was added.

### 7.4 CI time

The CI run that README.md names took 4063 s of wall time and 27,041 CPU seconds on 8 cores, both
configurations and limiter_loop's three decks side by side. The long poles are startup, limiter_loop
and overdrive (1322, 1141 and 1128 s at the slowest corner), then brownout (1087 s);
clamp_release's nine runs add 4632 s. README.md gives each deck's seconds.

### 7.5 Input impedance

`make impedance` (commit 4dfd16a, extracted rectifier, outside CI) gives R_in 10.9 / 4.27 kohm and
C_in 82.9 / 88.1 fF at 0.8 / 1.0 V (tt). The 1.0 V L-match (99.9 nH, 209 fF, Q_L = 20) reaches
35.3 % at 0.9 V but the 0.8 V match falls to 13.2 % at 1.2 V; datasheet section 6.4 has all points.
