# Tupwell design notes

Each design failure met, with its cause and fix and the run that showed it; the first-run tables
that the plan asks for (limiter knee at three corners, R2; monitor DC sweep at ss_cold, R4); the
sizing tables; the crossings. ngspice-45 with one thread, each run named beside its figures.
Figures are from the **schematic** unless a section or table says **extracted**: those come from
the rectifier drawn by `layout/rectifier.py` and extracted by signoff (capacitance only), with the
other blocks as schematics ("Rectifier layout and extraction" and later sections). The sections
written before the layout carried estimated wire loads in the rectifier's schematic; those were
removed when it was drawn, so its later schematic figures differ slightly. Scratch decks named
under `build/` were development copies, not kept in the repository. Figures of the loss model
(`tupwell/model.py`) are only in its own section, "Loss model", and say so.

## Whole IP and benches

All runs schematic (estimated wire loads), ngspice-45, one thread.

1. **Kit p-well/deep-n-well diode stalls the transient.** First load_1v0 at tt with the parent's
   well diodes as the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` did not finish its
   first transient in 10 minutes (`signoff sim signoff/tupwell.toml load_1v0 --corner tt`).
   Cause, found by removing one part at a time over 20 ns of the whole IP at tt: the p-well of
   stage 3 (VS2) to its deep n-well (VRECT), reverse-biased by only 0.5 V, took the run from
   2,927 to 23,857 Newton iterations (stage 1's and 2's, at 1.5 and 1.0 V, were fine). The
   same diode alone (area 192 um2, cathode at 1.5 V, 5 mV of ripple at 1.83 GHz on the anode
   through 100 ohm, 20 ns in 20 ps steps) aborted with 'timestep too small' at 0.5 V reverse
   bias, and took 15,193 Newton iterations at 1.0 V, against 2,177 at 1.5 V and 2,806 at 0.1 V. ngspice options (gear, reltol, abstol, gmin, chgtol, trtol, bypass, xmu) did not
   help. Fix: the three p-well junctions, reverse-biased in every state of the IP, are carried
   as their capacitance at the operating bias read from the same kit model (63/69/78 fF at
   tt); their fA leakage is left out; the deep n-well and n-well junctions to the substrate
   stay kit diodes (ps2dn). Listed in `signoff/pending` as `well-diodes-pw2dn`.

2. **Clamp bench read the limiter while its shunt gate was still slewing.** First clamp_1v8 at
   tt (`signoff sim signoff/tupwell.toml clamp_1v8 --corner tt`) ended in the bench's own error
   'not settled': I_out moved 11.7 uA per 100 cycles at -1.9 mA, VS2 1.06 mV. Cause: the
   operating point held VRECT at its `.ic` (VOUT's 2.0 V), so the OTA drove the shunt gate to its
   rail, and the OTA slews the gate at only ~8 mV/us. Fix: `benches/load.inc` no longer sets
   VRECT by `.ic`; the operating point then finds the limiter's own DC state with VOUT held
   (only the rectifier's hold caps and PG are set), and the RF adds a small step to it. After:
   drift -0.24 uA, VS1 -0.01 mV, VS2 -0.02 mV; iout -957 uA with VRECT 1.878 V at tt.
3. **Limiter loop rang with the real rectifier.** A 60 us run of the whole IP clamping at 1.8 V
   (tt, EN high, 75 kohm and 100 pF, limiter with CC = 5 pF only) showed VRECT ringing with a
   ~20 us period and a decay of about 0.35 a period (1-us means every 5 us: 1.772, 1.620, 1.927,
   1.886, 1.767, 1.847, 1.865, 1.817, 1.834, 1.848, 1.832, 1.834 V), i.e. far less damping than
   the limiter's own bench (R_P = 3 or 10 kohm) gave. Cause: near its open-circuit voltage the
   rectifier is closer to a current source, so VRECT is a second integrator beside the OTA's
   output. Fix: a 1 pF feed-forward capacitor CF from VRECT to the shunt gate, a proportional
   path with no DC effect (cell comment). Limiter alone after the fix (`python3 -m tupwell.spice
   CORNER benches/sweeps/limiter_step.sp cells/limiter.spice`): every step estimate 67.5 deg or
   more at the three corners (was 58.3 deg at worst).
4. **Soft start too slow for an RF start-up bench.** The first switch (C_M = 1.8 pF) ramped VOUT
   in ~50 us after PG, which at 915 MHz costs tens of minutes of simulation. Fix: C_M = 0.67 pF,
   VOUT ramps at ~0.15 V/us (~15 uA into 100 pF). Start-up at tt after the change: PG rises at
   7.8 us, one PG edge, VOUT 2.02-2.19 V in the final window (`signoff sim signoff/tupwell.toml
   startup`).
5. **Start-up counted a PG edge at t = 0.** At ss_cold the bench counted two PG crossings, the
   first at 0.09 ns, where PG and VRECT/2 are both zero. Fix: PG's crossings are counted from
   100 ns on.
6. **Open: VRECT overshoots during start-up.** VOUT's highest value in the start-up's final
   window is 2.19 V at tt, 2.32 V at ss_cold and 1.99 V at ff_hot (`signoff sim
   signoff/tupwell.toml startup`): VRECT passes the 1.82 V knee faster than the OTA's integral
   path slews the shunt gate (2 I_U into CC + CF), so it clamps only after ~100 us. The
   feed-forward capacitor did not change this (2.19 V at tt before and after). Listed in
   `signoff/pending` (startup_vout_max); candidates: a slew boost for the OTA that draws nothing
   at rest, or a stronger back-up path.
   After the first-cut review the adaptive tail took it to 2.118 V (tt) and 2.254 V (ss_cold),
   still open; see the limiter section, "After the first-cut review: the fast path", Open.

7. **limiter_loop lost its first run's figures.** In the CI run (`signoff run
   signoff/tupwell.toml`, `.ci/run` on a fresh clone) the tt run of limiter_loop measured both
   enable states (EN high: drift 0.9 mV, first dip 15.0 mV; EN low: drift -0.07 mV, first dip
   22.5 mV) and then failed on 'os_hi: no such variable'. Cause: the first run's results were
   vectors of its own transient plot, which the second transient replaced as the current plot.
   Fix: each run's figures are kept in the const plot.
8. **Open: limiter_loop does not settle at ss_cold and ff_hot.** The same CI run ended the
   bench in its own error at ss_cold (drift -3.3 mV over 2 us before the step) and ff_hot
   (1.6 mV) against the bench's 1 mV. Cause: the shunt gate starts from the typical corner's
   `.ic` (1.128 V; ss_cold needs ~1.16 V, ff_hot ~1.06 V) and the OTA's integral path closes
   that gap slowly (zero near 2e5 rad/s, slew ~7 mV/us). Listed in `signoff/pending`
   (limiter_pm).
   After the first-cut review the bench is one transient of 37 us; see the limiter section,
   "After the first-cut review: the fast path" (failures 6 and 7, figures, Open).

## Rectifier (rect_stage, rectifier, tables, source.inc): design notes, first cut

All runs below are schematic (estimated wire loads, no well diodes: those are the parent's),
ngspice-45 through `python3 -m tupwell.spice`, one thread. Run folders under build/rect/.

### Tables (`make tables`, i.e. `python3 -m tupwell.tables --corner tt`; same output with `--out build/rect/tables`)

L = 0.35 um, V_SB = 0, saturation at |V_DS| = 0.75 V, R_on = 1/g_ds at V_DS = 0
(symmetric +/- 5 mV difference). Same command with `--corner ss_cold` / `--corner ff_hot`
printed the corner rows quoted further down.

```
nfet_01v8_lvt  L = 0.35 um  W = 1 um  corner tt  V_SB = 0  (saturation at |V_DS| = 0.75 V; R_on = 1/g_ds at V_DS = 0)
 |VGS| V  ID/W uA/um  gm/ID 1/V  Ron*W ohm*um  Ron kohm
    0.30    0.002037      27.46      19040769 19040.769
    0.35    0.007795      26.77       5001523  5001.523
    0.40      0.0286      25.69       1382507  1382.507
    0.45     0.09874      24.28        415381   415.381
    0.50      0.3169      22.67        141168   141.168
    0.55      0.9308      20.51         56594    56.594
    0.60       2.405      17.43         27480    27.480
    0.65        5.27      13.99         15978    15.978
    0.70       9.809      10.97         10698    10.698
    0.75       15.98       8.66          7914     7.914
    0.80       23.58       6.99          6267     6.267
    0.85        32.4       5.78          5199     5.199
    0.90       42.26       4.89          4458     4.458
    0.95       53.03       4.22          3915     3.915
    1.00       64.58       3.69          3503     3.503

nfet_01v8_lvt  L = 0.35 um  W = 8 um  corner tt  V_SB = 0  (saturation at |V_DS| = 0.75 V; R_on = 1/g_ds at V_DS = 0)
 |VGS| V  ID/W uA/um  gm/ID 1/V  Ron*W ohm*um  Ron kohm
    0.30    0.003292      27.71      12325520  1540.690
    0.35     0.01272      26.92       3209691   401.211
    0.40     0.04687      25.70        885814   110.727
    0.45      0.1615      24.16        268491    33.561
    0.50      0.5131      22.34         93338    11.667
    0.55       1.469      19.78         38890     4.861
    0.60        3.63      16.36         19806     2.476
    0.65       7.526      12.88         12047     1.506
    0.70        13.3      10.01          8367     1.046
    0.75       20.74       7.89          6364     0.795
    0.80       29.58       6.38          5145     0.643
    0.85       39.55       5.30          4338     0.542
    0.90       50.47       4.49          3767     0.471
    0.95        62.2       3.88          3344     0.418
    1.00        74.6       3.41          3018     0.377

pfet_01v8_lvt  L = 0.35 um  W = 1 um  corner tt  V_SB = 0  (saturation at |V_DS| = 0.75 V; R_on = 1/g_ds at V_DS = 0)
 |VGS| V  ID/W uA/um  gm/ID 1/V  Ron*W ohm*um  Ron kohm
    0.30       0.526      13.05        288021   288.021
    0.35      0.9664      11.32        160979   160.979
    0.40       1.634       9.71        100681   100.681
    0.45       2.561       8.31         69045    69.045
    0.50       3.767       7.17         50787    50.787
    0.55       5.264       6.25         39344    39.344
    0.60        7.06       5.52         31673    31.673
    0.65       9.164       4.93         26248    26.248
    0.70       11.58       4.45         22245    22.245
    0.75       14.32       4.05         19192    19.192
    0.80       17.39       3.71         16800    16.800
    0.85       20.77       3.41         14887    14.887
    0.90       24.48       3.15         13329    13.329
    0.95       28.48       2.91         12042    12.042
    1.00       32.77       2.70         10968    10.968

pfet_01v8_lvt  L = 0.35 um  W = 8 um  corner tt  V_SB = 0  (saturation at |V_DS| = 0.75 V; R_on = 1/g_ds at V_DS = 0)
 |VGS| V  ID/W uA/um  gm/ID 1/V  Ron*W ohm*um  Ron kohm
    0.30      0.3256      15.19        549771    68.721
    0.35      0.6616      13.24        262140    32.768
    0.40       1.225      11.44        141126    17.641
    0.45       2.081       9.79         85481    10.685
    0.50       3.273       8.36         57230     7.154
    0.55        4.82       7.17         41409     5.176
    0.60       6.729       6.22         31744     3.968
    0.65       9.003       5.46         25396     3.175
    0.70       11.64       4.85         20980     2.622
    0.75       14.65       4.36         17764     2.220
    0.80       18.03       3.95         15336     1.917
    0.85       21.76       3.60         13450     1.681
    0.90       25.85       3.29         11951     1.494
    0.95       30.27       3.03         10738     1.342
    1.00       35.01       2.79          9741     1.218

W_p/W_n for equal R_on at W = 8 um, corner tt:
    0.30     0.04
    0.35     0.08
    0.40     0.16
    0.45     0.32
    0.50     0.61
    0.55     1.06
    0.60     1.60
    0.65     2.11
    0.70     2.51
    0.75     2.79
    0.80     2.98
    0.85     3.10
    0.90     3.17
    0.95     3.21
    1.00     3.23
```

Corner rows, W = 8 um, `|VGS|: gm/ID (1/V) / Ron*W (ohm*um)`:
- ss_cold nfet: 0.30: 31.13 / 74708440; 0.40: 29.65 / 3712091; 0.50: 26.01 / 248000; 0.60: 20.33 / 32681; 0.70: 12.60 / 10269; 0.80: 7.65 / 5563; 0.90: 5.16 / 3850; 1.00: 3.79 / 2996; 
- ss_cold pfet: 0.30: 24.86 / 14415170; 0.40: 18.97 / 1581687; 0.50: 14.47 / 276239; 0.60: 10.66 / 78981; 0.70: 7.60 / 35883; 0.80: 5.63 / 21536; 0.90: 4.40 / 15024; 1.00: 3.56 / 11455; 
- ss_cold W_p/W_n for equal Ron: 0.30: 0.19; 0.40: 0.43; 0.50: 1.11; 0.60: 2.42; 0.70: 3.49; 0.80: 3.87; 0.90: 3.90; 1.00: 3.82; 
- ff_hot nfet: 0.30: 23.23 / 1966169; 0.40: 21.24 / 230989; 0.50: 18.07 / 41982; 0.60: 12.46 / 13987; 0.70: 7.86 / 7436; 0.80: 5.30 / 5055; 0.90: 3.88 / 3886; 1.00: 3.03 / 3197; 
- ff_hot pfet: 0.30: 8.16 / 76938; 0.40: 6.18 / 42790; 0.50: 4.87 / 28124; 0.60: 4.01 / 20378; 0.70: 3.39 / 15701; 0.80: 2.91 / 12621; 0.90: 2.52 / 10469; 1.00: 2.20 / 8905; 
- ff_hot W_p/W_n for equal Ron: 0.30: 0.04; 0.40: 0.19; 0.50: 0.67; 0.60: 1.46; 0.70: 2.11; 0.80: 2.50; 0.90: 2.69; 1.00: 2.79; 

### Sizing

- W_p/W_n = 3: equal R_on of the conducting pair at |VGS| 0.80 V, tt (2.98; 2.79 at 0.75 V,
  3.10 at 0.85 V). A stage at 1.0 V pins conducts from 30 to 150 deg with gate drive
  Va*sin = 0.5..1.0 V, weighted near 0.8 V.
- W_n = 2 um, W_p = 6 um, L = 0.35 um: hand estimate from the R_on table (resistive charge
  balance over the conduction angle) ~56 uA; simulated 41.1 uA at tt. Width sets current, not
  efficiency (sweep below). C_h = 2.1 pF a stage (32 x 32 um), C_c = 3.0 pF (38.7 x 38.7 um)
  for kappa >= 0.975 with C_side estimated at 44 fF (measured kappa says 26-32 fF).
- MIM total ~9100 um^2 (4 C_c + 3 C_h), inside the 300 x 300 um core budget.

### rect_dev (ideal floating drive 1.0 V peak differential, VRECT held at 1.5 V, 800 cycles, window last 100)

Command: `python3 -m tupwell.spice CORNER benches/rect_dev.sp cells/rect_stage.spice cells/rectifier.spice --out build/rect/dev_CORNER`

| corner | iout uA | Pin uW | PCE % | VS1 V | VS2 V | VRECT/VS1 | amp1 V | amp2 V | amp3 V | kappa2 | kappa3 | g_in uS | b_in uS | drift VS1/VS2 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 41.10 | 114.65 | 53.77 | 0.5136 | 1.0068 | 2.920 | 1.0001 | 0.9909 | 0.9909 | 0.9908 | 0.9908 | 229.29 | 327.15 | -0.003 / 0.005 |
| ss_cold (recorded) | 34.86 | 97.20 | 53.80 | 0.5136 | 1.0068 | 2.921 | 1.0001 | 0.9927 | 0.9927 | 0.9926 | 0.9926 | 194.38 | 301.77 | -0.004 / 0.056 |
| ff_hot (recorded) | 43.86 | 125.66 | 52.35 | 0.5143 | 1.0072 | 2.916 | 1.0001 | 0.9879 | 0.9879 | 0.9878 | 0.9878 | 251.30 | 368.87 | -0.0002 / 0.0002 |

Timestep check (tt, 5 ps instead of 10 ps, copy build/rect/rect_dev_5ps.sp): iout 41.096 uA,
PCE 53.774 %, ratio 2.9205, g_in 229.27 uS, b_in 327.10 uS: converged.

### source.inc (L-match) check, loaded

Deck build/rect/rect_src.sp = rect_dev with the ideal drive replaced by
`.include $ROOT/benches/source.inc` (same measures). Command:
`python3 -m tupwell.spice CORNER build/rect/rect_src.sp cells/rect_stage.spice cells/rectifier.spice --out build/rect/src_CORNER`

Match design from the tt admittance above (R_in 4361 ohm || C_in 56.9 fF; Q_L = 20 counted
in the source resistance): Q = 7.358, R_t = 79.10 ohm, L = 2 x 50.62 nH (14.55 ohm each),
shunt C = 236.5 fF. EMF found by hand secant at tt: 0.2693 -> amp1 1.00694 V;
0.2674 -> 1.00426 V; 0.2644 -> 1.00002 V (committed).

| corner (emf 0.2644) | iout uA | Pin uW | PCE % | VRECT/VS1 | amp1 V | kappa2 |
|---|---|---|---|---|---|---|
| tt | 40.06 | 110.37 | 54.44 | 2.920 | 1.0000 | 0.9905 |
| ss_cold (recorded) | 38.96 | 110.07 | 53.10 | 2.918 | 1.0297 | 0.9923 |
| ff_hot (recorded) | 39.09 | 109.16 | 53.72 | 2.919 | 0.9777 | 0.9875 |

At a fixed EMF the pin amplitude moves with the corner (+3.0 % ss_cold, -2.2 % ff_hot); the
load benches search the EMF per corner. alterparam check (build/rect/alter_check.sp, linear
4361 ohm || 56.9 fF load): emf 0.2644 -> 0.982 V peak at the pins, 110.4 uW; after
`alterparam emf=0.5` + `reset` -> 1.856 V (scales as expected).

### Sweeps at tt (ideal drive; copies under build/rect/sweep/, only the named value changed)

Width (stage copies build/rect/sweep/stage_wnW.spice, W_p = 3 W_n, diffusions scaled):

| W_n um | iout uA | Pin uW | PCE % | VRECT/VS1 | kappa2 | g_in uS | b_in uS |
|---|---|---|---|---|---|---|---|
| 1.0 | 19.26 | 54.14 | 53.34 | 2.950 | 0.9944 | 108.28 | 232.30 |
| 1.5 | 30.26 | 84.60 | 53.64 | 2.936 | 0.9926 | 169.20 | 279.28 |
| 2.0 (chosen) | 41.10 | 114.65 | 53.77 | 2.920 | 0.9908 | 229.29 | 327.15 |
| 3.0 | 62.07 | 172.65 | 53.93 | 2.890 | 0.9871 | 345.27 | 425.78 |

Amplitude (W_n = 2 um, VRECT 1.5 V):

| amp V | iout uA | Pin uW | PCE % | VRECT/VS1 | kappa2 |
|---|---|---|---|---|---|
| 0.8 | 12.44 | 29.08 | 64.16 | 2.940 | 0.9917 |
| 1.0 | 41.10 | 114.65 | 53.77 | 2.920 | 0.9908 |
| 1.4 | 143.77 | 542.46 | 39.75 | 2.877 | 0.9894 |

The 0.8 V stretch row (20 uA) is not met at W_n = 2 um: current scales with width, so it
needs W_n ~ 3.3 um, which raises the clamp current by the same factor (below).

Clamp point for the limiter (1.8 V peak at the pins, VRECT held at 2.0 V, copy
build/rect/sweep/rect_dev_clamp.sp): I_clamp = 254.2 uA tt, 248.5 uA ff_hot, 247.2 uA ss_cold.
Oxide stress at that point (tt): max V_GS of stage 1 NMOS 1.22 V, max V_SG of stage 1 PMOS
1.27 V, max stage-3 V_GS 1.19 V, max |V_GD| = pin amplitude 1.80 V (the off device of a half:
gate on the low pin, drain on the high one): at the 1.8 V rating, no margin above 1.8 V.

### Settling (R10), tt/ss_cold/ff_hot

Copy build/rect/sweep/rect_settle.sp: .ic VS1, VS2 50 mV low, whole-cycle means by exact
integration over cycle boundaries.

| corner | tau VS1 (cycles, fit 1-30 mV) | VS1 within 1 mV | VS2 within 1 mV | iout within 0.1 uA | within 0.01 uA |
|---|---|---|---|---|---|
| tt | 118 | 222 | 269 | 297 | 464 |
| ss_cold | 41 | 156 | 348 | 335 | 566 |
| ff_hot | 73 | 196 | 204 | 243 | 367 |

rect_dev runs 800 cycles from .ic at VRECT/3, 2 VRECT/3, so its window (700-800) is settled
(drifts above).

### Design failures met

1. Floating drive cancelled itself (bench). First rect_dev run printed amp1 = 0, iout
   -0.24 uA and 'Error: Bad value' on kappa2/g_in (tupwell.spice failed the run). Cause: the
   two half-sources in series, `Vp SP CM SIN(+va/2)` and `Vn CM SN SIN(-va/2)`: the node order
   CM -> SN already inverts, so the minus sign cancelled the differential drive. Fix: same-sign
   amplitude on both halves (v(SP) - v(SN) = va sin). Run: build/rect/dev_tt, first run.
2. Stack read before it settled (bench). The first rect_dev ran 360 cycles with the window at
   260-360: VS1 drifted -1.2 mV between the last two 100-cycle means (R10 asks 1 mV). Cause:
   the hold caps settle with tau ~120 cycles at tt (table above). Fix: 800 cycles; drift now
   -0.003 mV (VS1), 0.005 mV (VS2). Run: build/rect/dev_tt, second run vs first.
3. Per-cycle means by sample count were biased (analysis). Whole-cycle means of i(VR) taken by
   binning samples per cycle (109 or 110 samples of a spiky current) never settled to 0.1 uA.
   Cause: a partial sample at each cycle edge carries a current spike. Fix: integrate and
   interpolate at exact cycle boundaries; settling then reads 297 cycles (tt).

### Open (not met or not done)

- Stretch row 20 uA from 0.8 V at tt: 12.4 uA (schematic, ideal drive) at W_n = 2 um.
- Layout will split C_c (38.7 um) and C_h (32 um) into MIM arrays; the schematic must then list
  the same units for LVS.
- Well diodes and DNW/p-well capacitance are not in these runs (parent, R11); extraction not done.

## Rectifier layout and extraction

The rectifier core drawn by `layout/rectifier.py` (gdstk; `make gds` writes
`build/gds/rectifier.gds`), checked by `signoff run signoff/rectifier.toml --only drc,lvs`
and simulated from Magic's capacitance extraction (parasitics "c"). Runs below were made with
ngspice-45, one thread; each names its command and says schematic or extracted. "Schematic"
here is the rectifier's schematic as committed now, without the former estimated wire loads
(5 fF on X2, Y2, X3, Y3, VS1, VS2 and 35 fF on each pin, which fail LVS as ideal C), so its
figures differ slightly from the first cut's; both columns carry the parent's well junctions
recomputed for the drawn wells (below).

### Floor plan

- Three stages in a row, stage 1 at the bottom, one 60 um band each: C_h (one 32 x 32 um
  cap_mim_m3_1) at the bottom of the band with its bottom plate (met3) on the lower rail, which
  is also the strip that the band below lands on; above it the NMOS pair in its own p-well inside
  a deep n-well whose n-well ring and ring taps sit on VRECT (met2 feeds to two met3 VRECT lines
  at x = +-19.5 um); the p-taps and the shared source on the lower rail; above that the PMOS pair
  in an n-well on the upper rail, 4.6 um from the DNW; C_h's top plate (met4) strapped up to the
  upper rail.
- C_c (one 38.7 x 38.7 um cap_mim_m3_1 a pin, stages 2 and 3) left and right of the band, bottom
  plate (met3) merged into the RFP (left) and RFN (right) met3 buses, top plate (met4) taken to
  the stage's X/Y by a met2-met4 stack. Stage 1's X and Y run on met2 straight to the buses.
- Mirror symmetry about x = 0 for everything except the inside of each MOS pair: a cross-coupled
  pair with a shared source cannot be mirror-symmetric without a crossing of X and Y, so each pair
  is drawn point-symmetric (left drain X -> right gate over the top, right drain Y -> left gate
  under the bottom, on met1, no crossing). The extraction below shows what that leaves: X2, Y2,
  X3, Y3 each 13.48 fF of wiring in total, RFP and RFN 75.6 fF each; the split between
  neighbours differs by up to 0.15 fF (X2-VS2 2.12 fF, Y2-VS2 1.98 fF).
- Substrate tap ring on VSS joined to stage 1's lower rail; ports labelled on metal in the top
  cell (RFP, RFN, VS1, VS2, VRECT on met3; VSS on the ring's met1); X2, Y2, X3, Y3 labelled on
  their met4 for the benches' probes. Core 160.7 x 192.7 um (`make gds`), figure
  rectifier.area_um2 = 30953 (`signoff run signoff/rectifier.toml --only drc,lvs`).
- Device geometry copied from Magic's generators (`sky130::sky130_fd_pr__nfet_01v8_lvt_draw`,
  `..._cap_mim_m3_1_draw`, run once in magic with sky130A.magicrc): 0.29 um source/drain beside a
  0.35 um gate, lvtn 0.18 um around the gates, MIM top plate (met4) 0.195 um inside capm and met3
  0.2 um around it; the script draws every shape itself. Rendered: doc/rectifier_layout.png
  (`make layout-png`).

### Drawn wells (printed by `make gds`), and the parent's junctions

| well (each stage) | size um | area um2 | perimeter um |
|---|---|---|---|
| p-well inside the DNW ring (p-well to DNW) | 5.00 x 5.41 | 27.05 | 20.82 |
| deep n-well | 8.00 x 8.41 | 67.28 | 32.82 |
| DNW with its n-well ring, outline (VRECT n-region to substrate) | 9.00 x 9.41 | 84.69 | 36.82 |
| PMOS n-well (upper rail) | 5.00 x 9.31 | 46.55 | 28.62 |

`cells/tupwell.spice` takes them: the p-well/DNW junctions as their capacitance at bias (the
kit's pw2dn stalls ngspice, see "Whole IP and benches" 1), read from the kit model by an ac run
(`python3 -m tupwell.spice CORNER layout/well_cap.sp`): 12.4 / 13.5 / 15.1 fF at tt for stages
1 / 2 / 3 (1.5, 1.0, 0.5 V reverse), 14.8 / 16.1 / 17.9 fF at ss_cold, 9.9 / 10.8 / 12.2 fF at
ff_hot; the same run gives 63.1 fF for the former 192 um2 estimate, the value the first cut
carried. The parent carries the tt values (12.4, 13.5, 15.1 fF); ps2dn for the three DNW outlines
(254.07 um2, 110.46 um) and for each PMOS n-well (46.55 um2, 28.62 um). Magic's extraction holds
no well junction (its sky130 tech extracts a DNW diode only under the photodiode layer): the
VRECT-VSS 83 fF and VS1-VSS 118 fF that it lists are wiring and plate overlaps, not junctions,
so the junctions stay in the parent for both runs (R11).

### Design failures met (layout)

1. **Via1 at the ring corner under-enclosed.** First `signoff run signoff/rectifier.toml --only
   drc,lvs`: LVS matched; DRC failed, KLayout 6 x via.5a ('min. m1 enclosure of 0.15um via of 2
   adjacent edges : 0.085um') at (+-3.5, 37.5 / 97.5 / 157.5) and Magic 12 x 'Metal1 overlap of
   Via1 < 0.03um in one direction (via.5a - via.4a)' at the same places. Cause: the VRECT feed's
   via1 sat on the corner of the ring's 0.29 um met1 (0.07 um on every side). Fix: a 0.32 um met1
   pad under it. After: zero KLayout items, Magic (drc(full)) 'No errors found', LVS match.
2. **Magic counts the MIM plates' overlap again.** Not a check failure, a property of the
   extraction (`signoff extract signoff/rectifier.toml rectifier`): besides each cap_mim_m3_1
   device it lists 129.0 fF between each C_c's plates (RFP-X2, RFP-X3, RFN-Y2, RFN-Y3: met4 over
   met3 inside capm, 0.086 fF/um2, 4.3 % of C_c) and about 90-118 fF beside each C_h. It lies in
   parallel with the capacitors: it raises kappa by about 0.1 % and lowers ripple; it is left as
   signoff's extraction gives it, and the datasheet says so.

### Extracted capacitance (`signoff extract signoff/rectifier.toml rectifier`)

| net | to VSS | to VRECT | to VS1 | to VS2 | to its partner | total wiring | parallel to its C_c |
|---|---|---|---|---|---|---|---|
| X2 | 8.90 | 1.09 | 0.84 | 2.12 | 0.54 (Y2) | 13.48 fF | 129.0 fF (RFP) |
| Y2 | 8.93 | 1.05 | 0.98 | 1.98 | 0.54 (X2) | 13.48 fF | 129.0 fF (RFN) |
| X3 | 8.90 | 3.20 | - | 0.84 | 0.54 (Y3) | 13.48 fF | 129.0 fF (RFP) |
| Y3 | 8.93 | 3.02 | - | 0.98 | 0.54 (X3) | 13.47 fF | 129.0 fF (RFN) |
| RFP | 71.84 | 1.06 | 2.12 | - | 0.54 (RFN) | 75.57 fF | - |
| RFN | 72.02 | 1.03 | 1.98 | - | 0.54 (RFP) | 75.57 fF | - |

The first cut's schematic estimated 5 fF of wiring on each coupled node and 35 fF on each pin;
the drawn X/Y wiring is 13.5 fF (mostly the met2 run from the pair to the C_c stack and the
met4 stub), the pins' 75.6 fF mostly the C_c bottom plates and buses over the substrate, which
the L-match absorbs (the EMF that the search finds rises by 2-9 %).

### Rectifier alone: rect_dc (row rect_iout >= 30 uA, rect_stack_ratio >= 2.85)

(These runs were made while rect_dc computed its own figures over the last 100 cycles. It now
writes a raw file and its figures come from the project's measurement, `python3 -m
tupwell.measure`, over the last 200 whole cycles, as in the load benches; `signoff run
signoff/rectifier.toml` afterwards, extracted: 43.42 / 36.99 / 45.65 uA and stack ratio 2.897 /
2.895 / 2.896 at tt / ss_cold / ff_hot, PCE 53.95 % at tt; DRC, LVS and fault 3 passed.)

`signoff sim signoff/rectifier.toml rect_dc --corner C` (extracted) and the same with
`--schematic`; source.inc, 1.0 V at the pins (EMF searched), VRECT held at 1.5 V:

| corner | iout uA sch / ext | stack ratio sch / ext | PCE % sch / ext | kappa_min sch / ext | EMF V sch / ext |
|---|---|---|---|---|---|
| tt | 42.95 / 43.40 | 2.932 / 2.897 | 53.71 / 53.97 | 0.9922 / 0.9881 | 0.2838 / 0.2970 |
| ss_cold | 35.95 / 36.97 | 2.935 / 2.895 | 53.90 / 53.88 | 0.9938 / 0.9900 | 0.2663 / 0.2722 |
| ff_hot | 45.69 / 45.63 | 2.925 / 2.896 | 52.83 / 52.60 | 0.9896 / 0.9852 | 0.2900 / 0.3166 |

### Whole IP: load_1v0 and load_0v8, extracted against schematic

`signoff sim signoff/tupwell.toml load_1v0 --corner C` (rectifier extracted, the other blocks
schematic) and the same with `--schematic` (every block schematic):

| corner | iout uA sch / ext | PCE % sch / ext | stack ratio sch / ext | kappa_min sch / ext | VS1 V sch / ext | ripple mV sch / ext | EMF V sch / ext |
|---|---|---|---|---|---|---|---|
| tt | 42.55 / 43.00 | 53.51 / 53.73 | 2.933 / 2.899 | 0.9922 / 0.9880 | 0.5145 / 0.5206 | 0.125 / 0.134 | 0.2830 / 0.2962 |
| ss_cold | 35.76 / 36.70 | 53.74 / 53.72 | 2.935 / 2.896 | 0.9938 / 0.9900 | 0.5139 / 0.5209 | 0.096 / 0.099 | 0.2661 / 0.2717 |
| ff_hot | 44.91 / 44.86 | 52.22 / 51.96 | 2.926 / 2.898 | 0.9895 / 0.9852 | 0.5156 / 0.5206 | 0.151 / 0.186 | 0.2891 / 0.3158 |

`signoff sim signoff/tupwell.toml load_0v8 --corner tt` (and `--schematic`): iout 12.94 uA
schematic, 12.84 uA extracted (stretch row iout_0v8_stretch, 20 uA, still missed); PCE 63.54 /
63.73 %, stack ratio 2.951 / 2.924, kappa_min 0.9927 / 0.9886.

Extracted, every load row holds at every corner: iout_1v0 >= 36.7 uA (20 uA), pce_1v0 >= 51.96 %
(30 %), stack_ratio >= 2.896 (2.7), pce_1v0_stretch 53.73 % at tt (45 %); kappa_min >= 0.985
(R1 asks 0.975). The extraction costs 0.035-0.039 of stack ratio (kappa falls by ~0.004 and VS1
rises by ~6 mV) and gains up to 0.9 uA of current at tt and ss_cold (causes not separated: the
drawn pairs share their source diffusion, and the pins' extra capacitance moves the match).

Other benches at tt on the extracted rectifier (`signoff sim signoff/tupwell.toml BENCH --corner
tt`, limiter and monitor as committed on this branch): clamp_1v8 iout -956.3 uA with VRECT
1.878 V (row met); startup PG rise 8.3 us, one PG edge, vout_v 1.822 V (function_tt met),
vout_max_v 2.068 V (startup_vout_max still missed, the limiter's open item). Not run extracted:
startup at ss_cold and ff_hot, limiter_loop.

### Planted faults, caught by hand in scratch copies

- Fault 1 (`tests/faults/stage3_body_on_vss.patch`, signoff/tupwell.toml, `build = "make gds"`,
  fails spec:stack_ratio): the patch now changes the layout script too (stage 3 drawn without its
  deep n-well and ring, its p-tap not joined to the source). In a scratch copy of the project under /tmp
  with the patch applied and `make gds`: `signoff run signoff/rectifier.toml --only drc,lvs` passes
  (LVS matches the patched schematic; the extraction lists stage 3's NMOS bodies on VSS);
  `signoff sim signoff/tupwell.toml load_1v0 --corner tt` (extracted) gives stack_ratio 2.244
  (row 2.7: missed), iout 26.58 uA, VS1 0.671 V; at ss_cold 2.144 (20.84 uA), at ff_hot 2.396
  (31.31 uA), both missed; `signoff sim signoff/rectifier.toml rect_dc --corner tt` gives 2.239
  and 26.85 uA (rows rect_stack_ratio and rect_iout both missed).
- Fault 3 (`tests/faults/vs1_label_off_metal.patch`, signoff/rectifier.toml, `build = "make
  gds"`, fails lvs:rectifier): the VS1 label moved 25 um right, off any met3. In a copy with the
  patch applied and `make gds`, `signoff run signoff/rectifier.toml --only drc,lvs`: DRC passes,
  LVS fails on item rectifier ('11 nets in the layout, 10 in the schematic; in the layout, port
  VS1 lacks ...').
- Not run: `signoff run` whole on either configuration (its faults check plants both patches at
  every corner).

## Limiter: design notes (schematic, first cut)

Cell `cells/limiter.spice` (`limiter VRECT VREF VBN BV VSS`). All numbers below are from the
schematic with estimated wire loads, with bench stand-ins for pg_ref (VREF 0.73 V source, VBN from
20 nA into a diode-connected nfet_g5v0d10v5 W = 2, L = 4), run through `tupwell.spice` at the three
corners. DC currents come from slow transient ramps (2 V/s, from 0 V with uic), not from operating
points.


> **Retargeted after the first cut (whole IP).** The limiter was sized against a 0.73 V stand-in
> for VREF; the reference as built gives 0.652 / 0.648 / 0.658 V (tt / ss_cold / ff_hot,
> monitor sweep below), which would have put the knee at ~1.70 V. The sense stack is now nine
> natives tapped at the 5th node: tap ratio at 1.9 V 0.359 / 0.357 / 0.362 (tt / ss_cold /
> ff_hot), from a 1-point transient probe of the limiter alone at each corner
> (`python3 -m tupwell.spice CORNER <probe deck> cells/limiter.spice`, VRECT held at 1.9 V, BV low).
> Other equal stacks compared the same way (tt / ss_cold / ff_hot): 10 tap 6: 0.3838 / 0.3806 /
> 0.3878; 11 tap 6: 0.307 / 0.303 / 0.313; 11 tap 7: 0.403 / 0.399 / 0.408; 12 tap 7: 0.325 /
> 0.320 / 0.332; 13 tap 8: 0.340 / 0.334 / 0.348; 14 tap 5: 0.123 / 0.118 / 0.132; 14 tap 9: 0.352
> / 0.345 / 0.361; 16 tap 10: 0.300 / 0.290 / 0.312. A first retarget to 14 devices tapped at the
> 5th node assumed a k/N ratio and put the knee above 2.1 V (`make limiter-sweep`, tt: i_1v97 =
> 0.16 uA); cause: the natives' body effect makes the upper devices take most of VRECT. The
> knee table after the retarget (`make limiter-sweep`, VREF 0.65 V stand-in, nominal case):
>
> | corner | V @1uA | V @10uA | V @100uA | V @400uA | I @1.50V nA | I @1.52V nA | I @1.97V uA |
> |---|---|---|---|---|---|---|---|
> | tt | 1.8197 | 1.8219 | 1.8245 | 1.8275 | 28.7 | 31.4 | 2425 |
> | ss_cold | 1.8363 | 1.8382 | 1.8406 | 1.8435 | 5.8 | 6.6 | 2438 |
> | ff_hot | 1.7974 | 1.8020 | 1.8055 | 1.8092 | 147.3 | 159.4 | 2334 |
>
> With each corner's own VREF (2.8 V/V) the knees sit at ~1.82-1.83 V at all three. The tables
> below this box are the first cut's, with the 0.73 V stand-in and the ten-device stack.

### Circuit and the reasons for it

- Sense: ten equal native NMOS diodes (nfet_05v0_nvt W = 1, L = 10) from VRECT to VSS, tap at the
  sixth node from the bottom. The natives have no well, so no well leakage, and their body effect
  is the same function of the node voltage at every corner: with the cell's W = 1, L = 10 the
  tap ratio at VRECT = 1.9 V is 0.3838 at tt, 0.3806 at ss_cold, 0.3878 at ff_hot (+/-1 %), and
  the stack carries 2.5 / 0.47 / 14 nA there
  (`python3 -m tupwell.spice CORNER benches/sweeps/limiter_stack_n.sp`, line `at_1v9`). Taps of
  other equal stacks: 6 devices tap 3: 0.370 (knee 1.97 V), 7 tap 4: 0.420 (1.74 V), so ten
  devices tap 6 (1.90 V) was taken (a run of 8 to 11 devices at L = 20 chose it,
  build/limiter/stack_n2.sp). Stacks with no body effect were rejected for
  current: 5 V NMOS with body on source gave 0.2 nA (tt) and 22 pA (ss_cold) at 1.5 V, 5 V PMOS in
  own wells 0.4 pA, so the tap would be a pole at a few kHz or less.
  A MIM divider (0.3 pF over ~0.5 pF) in the same ratio makes the tap follow VRECT at loop
  frequencies, where the nA stack alone would leave a pole.
- OTA: nfet_g5v0d10v5 pair W = 20, L = 2 (weak inversion; body on the tail node, own p-well over
  DNW), pfet_g5v0d10v5 mirror W = 2, L = 6, tail two separate W = 2, L = 4 devices from VBN
  (2 x I_U). At idle the output sits low (NG 40 mV, tail node 38 mV, XI2 in triode) and the
  tail still draws 26 nA, split evenly by the mirror. Breakdown of the 35.7 nA at 1.5 V tt
  (diagnostic .op, build/limiter/idle_op.sp, agrees with the ramp's 35.66 nA): OTA 26 nA,
  back-up path 8 nA, sense stack 1.6 nA, shunt 9 pA.
- Shunt nfet_g5v0d10v5 W = 40, L = 1 on NG. Dominant pole: NG (OTA output resistance with
  CC = 5 pF MIM plus the shunt gate and its Miller capacitance); second pole: VRECT (C_R with the
  rectifier's output resistance R_P). PM falls as R_P grows (crossover ~ R_P / C_NG, second pole
  ~ 1 / (R_P C_R)), so the benches use R_P = 3 and 10 kohm.
- BV low: XBP pulls the mirror gate to VRECT and XBN (gate from an inverter on BV) holds NG at
  VSS. Shown with BV = VSS and I_U = 20 nA (worst case) or 0: NG stays below 13 mV up to 1.97 V.
- Back-up: PMOS diode + NMOS diode (body on source) + mirror diode, x40 into XSB. A bare stack,
  as asked: about 2.1 V at 1 uA at tt, soft (table below).

### Design failures (cause and fix, with the run that showed each)

1. First knee run read a lagging loop, not DC. The first ramp (0.1 V/ms) was faster than the
   OTA output's time constant (GOhm x pF, ms), so the knee read 1.924 V at tt and only 322 uA at
   1.97 V at ss_cold, and it moved with I_U. Fix: ramp at 2 V/s (1.3 -> 2.1 V in 400 ms); the
   knee then reads 1.899 V (tt, first cut) and I_U no longer moves it. Run:
   `python3 -m tupwell.spice ss_cold benches/sweeps/limiter_sweep.sp build/limiter/limiter_first_cut.spice`
   with the deck's first ramp `PWL(0 0 100u 1.3 300u 1.3 8.3m 2.1)`, `tran 5u 8.3m uic`
   (build/limiter/sweep0_*.txt: tt 1.9239/1.9507 V at 1/400 uA, ss_cold 1.9491 V and
   i_1v97 = 321.6 uA, ff_hot 1.8897 V).
2. Phase margin short with R_P = 10 kohm and the switch closed. First cut (CC = 1.8 pF, pair
   W = 10, L = 1, mirror L = 4, shunt W = 20): .ac PM 53.3 deg at tt, 53.7 ss_cold, 52.8 ff_hot;
   step estimates 52.9/46.4 deg (istep/vstep, tt). Cause: crossover ~ R_P / C_NG too close to
   the VRECT pole 1/(R_P C_R). Fix: CC = 5 pF; PM (.ac) now >= 62.6 deg in every case. Run:
   `python3 -m tupwell.limiter_sweep --cell build/limiter/limiter_first_cut.spice --out build/limiter/runs_first_cut`.
3. Back-up stack of three nfet_g5v0d10v5 diodes (bodies on VSS) x20 was too soft: 1 uA at
   2.28 V, 10 uA at 3.18 V, 100 uA at 3.99 V and 400 uA not reached by 4.0 V at tt (body effect
   on the upper diodes; run above, backup at tt, FAILED on v_400u). Fix: PMOS diode (own well on
   VRECT) + NMOS diode with body on source + mirror diode, x40: 400 uA at 3.77 V tt. Still soft
   (see open points).
4. The kit's p-well-to-DNW diode (`sky130_fd_pr__model__parasitic__diode_pw2dn`) on the pair's
   p-well stalled the slow-ramp transient (no progress in 11 min of CPU; one case of the sweep
   with it does not finish in 60 s, without it in ~1 s). Fix: left out, with a comment in the
   cell; its leakage is ~1 pA at the drawn area (op at tt), its capacitance a few tens of fF
   (estimated, not simulated). The DNW-substrate diode
   (ps2dn) is kept. Run: `build/limiter/dtest/` (`lim_pw.spice` timed out, `lim_dnw.spice` ran).
5. Bench slips caught by their own checks while writing the step bench: an ngspice string test
   (`if kind eq 'istep'`) was always false, so the istep branch never ran; and `meas ... when
   v(vr)=vx1` at the exact minimum failed and kept the previous case's value. Fix: numeric case
   test, `min_at` for the time of the first excursion, and the time added to the sentinel check
   (a failed measure now prints ERROR and fails the run).
6. The first .ac loop break (1 kH between tap and the OTA input) was not open at 10 Hz against
   the tap's MOhm: loop gain read 0 dB at 10 Hz. Fix: 1e12 H; loop gain 37-39 dB at 10 Hz.

### Knee table, first run (first cut, slow ramp)

`python3 -m tupwell.spice CORNER benches/sweeps/limiter_sweep.sp build/limiter/limiter_first_cut.spice --out build/limiter/first_run_CORNER`
(the first cut's cell is kept as build/limiter/limiter_first_cut.spice; the same table comes from
`python3 -m tupwell.limiter_sweep --cell build/limiter/limiter_first_cut.spice --out build/limiter/runs_first_cut`)

| corner | V @1uA | V @10uA | V @100uA | V @400uA | I @1.50V nA | I @1.52V nA | I @1.97V uA |
|---|---|---|---|---|---|---|---|
| tt | 1.8992 | 1.9020 | 1.9060 | 1.9114 | 27.6 | 29.4 | 1182.4 |
| ss_cold | 1.9171 | 1.9192 | 1.9225 | 1.9271 | 6.8 | 7.7 | 1178.5 |
| ff_hot | 1.8736 | 1.8785 | 1.8843 | 1.8913 | 60.4 | 61.8 | 1145.3 |

### After sizing

`python3 -m tupwell.limiter_sweep` (runs every deck below at tt, ss_cold, ff_hot, two ngspice at
once; writes build/limiter/runs/tables.md, build/limiter/runs/limiter_knee.png (knee, three
corners) and build/limiter/runs/limiter_step.png (istep, 10 kohm, switch closed)). Exit code 0.

Knee table (limiter alone, VREF 0.73 V, I_U 20 nA, BV = VRECT; slow ramp 2 V/s)

| corner | case | V @1uA | V @10uA | V @100uA | V @400uA | I @1.50V nA | I @1.52V nA | I @1.97V uA |
|---|---|---|---|---|---|---|---|---|
| tt | nom | 1.9035 | 1.9057 | 1.9083 | 1.9111 | 35.7 | 38.4 | 2362.9 |
| tt | vref-30m | 1.8320 | 1.8341 | 1.8366 | 1.8395 | 35.7 | 38.4 | 2423.0 |
| tt | vref+30m | 1.9746 | 1.9770 | 1.9795 | 1.9824 | 35.7 | 38.4 | 0.2 |
| tt | iu_x0.5 | 1.9047 | 1.9076 | 1.9108 | 1.9145 | 26.1 | 27.7 | 2379.9 |
| tt | iu_x2 | 1.9028 | 1.9046 | 1.9066 | 1.9089 | 44.1 | 48.5 | 2338.0 |
| ss_cold | nom | 1.9211 | 1.9227 | 1.9249 | 1.9274 | 9.3 | 10.6 | 2358.9 |
| ss_cold | vref-30m | 1.8498 | 1.8515 | 1.8536 | 1.8562 | 9.3 | 10.6 | 2432.7 |
| ss_cold | vref+30m | 1.9921 | 1.9938 | 1.9959 | 1.9984 | 9.3 | 10.6 | 0.1 |
| ss_cold | iu_x0.5 | 1.9232 | 1.9253 | 1.9280 | 1.9312 | 8.3 | 9.3 | 2376.2 |
| ss_cold | iu_x2 | 1.9198 | 1.9211 | 1.9229 | 1.9249 | 9.9 | 11.3 | 2335.1 |
| ff_hot | nom | 1.8748 | 1.8832 | 1.8868 | 1.8905 | 145.2 | 157.1 | 2286.0 |
| ff_hot | vref-30m | 1.8060 | 1.8111 | 1.8146 | 1.8182 | 145.2 | 157.1 | 2334.1 |
| ff_hot | vref+30m | 1.9057 | 1.9548 | 1.9587 | 1.9624 | 145.2 | 157.0 | 1732.9 |
| ff_hot | iu_x0.5 | 1.8721 | 1.8837 | 1.8885 | 1.8932 | 127.8 | 139.7 | 2301.9 |
| ff_hot | iu_x2 | 1.8763 | 1.8830 | 1.8858 | 1.8887 | 178.3 | 190.8 | 2262.5 |

Budgets (nominal case): <= 100 nA at 1.50 V tt: 35.7 nA, met; <= 2 uA at 1.52 V ff_hot: 157 nA,
met; >= 400 uA at 1.97 V: >= 2286 uA at every corner, met. Knee (1 uA) spread over the corners
46 mV (1.875-1.921 V); 1 uA to 400 uA within 8 mV at tt. Sensitivity: VREF +/-30 mV moves the
knee by -71/+71 mV at tt (2.4 V/V; 1/tap ratio = 2.6); I_U x0.5 / x2 moves it +1.2 / -0.7 mV.
At ff_hot with VREF +30 mV the 1 uA point (1.906 V) is set by the back-up path, which conducts
from ~1.75 V at ff_hot.
Not in this table: the real VREF's own corner span (pg_ref budget <= 60 mV, i.e. up to ~140 mV
of knee at 2.4 V/V), and mismatch (not run).

Back-up path (BV = VSS; slow ramp to 4.0 V)

| corner | I_U nA | V @1uA | V @10uA | V @100uA | V @400uA | I @1.50V nA | I @1.97V uA | NG max to 1.97 V mV |
|---|---|---|---|---|---|---|---|---|
| tt | 20 | 2.0968 | 2.5842 | 3.1138 | 3.7679 | 34.3 | 0.6 | 3.1 |
| tt | 0 | 2.1017 | 2.5847 | 3.1139 | 3.7680 | 34.2 | 0.6 | 3.2 |
| ss_cold | 20 | 2.4160 | 2.8174 | 3.3004 | 3.9125 | 5.8 | 0.1 | 0.7 |
| ss_cold | 0 | 2.4212 | 2.8178 | 3.3005 | 3.9126 | 5.8 | 0.1 | 0.8 |
| ff_hot | 20 | 1.7458 | 2.2689 | 2.8761 | 3.5951 | 267.0 | 2.8 | 12.5 |
| ff_hot | 0 | 1.7468 | 2.2696 | 2.8762 | 3.5952 | 266.5 | 2.8 | 12.7 |

Loop stability: rectifier stand-in I_N || R_P (I_N = 300 uA + 1.9 V / R_P), C_R = 100 pF (MIM),
switch open or closed (500 ohm to 100 pF || 75 kohm). Steps at 10 ns edges: istep = 10 uA more
drawn from VRECT; vstep = VREF + 2 mV. PM from the overshoot by the second-order relation is an
estimate; "> 70 (bound)" where the overshoot is below 0.2 %. The .ac column breaks the loop at
the OTA input (a cross-check at the operating point printed beside it).

| corner | R_P kohm | switch | VRECT V | NG V | I_shunt uA | istep OS | istep PM deg | vstep OS | vstep PM deg | .ac fc kHz | .ac PM deg |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | open | 1.9046 | 1.145 | 298 | 0.0080 | 71.4 | 0.0216 | 68.7 | 16.5 | 81.8 |
| tt | 10 | open | 1.9046 | 1.146 | 300 | 0.0150 | 69.9 | 0.0594 | 63.4 | 47.4 | 69.6 |
| tt | 3 | closed (500 ohm) | 1.9044 | 1.129 | 273 | 0.0086 | 71.2 | 0.0212 | 68.8 | 15.4 | 80.4 |
| tt | 10 | closed (500 ohm) | 1.9044 | 1.130 | 274 | 0.0558 | 63.9 | 0.1024 | 58.3 | 39.9 | 63.1 |
| ss_cold | 3 | open | 1.9201 | 1.187 | 293 | 0.0019 | > 70 (bound) | 0.0259 | 68.0 | 15.8 | 84.7 |
| ss_cold | 10 | open | 1.9200 | 1.190 | 298 | 0.0059 | 71.9 | 0.0372 | 66.4 | 47.0 | 69.4 |
| ss_cold | 3 | closed (500 ohm) | 1.9199 | 1.171 | 268 | 0.0023 | 73.1 | 0.0264 | 68.0 | 14.6 | 83.5 |
| ss_cold | 10 | closed (500 ohm) | 1.9198 | 1.174 | 273 | 0.0442 | 65.4 | 0.0794 | 61.0 | 39.4 | 63.7 |
| ff_hot | 3 | open | 1.8845 | 1.098 | 305 | 0.0000 | > 70 (bound) | 0.0000 | > 70 (bound) | 17.1 | 83.1 |
| ff_hot | 10 | open | 1.8845 | 1.096 | 302 | 0.0170 | 69.5 | 0.0235 | 68.4 | 45.5 | 69.1 |
| ff_hot | 3 | closed (500 ohm) | 1.8843 | 1.081 | 280 | 0.0000 | > 70 (bound) | 0.0000 | > 70 (bound) | 15.9 | 82.0 |
| ff_hot | 10 | closed (500 ohm) | 1.8843 | 1.078 | 277 | 0.0522 | 64.3 | 0.0587 | 63.5 | 39.0 | 62.6 |

The istep estimate agrees with .ac within 1.5 deg where PM is lowest (R_P = 10 kohm); the vstep
estimate reads 4-7 deg lower there (the loop is not exactly two-pole: tap divider, switch zero).
Lowest: .ac 62.6 deg, istep 63.9 deg, vstep 58.3 deg (tt, 10 kohm, switch closed).

Large step (I_N 150 -> 490 uA at R_P 10 kohm, C_R 100 pF)

| corner | VRECT idle V | VRECT peak V | VRECT final V | back within 20 mV after us |
|---|---|---|---|---|
| tt | 1.4996 | 3.306 | 1.9046 | 101 |
| ss_cold | 1.4999 | 3.441 | 1.9199 | 127 |
| ff_hot | 1.4986 | 3.140 | 1.8845 | 76 |

### Open points (not met or not done)

- Large-signal response: NG slews at 2 I_U / C_NG (~8 mV/us), so a fast rise of the rectifier's
  current takes VRECT to 3.1-3.4 V for 76-127 us before the main loop takes over (the back-up
  path holds it there). The small-signal PM fixes C_NG, and in weak inversion slew and crossover
  both scale with I_tail / C_NG, so more tail current does not help. Candidates: a dV/dt boost
  (a small capacitor from VRECT into a mirror that sources into NG, zero static current; it must
  be kept from turning the shunt on during a fast start-up), or a degenerated input pair (more
  current per gm). Not built.
- Back-up path is soft (400 uA only at 3.6-3.9 V) and moves 0.67 V over the corners at 1 uA
  (1.75-2.42 V); at ff_hot it conducts below the main knee (harmless: 2.8 uA at 1.97 V). A bare
  stack cannot be sharper; it matters only while BV is low.
- Not run: mismatch (pair offset and native stack), the crossings outside the three corners, the
  whole-IP clamp and loop benches (clamp_1v8, limiter_loop) with the real rectifier, pg_ref and
  load switch; the real rectifier's output resistance at 1.8 V amplitude is not known here (the
  benches bracket it with 3 and 10 kohm; PM falls as it grows).
- Layout assumptions in the schematic: the pair and XB2 sit in isolated p-wells over one DNW tied
  to VRECT.

### After the first-cut review: the fast path (design-review F1, F2, P4, P5)

All figures in this section are from the **schematic** (estimated wire loads), ngspice-45, one
thread. "Stand-in" runs are the limiter alone with the bench stand-ins of `limiter_slew.sp`
(Norton source 150 -> 490 uA with R_P = 10 kohm, C_R = 100 pF, VREF 0.65 V source, VBN from
20 nA; `python3 -m tupwell.spice CORNER benches/sweeps/limiter_slew.sp CELL`) or of the new
`benches/sweeps/limiter_ramp.sp` (150 -> 240 uA in 10 us, the light clamp of a start-up).
"Whole IP" runs are `benches/overdrive.sp` or `benches/startup.sp` through
`python3 -m tupwell.spice CORNER DECK cells/rect_stage.spice cells/rectifier.spice
cells/pg_ref.spice cells/pg_comp.spice cells/load_switch.spice CELL`, with development copies of
the cell and of the deck (the deck copies only add a printed 0.5-us timeline of 1-RF-period
means); those copies are under build/dev/ and were not kept. Final figures are from
`signoff sim signoff/tupwell.toml BENCH --corner CORNER --out build/sim/BENCH_CORNER`.

#### What was built and why

- **Adaptive tail (XTA, XTL, XTG).** A 5 V NMOS gated by the tap, from the OTA's tail node through
  a cap (XTL, gate VBN, ~200 I_U) and a BV switch (XTG) to VSS. Its current grows as
  exp((tap - V_T)/(n Ut)): nothing at idle at tt and ss_cold, ~50 nA at ff_hot (1.5 V), uA once
  VRECT is a few hundred mV past the knee. The pair still decides the sign, so the extra tail only
  makes NG slew faster toward the side the tap asks for; it has no threshold of its own, so it
  cannot start a limit cycle against the OTA. The OTA's small-signal gm at the clamping point
  grows only by XTA's share there (tens of nA against 2 I_U).
- **Tap divider at 4x area** (XCT 23.1 um, XCB 30.15 um squares), CB trimmed so that the
  divider's ratio for a 20 mV step at 1.82 V (0.3580) equals the stack's DC ratio there (0.3578,
  tt; a probe deck of the limiter alone with VRECT from a source, BV low).
- Everything else of the first cut is unchanged (pair W = 20, L = 2; CC = 5 pF; CF = 1 pF; shunt;
  back-up path; BV gating).

#### Design failures met (cause, fix, run)

1. **Capacitive slew boost could not arm, and left an offset behind.** First try: a MIM Cs from
   NG into a diode-connected NMOS (pre-biased at pA from VBN through a series NMOS) mirrored into
   the OTA's tail, so that NG's own rise boosts the tail (positive feedback while I1 > I2, zero at
   rest and at balance). Stand-in at tt: recovery after the large step 61 us (first cut) ->
   17 us, but the boost started only once NG, and with it the sense node, had risen by
   ~0.3-0.5 V (the diode passes nA only near its V_T; a pA pre-bias sits ~0.3 V lower), i.e.
   after ~5-15 us at 7 mV/us; and after each boost the sense node discharged through its diode
   over tens of us, pulling NG down through Cs and holding VRECT 60-150 mV off the knee (at
   ss_cold VRECT crept from 1.98 to 1.84 V over 40 us with the OTA unbalanced by the Cs current).
   A larger current gain (x40-x80) armed faster but, uncapped, drove NG to 1.28 V and VRECT down
   to 1.23 V after the step (tt). Fix: abandoned for the adaptive tail, which needs no arming (it
   follows the tap) and stores nothing.
2. **Uncapped adaptive tail: NG overshoot and a tap memory.** XTA alone (W = 8, no cap): the
   stand-in step recovered in 1.1-1.7 us at every corner, but in the whole IP (overdrive, tt,
   from rest at the clamp EMF) VRECT, after ~3.7 us near 3.05 V while BV was low, fell to 1.27 V
   (CF = 1 pF) or to 1.65 V and crawled back over ~30 us (CF = 2 pF), with vrect_pp 7.5-8.6 mV in
   the final window. Cause: the tap read high after the drop (0.705 V at VRECT 1.82 V, ratio
   0.387 against the stack's 0.358), i.e. ~37 fC more on the 0.75 pF tap: the stack pulls the tap
   toward its higher ratio at 3 V (0.376) while VRECT sits there, and the pair, run hard by the
   uncapped tail while BV was low (through XBP), carried strong-inversion gate charge; VREF also
   dipped by ~30 mV as VRECT fell fast. Fix: XTL caps the extra tail, XTG turns it off while BV
   is low, and the divider has 4x the area (ratio trimmed as above). After (overdrive, tt):
   VRECT lands at 1.49 V at worst and is back at the knee ~15 us later; final-window
   peak-to-peak 1.6 mV.
3. **Larger feed-forward CF trades the undershoot for a slow approach.** CF = 2 pF and 3 pF
   (XTA W = 8) removed the stand-in undershoot but slowed the approach from above at ss_cold to
   53 and 73 us (the integral path's zero, k gm_ota/CF, moves down with CF). Kept at 1 pF.
4. **Near the knee at ss_cold the pair, not the tail, limits the OTA.** With XTA W = 8 to 32 the
   stand-in recovery at ss_cold stayed at 27-40 us: just above the knee the pair (W/L = 10)
   needs a Vgs close to the tap, the tail node sits at 20-50 mV, the tail devices fall into
   triode and the OTA delivers ~30-60 nA whatever XTA's size. A pair of W = 80 (4x) cut it to
   20-28 us but doubled the idle drain (62 against 31 nA at tt). Not fixed; it is the cause of
   the start-up miss below.
5. **Current-comparator fast path slammed the shunt in the whole IP.** A copy of the OTA's
   tap-side current (XL1's twin) against 1.5 I_U from VBN, switching a ~uA PMOS source into NG,
   with the pair at W = 80: the best stand-in figures of all (step 0.4-0.7 us, near-knee ramp
   peak 2.09 / 2.20 / 2.01 V tt / ss_cold / ff_hot), but in the whole IP at tt (overdrive) NG went
   to 1.59 V, VRECT fell from 3.0 to 0.86 V, pg_ref lost its state (VREF 0.9 V for ~8 us) and
   VRECT took ~30 us to come back; at ss_cold (startup) PG fell at 12.4 us and stayed low.
   Cause: a fixed uA source into NG, released only when the tap is back within ~35 mV, lands NG
   far too high against the real rectifier's low output resistance. Abandoned.
6. **limiter_loop did not settle from NG = 0.95 V in 7 us.** The first shortened bench started
   the shunt gate below every corner's level so that the fast path would lift it: at tt VRECT
   drifted 15 mV over 2 us before the step (`signoff sim signoff/tupwell.toml limiter_loop
   --corner tt`, first run of the new deck). Fix: NG's .ic at 1.10 V, between the corners'
   levels, and 11 us before the first step (31 us in all).
7. **A bench current source as the loop bench's start made it worse.** To start limiter_loop from
   each corner's own state, a bench current source fed VRECT with 300 uA in the operating point
   (the limiter's loop then set VRECT and NG itself) and fell to 0 in 1 us while the RF source
   took over: the hand-over threw VRECT to 1.739 V at ss_cold (drift 14 mV over 2 us at 11 us)
   and 1.755 V at tt (drift 55 mV). Dropped; the bench starts from the typical state (.ic NG =
   1.115 V) again.

#### Figures (schematic; `signoff sim signoff/tupwell.toml BENCH --corner CORNER --out build/sim/BENCH_CORNER`)

| bench: figure (row, limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| overdrive: vout_max_v (overdrive_vout_max, <= 2.0 V) | 1.839 | 1.784 | 1.908 |
| overdrive: vout_min_v (overdrive_vout_min, >= 1.2 V) | 1.812 | 1.779 | 1.832 |
| overdrive: vrect_max_v (overdrive_vrect_max, <= 2.0 V) | 1.817 | 1.788 | 1.836 |
| overdrive: vrect_pp_mv (overdrive_vrect_pp, <= 10 mV) | 1.57 | 5.80 | 0.93 |
| overdrive: vrect_peak_v, whole run (recorded, no row) | 3.090 | 3.254 | 2.890 |
| overdrive: vlvt_max_v, largest voltage across any rectifier lvt device pair (recorded) | 2.057 | 2.110 | 2.024 |
| overdrive: pg_rise_us | 3.78 | 4.03 | 3.01 |
| startup: vout_max_v (startup_vout_max, <= 2.0 V) | **2.118 (missed)** | **2.254 (missed)** | 1.964 |
| startup: vout_v (function_tt >= 1.5 V at tt; function >= 1.2 V) | 1.753 | 1.810 | 1.785 |
| startup: pg_rise_us, pg_edges | 7.89, 1 | 9.53, 1 | 6.19, 1 |
| idle_1v5: drain_na (drain_1v5, <= 600 nA, tt only; the whole row, plan <= 100 nA for the limiter) | 157.0 (first cut 154.7; Iref 20.06 nA, PG high) | - | - |
| limiter_knee: knee_v (limiter_knee, 1.65-1.95 V) | 1.8344 | 1.8412 | 1.7819 |
| limiter_knee: i_1v52_na (recorded) | 34.4 | 6.5 | 250.2 (first cut: ~160 nA at 1.52 V, stand-in) |
| clamp_1v8: iout_ua (clamp_1v8, <= 1 uA), vrect_v | -988.9, 1.874 V | -928.2, 1.879 V | -1023.5, 1.870 V |
| limiter_loop: pm_deg (limiter_pm, >= 45 deg), lower of EN high / EN low; both lower bounds (no overshoot resolved) | 71.8 (72.3 / 71.8); 505 s wall | not run (see Open) | no figure: the bench's own error, drift -1.17 mV over 2 us before the first step (limit 1 mV), NG 1.056 V; 549 s |
The overdrive's VRECT peak (while BV is low, before the limiter may act) puts up to 2.11 V
across a pair of the rectifier's 1.8 V devices (ss_cold), against their 1.8 V rating: recorded,
not held by a row; it lasts ~4 us at each start from rest at the clamp EMF, and it is set by the
back-up path and by when BV rises, not by the fast path.
At ff_hot the knee at 1 uA (1.782 V) is the adaptive tail's own current, which reaches 1 uA
there before the shunt does (the tail's current flows from VRECT through the OTA's branches);
it is not the shunt's knee, and stays inside 1.65-1.95 V and the 2 uA-at-1.52 V budget (250 nA).
The limit of overdrive_vrect_pp, 10 mV: the RF ripple at the clamp current is ~1 mV, the final
window's slow settling after EN rises gave 0.9-5.8 mV; a limit cycle between the adaptive tail
and the OTA would have to swing the tap past VREF by tens of mV, i.e. VRECT by ~0.1 V.


#### Mismatch of the knee (`make limiter-mismatch`, i.e. `signoff sim signoff/tupwell.toml limiter_knee --corner tt --samples 30`)

The limiter alone on a slow ramp (2 V/s) with the real pg_ref giving VREF, VBN and BV
(`benches/limiter_knee.sp`), 30 fixed-seed samples, schematic. The same bench also ran the
30 samples at ss_cold (`--corner ss_cold`):

| corner | nominal knee V | 30 samples: min / max V | mean V | sigma mV |
|---|---|---|---|---|
| tt | 1.8344 | 1.8034 / 1.8682 | 1.8345 | 15.2 |
| ss_cold | 1.8412 | 1.8087 / 1.8786 | 1.8412 | 16.7 |

At 2.8 V/V from the tap to VRECT, 15 mV of knee is ~5.4 mV at the comparison point (pair offset,
stack ratio and VREF together). The highest sample, 1.879 V, leaves 90 mV to 1.97 V, where the
shunt must take the clamp current. Rows limiter_knee (every corner) and limiter_knee_mismatch
(30 samples, tt) hold it to 1.65-1.95 V: above it the clamp row has no margin, below 1.65 V the
limiter would draw near the iout rows' 1.52 V.

#### Open (not met or not done)

- **startup_vout_max is still missed** (2.118 V tt, 2.254 V ss_cold; first cut 2.19 / 2.32 V). In
  start-up at the design-point EMF the reference becomes valid late (PG rises at 7.9 us tt,
  9.5 us ss_cold, with VRECT already at ~2.4-2.6 V), the adaptive tail lifts NG to ~0.5 V within
  ~1 us, the switch's charge of VOUT pulls VRECT back under 2 V, and the excess current left for
  the shunt is small: NG must then climb from ~0.5 to ~0.85-0.95 V with the tap only tens of mV
  above VREF, where XTA adds little and, at ss_cold, the pair itself limits the OTA to ~30-60 nA
  (failure 4). VRECT rises a second time to 2.12 / 2.26 V before the shunt holds it. The near-knee
  ramp of the stand-in shows the same: peak 2.33 / 2.38 / 2.14 V (tt / ss_cold / ff_hot) with the
  cell as built (`python3 -m tupwell.spice CORNER benches/sweeps/limiter_ramp.sp
  cells/limiter.spice`), 2.09 / 2.20 / 2.01 V with the comparator of failure 5 that the whole IP
  could not take. Attempts: capacitive boost (failure 1), adaptive tail W = 8, 16, 32, 48
  (stand-in ramp peak at tt 2.34 -> 2.32 V), a 4x pair (failure 4), the comparator (failure 5).
  What it needs: a near-knee gain stage that is fast at ss_cold, e.g. a pair that works at a
  larger Vgs margin (natives, or a VREF nearer the pair's V_T) with the comparator's uA source
  capped and released by VRECT's slope; not built.
- **limiter_pm at ss_cold (and ff_hot, see the figures)**: the bench starts from the typical
  corner's NG (1.115 V); at ss_cold NG must reach ~1.16-1.18 V, and the approach to the knee
  there takes ~25-40 us (failure 4; the .ic of 1.10 V left 19 mV of drift over 2 us at 11 us),
  so the short bench gives no figure there. It was not run at ss_cold with the final deck. The
  bench is one 37 us transient (505 s at tt against 974 s for the first cut's two 36 us runs).
  At ff_hot it missed its settling guard by 0.17 mV (-1.17 mV over 2 us at 11 us, starting from
  tt's NG of 1.115 V against the 1.056 V that ff_hot needs); a longer first phase or a start
  nearer each corner's NG is the next attempt (three made: NG = 0.95 V, 1.10 V, a bench current
  source in the operating point; failures 6 and 7).
- The idle drain at ff_hot grows by ~50 nA at 1.5 V (XTA; stand-in `limiter_slew.sp` at
  ff_hot: 220 nA against 150 nA for the first cut; the budget there is 2 uA at 1.52 V).
- Not run: the crossings; load_1v0 at tt with the new limiter (the shunt's current at 1.5 V is
  in the knee bench's i_1v52_na: 34 nA at tt); limiter_loop at ss_cold with the final deck;
  mismatch of the fast path's behaviour (only the knee's).

### The whole IP after the merge (second-cut comparator, fast-path limiter, extracted rectifier)

The runs above were made with the first-cut comparator and the rectifier's schematic. After the
three parts were merged, startup, overdrive and limiter_loop ran again at the three corners
(`signoff sim signoff/tupwell.toml BENCH --corner CORNER -j 1`, rectifier **extracted**, the
other blocks schematic), with the benches' EMFs moved to the extracted typical points:
startup 0.2962 V (load_1v0 at tt, extracted, in the layout runs), overdrive and limiter_loop
1.1907 V (`signoff sim signoff/tupwell.toml clamp_1v8 --corner tt`, extracted, before the fast
path; the first cut's schematic points were 0.27375 and 1.106 V).

| bench: figure (row, limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup: vout_max_v (startup_vout_max, <= 2.0 V) | 1.918 | 1.861 | 1.940 |
| startup: vout_v (function_tt, function) | 1.814 | 1.737 | 1.787 |
| startup: pg_rise_us, pg_edges | 7.79, 1 | 9.22, 1 | 6.40, 1 |
| overdrive: vout_max_v (<= 2.0 V) | 1.822 | 1.485 | 1.904 |
| overdrive: vout_min_v (>= 1.2 V) | 1.801 | **1.143 (missed)** | 1.831 |
| overdrive: vrect_max_v (<= 2.0 V) | 1.814 | 1.516 | 1.835 |
| overdrive: vrect_pp_mv (<= 10 mV) | 9.41 | **31.9 (missed)** | 1.22 |
| overdrive: vrect_peak_v, whole run (recorded) | 3.390 | 3.560 | 3.190 |
| overdrive: vlvt_max_v (recorded; 1.8 V rating) | 2.110 | 2.169 | 2.073 |
| overdrive: pg_rise_us | 3.55 | 4.24 | 2.82 |
| limiter_loop: pm_deg (limiter_pm, >= 45 deg) | 68.4 (lower bound) | no figure | no figure |

- **startup_vout_max is met at the three corners** in the merged design (1.918 / 1.861 /
  1.940 V), where the limiter's own runs missed it at tt and ss_cold (2.118 / 2.254 V). Not
  separated by runs; the changes between the two are the comparator's second cut (a resistor
  divider whose tap follows VRECT, PG's rise near 1.40 V at every corner instead of up to 1.45 V)
  and the EMF of the extracted point (0.2962 V against 0.27375 V).
- **overdrive misses at ss_cold** (new failure, met in the limiter's own runs at 1.106 V EMF:
  vout_min 1.779 V, pp 5.8 mV). From rest at 1.1907 V EMF VRECT peaks at 3.56 V while BV is low;
  when BV rises the adaptive tail drives the shunt gate up fast while the tap is far above VREF,
  and once VRECT is below the knee only the OTA's 2 I_U (~7 mV/us) brings the gate down: VRECT
  sags, PG reads 0.74 V at 42 us (VRECT 1.48 V, i.e. PG is crossing), VOUT ends at 1.14-1.48 V
  and VRECT is still climbing through the final window. The fix has to act in the other
  direction too (a release path for NG below the knee, or a cap on NG's excursion); not built.
  Listed in signoff/pending.
- **limiter_loop with a longer settle** (fourth attempt at F2): phase 0's step moved from 11 to
  30 us, phase 1's from 31 to 50 us (a 56 us run, ~13 min a corner alone;
  `signoff sim signoff/tupwell.toml limiter_loop --corner C -j 1`, extracted rectifier). ff_hot
  now settles (drift -0.06 mV before the first step) and gives a figure, which **misses**:
  overshoot 0.251 with EN high, i.e. 43.3 deg, and 0.077 (61.3 deg) with EN low; pm_deg 43.3
  against the locked 45 deg (the first cut's limiter-alone stand-in gave 64.3 deg at ff_hot,
  10 kohm, switch closed; the adaptive tail's ~50 nA at ff_hot is the suspect, not shown by a
  run). ss_cold still ends in the bench's own error (drift -1.54 mV over 2 us at 30 us, VRECT
  1.847 V, NG 1.171 V). With the 56 us deck the CI run (`.ci/run` on a fresh clone, commit
  c39e683) gave 71.8 deg at tt (73.1 EN high, 71.8 EN low; a lower bound), 43.3 deg at ff_hot and
  the same error at ss_cold.
  Listed in signoff/pending.

### After the merge: the sag after an overdrive at ss_cold (release path; native pair tried)

Runs: `signoff sim signoff/tupwell.toml BENCH --corner C -j 1 --out build/sim/NAME` (rectifier
**extracted**, the other blocks schematic), with a development copy of `benches/overdrive.sp`
that also saved the limiter's nodes and printed 0.5-us means (not kept); its figures are the
bench's own. Probes of the limiter and pg_ref alone (VRECT from a source, or a current-source
stand-in for the rectifier, `python3 -m tupwell.spice CORNER DECK cells/limiter.spice
cells/pg_ref.spice`, scratch decks under build/dbg/, not kept) are named as such.

**What the timeline showed** (overdrive, ss_cold, the merged design): VRECT sits at 3.50 V while
BV is low; BV rises at ~3.4 us with VBN still overdriven by the reference's start-up (VBN 1.0-1.5
V against 0.79 V settled), so the OTA's tail and the adaptive tail's cap (both mirrored from VBN)
carry tens of uA: NG reaches 1.34 V within 0.5 us, and VRECT falls from 3.5 to 1.18 V in
~1 us. Then NG stays at 1.19 V for ~30 us with VRECT at 1.12-1.44 V (above NG only by tens of mV
at first): the shunt pins VRECT, and the OTA, whose VREF-side device needs a Vgs close to VREF,
works with its tail node at 20-50 mV, its tail in triode, and gives NG ~10 nA of pull-down,
about what CF feeds in as VRECT creeps up (~7 mV/us x 1 pF). PG stayed high through it (VRECT
1.18 V; the comparator's own state after the fall, not looked into further). This is design
failure 4 above, now in the whole IP.

**Attempt 2: a release path** (kept; `cells/limiter.spice`, XL3, XQ, XRP, XRN, XRL): a copy of
the pair's tap-side current against ~I_U/4 switches a pull-down on NG through an inverter. The
probe (VRECT from a source: 3.5 V, then 1.15 V; ss_cold) showed why it is slow: after the fast
path's uA the mirror gate pm sits at ~0.2 V and recovers only through XL1's subthreshold current,
and VBN itself recovers from the reference's overdrive over ~20 us (0.69 -> 0.77 V), so the sink
is weak; q fell ~15 us after the drop. It also cannot act at NG's floor (the VREF-side device has
no drain voltage there and the whole tail flows through the tap side: q is high at idle; the
idle probe with the native pair of attempt 3 read I1 = 29 nA of the 40 nA tail). In the whole IP it released NG once, ~9 us after
the drop, and VRECT came back:

| overdrive (extracted rectifier) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vout_max_v (<= 2.0 V) | 1.815 | 1.700 | 1.905 |
| vout_min_v (>= 1.2 V) | 1.794 | 1.680 (was 1.143) | 1.831 |
| vrect_max_v (<= 2.0 V) | 1.799 | 1.704 | 1.835 |
| vrect_pp_mv (<= 10 mV) | 2.36 (was 9.41) | **20.26 (missed; was 31.9)** | 1.30 |

At ss_cold VRECT is still climbing through the final window (1.686 -> 1.699 V over 42-44 us,
NG flat at 1.173 V): the slow approach from below the knee, failure 4 again. The other rows
with the release path (same runs): startup vout_max_v 1.922 / 1.861 / 1.942 V and vout_v
1.813 / 1.736 / 1.786 V (tt / ss_cold / ff_hot); limiter_loop pm_deg 72.0 at tt (a lower
bound); limiter_knee 1.8344 V at tt, 30 samples 1.8067-1.8594 V; idle_1v5 drain 302.3 nA (5 nA
more, XQ); clamp_1v8 -914.0 uA at ss_cold.

**Attempt 3: a native input pair** (tried, not kept). Natives (nfet_05v0_nvt, W = 20, L = 2,
body on VSS) need a Vgs of ~0.2 V, so the tail node sits at ~0.4 V and the tail gives its full
2 I_U at every corner; with it the release path's copy was made 4x (XL3 W = 8) against an I_U
sink (XQ W = 2, L = 4). Overdrive at ss_cold met every row: vout_min 1.765 V, vrect_max 1.771 V,
VRECT p-p **2.30 mV**, vout_max 1.786 V (the release acted ~3 us after the drop). But NG's floor is
now that tail node (0.44 V at idle, tt; idle probe), and the fast path's XTA, whose drain is the
tail node, gets ~0.4 V of drain where it had 15 mV: the idle probe (limiter and pg_ref at 1.5 V)
drew 175 / 599 nA at tt / ff_hot against 111 / 331 nA, the knee at 1 uA fell to **1.654 V at
ff_hot** (30 samples there 1.632-1.679 V, 9 under 1.65 V), and startup at tt **missed**
function_tt (vout_v 1.4999 V) and startup_vout_max (2.041 V); ss_cold 1.608 / 1.854 V and ff_hot
1.733 / 1.897 V met; idle_1v5 351.8 nA at tt, clamp_1v8 -944.7 / -1027.9 uA at ss_cold /
ff_hot. Smaller natives (W = 4, L = 8; idle probe: floor 0.37 V) and a smaller XTA (W = 4 or 2:
ff_hot idle 400 / 386 nA) were probed at idle only. Rejected for the start-up miss at tt;
the next step is a native pair with the adaptive tail moved off the tail node's new headroom.

Attempt 1 was the adaptive tail itself (the section before). overdrive_vrect_pp at ss_cold
stands in `signoff/pending` with these three attempts and its best figure, 20.26 mV.

The CI run on a fresh clone at commit bedc962 (release path in) gave the same overdrive and
start-up figures as these runs, limiter_loop 72.0 deg at tt and **42.1 deg at ff_hot** (EN high,
overshoot 0.265; 60.5 deg EN low; 43.3 deg before the release path), and the same settling error
at ss_cold.

**limiter_pm, attempt 5**: the adaptive tail's gate moved from the tap to the next node down (s4)
so that at ff_hot it adds ~30x less near the knee: startup at tt missed startup_vout_max
(2.266 V, vout_v 2.038 V) and limiter_loop at ff_hot ended in the bench's settling error
(phase 1). Rejected.

### limiter_pm at ff_hot: the adaptive tail's near-knee current shown as the cause (attempts 6, 7)

Runs: `signoff sim signoff/tupwell.toml BENCH --corner C -j 1 --samples 0 --out build/sim/NAME`
(rectifier extracted) on a scratch copy of the cell with a poly resistor (res_high_po, w = 0.35)
between XTA's source and XTL, which cuts XTA's current where it is large (~1 uA at the knee at
ff_hot) and leaves tens of nA nearly alone:

| XTA source resistor | limiter_pm at ff_hot | knee at ff_hot | startup vout_max tt / ff_hot | startup vout_v tt / ff_hot |
|---|---|---|---|---|
| none (as built; CI run at bedc962) | 42.1 deg | 1.7805 V | 1.922 / 1.942 V | 1.813 / 1.786 V |
| l = 140 um (~150 kohm) | **69.9 deg** | 1.8287 V | **2.217 / 2.022 V (missed)** | 1.749 / 1.767 V |
| l = 35 um (~37 kohm) | **53.1 deg** | 1.8007 V | **2.160 V (missed)** / 1.991 V | 1.739 / 1.762 V |

So the ff_hot margin is the adaptive tail's doing, as suspected: with its near-knee current cut
the loop has 53-70 deg. But the start-up's overshoot at tt is held by the same device at uA
(VRECT 2.0-2.4 V while the switch takes VOUT up), and any cut large enough for the margin lets
VOUT pass 2.0 V at tt. Not kept. What would serve both: a fast path whose gain is set by the
distance from the knee rather than by a device's threshold (e.g. tail current from a replica of
the tap's excess over VREF), or a start-up that brings the reference up before VRECT overshoots;
not built.

## Monitor (pg_ref, pg_comp, load_switch): design notes, first cut

All runs: `python3 -m tupwell.spice CORNER DECK CELLS --out build/monitor/...` (schematic, estimated wire loads).

### Design failures met (cause, fix, run)
1. Oguey self-cascode current reference (trial build/monitor/dev/core.sp, tt): with a 1:1 mirror the
   loop either died (M1 W=32) or ran away to uA (W=8, 16), and at W=4 its current followed VRECT
   (14 -> 56 nA from 1.5 to 2 V). Cause: no well-defined moderate-inversion operating point at
   these sizes. Fix: weak-inversion beta multiplier (K = 4) over a res_high_po resistor.
2. BV high with a dead loop (build/monitor/dev/reft.sp, ss_cold): the first start-up (NMOS pulling
   the PMOS diode's gate) sent its current through the mirror into the BV detector, and at
   ss_cold the loop only started at VRECT ~1.6 V while BV read high from 0.9 V. Cause: start-up
   current mirrored into PC, N's leak too weak. Fix: native start-up follower from VRECT into
   VBN gated by NB (starts from ~0.9 V at ss_cold), stronger native leak on N.
3. PG followed a 100 ns VRECT step to 1.2 V (ref_start first run, tt: m_pg1 = 1.21 V). Cause:
   PGB and NB start at 0 V, so the output inverters' PMOS pull their outputs to VRECT before
   any bias exists. Fix: 50 fF MIM from VRECT to PGB (pg_comp) and to NB (pg_ref), 50 fF to
   VSS on O1 and N. After: pg_max_v = 3.4 mV at tt.
4. Output stage fell before the latch (pg_ramp debug, tt): PO = 2 x PD1 against 1 x I_U read the
   analog split, so PG fell at +27 mV input instead of at the latch's flip (hysteresis 42 mV).
   Fix: PO = 4 x PD1, which O1 follows in either latched state.
5. Soft start too fast (pg_ramp debug, tt): with 2 x L=20 pull-down and 0.8 pF Miller cap the
   switch closed in < 20 us, ~50 uA into 100 pF. Fix: 3 x L=20 pull-down, 1.8 pF; now ~49 us
   from PG to gate low, ~5 uA into 100 pF (tt). Not yet run against C_R + a 30 uA source.
6. Hysteresis too large (177 mV tt, 254 mV ss_cold, 144 mV ff_hot against ~100 mV, 60-140
   mV at corners) and the rise threshold high (1.396 tt, 1.454 ss_cold). First cut: changing beta
   from 1.4 to 1.29 did not reduce it (142 -> 177 mV at tt). Cause, found in the second cut
   (section "Second cut of pg_comp" below): the latch's delay on the bench's 1 V/ms ramp, not its
   static hysteresis. The same first-cut comparator gives 171 mV at 1 V/ms, 73 mV at 0.1 V/ms and
   43 mV at 0.01 V/ms (tt, schematic): the static part, ~21 mV at the inputs, is the n*Ut*ln(beta)
   that the latch should give. The side that the latch leaves must slew a PMOS Vsg (~0.8 V) on
   ~0.35 pF with only the pair's excess current, which grows from zero with the ramp: ~95 us, i.e.
   +95 mV on the rise. At ss_cold the PMOS-diode divider (22 pA) also lagged the ramp by ~60 mV
   referred to VRECT. Fixed in the second cut: resistor divider, faster latch, hysteresis 89 mV
   at tt (pg_hyst and pg_fall rows).
7. Process miss: the monitor sweep was first run after the reference had been sized (only trial
   decks ran before); its first and final tables below are the same design.

### Threshold chain
VRECT_rise = 2 * (VREF + Vh_in/2 + Vos); k = 1/2 by two equal PMOS diodes (body = own source).
Measured at tt: VREF 0.650 V at the trip, VDIV at rise 0.698 V (+48 mV), at fall 0.610 V (-36 mV).

### Monitor sweep (benches/sweeps/monitor_sweep.sp; VRECT 0->2 V in 20 ms, uic)
Columns: VRECT (V), VREF (V), Iref (nA, bench copy of VBN device), BV (V), PG (V).

#### ss_cold: python3 -m tupwell.spice ss_cold benches/sweeps/monitor_sweep.sp cells/pg_ref.spice cells/pg_comp.spice --out build/monitor/sweep_ss_cold
```
 0.000  0.0001    0.000   0.000   0.000
 0.100  0.0999    0.001   0.047   0.000
 0.200  0.1997    0.001   0.066   0.000
 0.300  0.2988    0.001   0.013   0.000
 0.400  0.3935    0.001   0.003   0.000
 0.500  0.4684    0.006   0.001   0.000
 0.600  0.5048    0.021   0.000   0.000
 0.700  0.5377    0.114   0.000   0.000
 0.800  0.5728    0.474   0.000   0.000
 0.900  0.6137    3.264   0.000   0.000
 1.000  0.6366   10.359   1.000   0.000
 1.100  0.6418   13.285   1.100   0.000
 1.200  0.6437   14.137   1.200   0.000
 1.300  0.6452   14.741   1.300   0.000
 1.400  0.6466   15.286   1.400   1.400
 1.500  0.6479   15.810   1.500   1.500
 1.600  0.6492   16.330   1.600   1.600
 1.700  0.6505   16.854   1.700   1.700
 1.800  0.6518   17.386   1.800   1.800
 1.900  0.6531   17.931   1.900   1.900
 2.000  0.6544   18.492   2.000   2.000
```

#### tt: python3 -m tupwell.spice tt benches/sweeps/monitor_sweep.sp cells/pg_ref.spice cells/pg_comp.spice --out build/monitor/sweep_tt
```
 0.000  0.0001    0.001   0.000   0.000
 0.100  0.1000    0.001   0.012   0.000
 0.200  0.2000    0.001   0.004   0.000
 0.300  0.2999    0.005   0.001   0.000
 0.400  0.3992    0.021   0.000   0.000
 0.500  0.4899    0.084   0.000   0.000
 0.600  0.5496    0.286   0.000   0.000
 0.700  0.5799    0.931   0.000   0.000
 0.800  0.6147    4.203   0.000   0.000
 0.900  0.6374   12.030   0.900   0.000
 1.000  0.6440   16.171   1.000   0.000
 1.100  0.6461   17.282   1.100   0.000
 1.200  0.6478   18.004   1.200   0.000
 1.300  0.6492   18.635   1.300   0.000
 1.400  0.6507   19.230   1.400   1.399
 1.500  0.6520   19.805   1.500   1.499
 1.600  0.6534   20.368   1.600   1.599
 1.700  0.6547   20.923   1.700   1.699
 1.800  0.6560   21.473   1.800   1.799
 1.900  0.6573   22.018   1.900   1.899
 1.999  0.6585   22.574   1.999   1.998
```

#### ff_hot: python3 -m tupwell.spice ff_hot benches/sweeps/monitor_sweep.sp cells/pg_ref.spice cells/pg_comp.spice --out build/monitor/sweep_ff_hot
```
 0.000  0.0001    0.001   0.000   0.000
 0.100  0.1000    0.002   0.001   0.000
 0.200  0.2000    0.013   0.001   0.000
 0.300  0.3000    0.050   0.001   0.000
 0.400  0.3997    0.371   0.000   0.000
 0.500  0.4971    1.055   0.000   0.000
 0.600  0.5792    3.008   0.000   0.000
 0.700  0.6266    9.523   0.000   0.000
 0.800  0.6424   17.334   0.800   0.000
 0.900  0.6481   21.385   0.900   0.000
 1.000  0.6503   22.640   1.000   0.000
 1.100  0.6521   23.495   1.100   0.000
 1.200  0.6536   24.244   1.200   0.000
 1.300  0.6552   24.947   1.300   0.000
 1.400  0.6566   25.625   1.400   1.393
 1.500  0.6581   26.286   1.500   1.494
 1.600  0.6595   26.936   1.600   1.594
 1.699  0.6609   27.576   1.699   1.694
 1.798  0.6622   28.208   1.798   1.794
 1.896  0.6636   28.830   1.896   1.892
 1.993  0.6649   29.420   1.993   1.989
```

### Bench figures (first cut)
| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pg_ramp rise_v (V) | 1.39626 | 1.45428 | 1.39315 |
| pg_ramp fall_v (V) | 1.21953 | 1.20078 | 1.24947 |
| pg_ramp hyst_v (V) | 0.176726 | 0.253501 | 0.143686 |
| pg_ramp early_v (V) | 7.7e-6 | 4.3e-5 | 1.7e-6 |
| ref_start iref_na | 17.25 | 13.10 | 23.86 |
| ref_start pg_max_v (V) | 0.0034 | 0.0077 | 0.0017 |
| VREF at VRECT 1.5 V (sweep) | 0.652 | 0.648 | 0.658 |
| drain pg_ref at 1.5 V (nA) | 74.8 | 60.4 | - |
| drain pg_comp at 1.5 V (nA) | 51.3 | 30.0 | - |
| switch Ron at 1.5 V, 100 uA (ohm) | 213 | 244 | - |
Driver static at 1.5 V, tt: 1.5 nA (PG, EN high), 0.93 nA (PG low).
Mismatch (30 samples) not run.

## Monitor, second cut: the comparator's hysteresis (F3), the corner reader (F4), the crossings

All figures below are from the **schematic** (estimated wire loads), ngspice-45, one thread,
run on this branch on 2026-12-24. `signoff sim` runs are named with their command; design runs
went through `python3 -m tupwell.spice CORNER DECK CELLS --out DIR` with scratch copies of the
benches under `build/f3/` (not kept): `probe3.sp` is `benches/pg_ramp.sp` with the inner nodes
saved and their crossings measured, and its copies with the ramp 10 and 100 times slower.

### How the cause was shown (first-cut pg_comp, tt)

1. **The hysteresis follows the ramp rate.** `benches/pg_ramp.sp` and copies with the ramp slowed
   (`python3 -m tupwell.spice tt DECK cells/pg_ref.spice cells/pg_comp.spice
   cells/load_switch.spice`):

   | ramp | rise_v | fall_v | hyst_v |
   |---|---|---|---|
   | 1 V/ms (the bench) | 1.3963 | 1.2253 | 171 mV |
   | 0.1 V/ms | 1.3423 | 1.2694 | 73 mV |
   | 0.01 V/ms | 1.3239 | 1.2804 | 43 mV |

   The static hysteresis, 43 mV at VRECT or ~21 mV at the inputs (k = 1/2), is close to what the
   latch should give, 2*m*ln(beta) = 30 mV at m = 60 mV (below), less the pair's drain-induced
   offset (item 4 of the failures below). The rest is delay.
2. **Where the delay is.** The inner nodes at 1 V/ms: VDIV - VREF crosses zero at VRECT = 1.3016 V
   (rising) and 1.2956 V (falling); D1, the side that the latch leaves, starts to fall from VRECT
   at ~1.32 V, is still at 0.74 V at 1.38 V, crosses D2 at ~1.39 V, and PG rises at 1.3963 V.
   The pair's currents, 5.28 and 8.17 nA at -26 mV and 11.33 and 4.92 nA at +48 mV, give
   m = n*Ut = 58-60 mV. Before the feedback takes over, D1 must fall by a PMOS Vsg (~0.8 V) on
   ~0.35 pF (four 7/4 PO gates, PD 7/4, PX 9/4) with only the excess current i1 - beta*i2, which
   grows from zero as G*(dV/dt)*t with G ~ It/(2m) ~ 110 nA/V and 0.5 V/ms at the inputs:
   t = sqrt(2*C*dV/(G*dV/dt)) ~ 100 us, i.e. ~100 mV of VRECT, against the 95 mV measured.
3. **The divider lagged at ss_cold.** The first cut's two PMOS diodes alone at VRECT = 1.3 V
   (`build/f3/div.sp`, operating point) carry 0.022 nA at ss_cold, 0.52 nA at tt and 16.5 nA at
   ff_hot. In the first cut at ss_cold (probe3.sp) VDIV - VREF crossed zero at VRECT = 1.361 V
   rising and 1.240 V falling (1.302 and 1.296 V at tt): the tap lagged VRECT/2 by ~30 mV on the
   ramp, ~60 mV referred to VRECT each way, on top of the latch's delay. With that divider and a
   faster latch (variant u24 below) the rise at ss_cold was still 1.468 V.

### Design steps (variants of pg_comp, pg_ramp at 1 V/ms; build/f3/gen3.py, tupwell.spice)

Hysteresis at tt / ss_cold / ff_hot unless said. Units are separate pfet_g5v0d10v5 instances.

| variant | change | hysteresis (mV) | what it showed |
|---|---|---|---|
| first cut | - | 171 / 251 / 141 | delay-dominated (above) |
| a | PMOS L = 1 (PD 1.75, PX 2.25 um), tail 4 I_U | 33 (0.01 V/ms: 7) | faster, but little static hysteresis |
| c | PD 0.84, PX 1.68 um at L = 4 (beta 2) | 46 (0.01 V/ms: 8.5; beta 1.5: 10) | beta by two widths is not a current ratio (narrow devices): failure 1 |
| u24 | units 1.5/2: PD 2, PX 4, PO 2; tail 4 I_U | 90 / 80 / 167 | ss_cold rise 1.468 V (divider lag); fall on the analog split: failure 2 |
| r11 | u24 with 11 + 11 res_high_po segments | 87 / 49 / 170 | the tap crosses at 1.293/1.287 V (ss_cold): divider fixed |
| q2 | pair 40/2, tail 6 I_U, units 1/2: PD 3, PX 4, PO 6 | 82 / 92 / 80 | O1 follows the latch; trip centre 1.30 V |
| s2 | q2, tail 4 I_U, divider 14 over 13 | 92 / 101 / 90 | rise 1.401 V at tt; 30 samples 57-130 mV: failure 3 |
| w1 | units 2/4: PD 4, PX 5, PO 2; MO 2/8; tail 6; pair 40/2 | 100 / 121 / 92 | 30 samples at tt 81-119 mV (sigma 10.5) |
| z3 | w1 with pair 20/0.5 | 37 / 57 / - | failure 4 |
| z1 | w1 with pair 80/2 | 107 / 123 / - | more drain charge on D, slower |
| z2 | w1 with pair 40/1 | 89 / 106 / 82 | chosen: cells/pg_comp.spice |

Mismatch of the variants: `signoff sim signoff/tupwell.toml pg_ramp --corner tt` with the variant
in `cells/` (30 samples).

### The second cut (cells/pg_comp.spice)

A divider of 27 res_high_po segments (w = 0.35, l = 880 um), 14 over the tap and 13 under it
(k = 13/27, trip centre VREF/k ~ 1.35 V); a pair nfet_g5v0d10v5 W/L = 40/1 on a 6 x I_U tail;
a latch of 4 diode and 5 cross-coupled pfet units (W/L = 2/4) a side, beta = 5/4 by count; PO of
2 units against MO (W/L = 2/8, ~0.55 I_U). The reasons are beside the devices. pg_ref is
unchanged: the cause was not there.

`signoff sim signoff/tupwell.toml pg_ramp --corner X --out build/sim/pg_ramp_X` (schematic; the
30 samples are the rows' mismatch run):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rise_v (V) | 1.3991 | 1.3992 | 1.4089 |
| fall_v (V) | 1.3104 | 1.2937 | 1.3271 |
| hyst_v (mV) | 88.7 | 105.5 | 81.9 |
| early_v (V) | 7.7e-6 | 4.3e-5 | 1.7e-6 |
| 30 samples: rise_v (V) | 1.375-1.417 (sigma 9.6 mV) | 1.377-1.417 | see open point a |
| 30 samples: fall_v (V) | 1.279-1.336 (sigma 13.6 mV) | 1.256-1.322 | see open point a |
| 30 samples: hyst_v (mV) | 71.2-108.6 (sigma 10.2) | 87.5-129.3 | see open point a |
| 30 samples: early_v (V) | <= 1.1e-5 | <= 6.6e-5 | - |

(`signoff sim` runs the samples at the corner it is given; the sign-off runs them at tt only.)

The other rows of the monitor, `signoff sim signoff/tupwell.toml BENCH --corner X` (schematic):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ref_start iref_na (ref_startup >= 10) | 17.00 | 13.25 | 24.23 |
| ref_start pg_max_v (ref_pg_low <= 0.3) | 0.0034 | 0.0077 | 0.0017 |
| idle_1v5 drain_na (drain_1v5 <= 600, tt) | 295.2 (Iref 20.1 nA, PG 1.499 V) | - | - |

- pg_comp alone at VRECT = 1.5 V, tt, PG high: 191.8 nA (tail 109, MO 10.8, divider ~72),
  against its 250 nA budget (`python3 -m tupwell.spice tt build/f3/comp_drain.sp
  cells/pg_ref.spice cells/pg_comp.spice`, the comparator's VRECT pin through its own 0 V
  source). The first cut drew 51.3 nA; the whole drain rose from 154.7 to 295.2 nA.
- R4 (`make monitor-sweep`, VRECT 0 -> 2 V in 20 ms): at ss_cold BV is high from 1.0 V, PG reads
  0 at 1.1, 1.2 and 1.3 V and 1.4 V at 1.4 V; at tt and ff_hot BV is high from 0.9 and 0.8 V,
  PG low to 1.3 V and high at 1.4 V. VREF at 1.5 V: 0.648 (ss_cold), 0.652 (tt), 0.658 V (ff_hot), as in the first cut.
- Currents at 1.5 V (`build/f3/opp.sp`): tail 76.9 / 109.2 / 151.5 nA (ss_cold / tt / ff_hot),
  CS 61 / 113 / 189 mV, tap VDIV/VRECT = 0.4814 (13/27 = 0.4815).
- 300 samples at tt (`signoff sim signoff/tupwell.toml pg_ramp --corner tt --samples 300 -j 1
  --out build/sim/pg_ramp_tt_300`): rise_v 1.369-1.423 V (sigma 9.8 mV), fall_v 1.278-1.343 V
  (sigma 12.1 mV), hyst_v 64.8-110.4 mV (sigma 9.0 mV), early_v <= 1.5e-5 V: every sample
  inside pg_rise, pg_fall and pg_hyst.
- Start-up at tt (`signoff sim signoff/tupwell.toml startup --corner tt --out
  build/sim/startup_tt`): PG rises at 7.74 us, one edge; VOUT 2.075-2.326 V in the final window
  (function_tt and function met; startup_vout_max missed, see failure 7).

### Design failures met in the second cut (cause, fix, run)

1. **beta by two widths.** Variant c (PD 0.84 um, PX 1.68 um, L = 4) gave 8.5 mV of static
   hysteresis at 0.01 V/ms with beta = 2 and 10 mV with beta = 1.5 (`python3 -m tupwell.spice
   tt probe3_vslow.sp ...`): at these widths the current ratio of two devices is not their width
   ratio. Fix: beta by a count of equal units.
2. **PG fell on the analog split.** Variant u24 (tail 4 I_U, pair 10/4): at tt PG fell at
   VRECT = 1.304 V while the latch flipped back only at 1.2005 V; CS sat at 11-30 mV, so the tail
   was in triode and I1 fell below MO's current before the latch moved. Fix: pair W/L = 40
   (CS 61-189 mV at 1.5 V), tail 6 I_U, PO against a weaker MO (L = 8).
3. **PO too strong.** u24 with PO = 2 x PD1 (`gen3.py u24o4`, tt): fall 1.2065 V, hysteresis
   186 mV: O1 then waited for the leaving side to slew all the way. Fix: PO = PD1/2 against MO at
   ~0.55 I_U, which still keeps O1 on the latch's state (failure 2).
4. **The pair's drain-induced offset against the latch.** With the pair at L = 0.5 (variant z3)
   the hysteresis fell to 37 mV (tt): the side that the latch leaves has the higher drain voltage,
   which raises its current, i.e. a negative hysteresis. L = 1 costs ~10 mV (z2 89 against w1
   100 mV at tt) and was kept for its lower drain charge.
5. **Small units: mismatch.** Units of 1/2 (2 um2, variant s2): 30 samples gave 56.8-130.2 mV
   (sigma 18.1 mV; `signoff sim signoff/tupwell.toml pg_ramp --corner tt`), below 60 mV in one
   sample. Fix: 2/4 units (8 um2): sigma 10.2 mV over 30 samples, 9.0 mV over 300.
6. **A capacitor to make the PMOS divider follow the ramp.** 60 fF of MIM from VRECT to the tap
   (u24c60) made the tap run ahead of VRECT/2 at ss_cold instead (tap crossing at 1.209 V
   rising, 1.289 V falling, against 1.362/1.234 V without it): ~2 mV of VRECT per fF at ss_cold,
   too sensitive to the parasitics. Fix: the resistor divider.
7. **The start-up overshoot grew (open).** startup at tt gives VOUT up to 2.326 V in the final
   window, against 2.192 V with the first-cut comparator (the same command on an export of the
   first cut, `git archive 6f98a02`, in build/fc). Cause: the first cut's PMOS-diode divider drew
   0.93 uA at VRECT = 2.0 V, 5.4 uA at 2.2 V and 10.6 uA at 2.3 V (tt, `build/f3/div.sp`), an
   unintended shunt that held VRECT down while the limiter's OTA slewed its shunt gate (limiter
   alone with reference and comparator from rest, VRECT source at 2.3 V through 1 kohm,
   `build/f3/lim_start.sp`: 11.4 uA drawn 15-60 us after the ramp with the first-cut comparator,
   1.8 uA with the second). The resistor divider draws ~0.1 uA there. Not mended here: the
   overshoot is the limiter's slow large-signal path (design-review F1, row startup_vout_max,
   pending), which is being built in the limiter's own work.
8. **Process.** The first mismatch runs of `signoff sim` (30 samples, a few seconds each) ran
   without `-j`, i.e. on as many cores as the tool takes; later runs used `-j 1`.

### Open points (not met or not done here)

a. **pg_ref did not start in one mismatch sample at ff_hot (fixed after this section's runs).**
   `signoff sim signoff/tupwell.toml pg_ramp --corner ff_hot` (30 samples at ff_hot): in sample 15
   PG never rose; BV stayed low and VREF climbed with VRECT (0.71-0.78 V). `signoff sim
   signoff/tupwell.toml ref_start --corner ff_hot --samples 30`: iref_na 14.8-229.6 nA, the
   229.6 nA being sample 15; the same with the first-cut comparator (14.5-230.3 nA), so the cause
   is in pg_ref. Inner nodes of sample 15 at VRECT = 1.2 V (its ref_start deck with the inner
   nodes printed): the start-up follower MS carries 203 nA into VBN, the mirror PC 48 nA, the
   replica MR1+MR2 45 nA and the leak ML 2.7 nA, so N sits at 0.31 V, NB stays high and MS never
   lets go: MS lifts VBN, which raises the replica's current with the loop's and eats the
   detector's margin, and the native leak ML (Vgs = 0, whose current follows its mismatched Vth
   exponentially) takes the rest. A trial with MS at L = 20 instead of 4 still locked (MS 69 nA,
   PC 36 nA, replica 33 nA, N 0.44 V; iref 96 nA). Fix: ML at L = 16 instead of 4 (a quarter of
   its W/L). Sample 15 alone, rerun from its deck with signoff's start-up file: iref 17.7 nA with
   ML at L = 16, 95.9 nA with MS at L = 20 alone, 17.7 nA with both (ML alone kept). After, 30
   samples each (`signoff sim signoff/tupwell.toml ref_start --corner X --samples 30`): every
   sample starts, iref_na 14.8-31.6 nA at ff_hot, 9.18-23.3 nA at tt, 6.68-18.8 nA at ss_cold;
   pg_ramp at tt and ff_hot unchanged (rise 1.3991 / 1.4089 V, hysteresis 88.7 / 81.9 mV, their
   30 samples 71.2-108.6 / 65.9-98.8 mV). `benches/ref_start.sp` now ends in an error when BV is
   not high 2 ms after the step or the ramp (a stuck start-up passes a lowest-current figure);
   with ML back at L = 4 in a scratch copy, the same 30-sample run at ff_hot fails sample 15 with
   that error.
b. **Reference current over mismatch.** `signoff sim signoff/tupwell.toml ref_start --corner X
   --samples 30`: iref_na 9.18-23.3 nA at tt (9.43-24.0 with the first-cut comparator) and
   6.68-18.8 nA at ss_cold, below the 10 nA of ref_startup in some samples; ref_startup has no
   mismatch row. Cause not looked into.
c. **The thresholds move with the ramp rate.** The second cut at tt (probe3.sp and its slowed
   copies): hysteresis 88.6 mV at 1 V/ms, 42.9 mV at 0.1 V/ms, 26.2 mV at 0.01 V/ms; rise 1.399,
   1.377, 1.362 V. Two thirds of the hysteresis that pg_hyst judges at the bench's 1 V/ms is still
   the latch's delay; the static part is ~13 mV at the inputs. At 10 V/ms (probe3.sp with the
   ramp 10 times faster) PG rises at 1.502 V and falls at 1.166 V, below the output range (first
   cut: 1.588 and 0.988 V). In use VRECT moves at about the net current over C_R (10 uA into
   88 pF is ~110 V/ms), so PG rises and falls later than the bench's figures. A faster latch needs
   less charge on D1/D2 (more mismatch, failure 5) or more tail current (pg_comp is at 192 of its
   250 nA).

### Start-up at the other corners

`signoff sim signoff/tupwell.toml startup --corner X -j 1 --out build/sim/startup_X` (schematic):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pg_rise_us, pg_edges | 7.74, 1 | 9.21, 1 | 6.40, 1 |
| vout_v (function >= 1.2 V, function_tt >= 1.5 V at tt) | 2.075 | 2.069 | 2.004 |
| vout_max_v (startup_vout_max <= 2.0 V) | 2.326 | 2.418 | 2.135 |
| first cut, vout_max_v (CI run, signoff/pending) | 2.192 | 2.32 | 1.99 |

The function rows hold at every corner; startup_vout_max is missed at all three, now also at
ff_hot (failure 7 above).

### The corner reader (design-review F4)

`tupwell/spice.py` no longer writes the corner table: it reads the three corners (process,
temperature, res/cap, vdd) from `signoff/tupwell.limits.toml` with Python's tomllib, and makes
the crossings from them (`crossings()`): ss_cold with ff_hot's res/cap (`ss_cold_rclow`), ff_hot
with ss_cold's (`ff_hot_rchigh`), and tt with each (`tt_rchigh`, `tt_rclow`). A missing or
garbled file, a corner whose res and cap differ, or no corner is an error. The header's `vdd`
now comes from the corner too (1.5 V at all three). `python3 -m tupwell.spice` accepts the
corners and the crossings by name; `make tables`, `make limiter-sweep`, `make monitor-sweep`
choose from the same table. Tests: `python3 -m pytest -q tests/test_spice_corners.py` (9
passed): the project's corners, a limits file with unequal vdd and temperature per corner and the
four crossings made from it, the header of a crossing, and six inputs that must fail.

### The crossings (`make crossings`)

`make crossings` runs `python3 -m tupwell.crossings --jobs 2 --out build/crossings`: each
block's shortest bench at the four crossings, and the rectifier alone at ff_hot with VRECT held
at 1.2 V (rect_dev with vrect = 1.2). It prints one table (also `build/crossings/crossings.md`),
holds each figure to the row that judges it in the sign-off (limits read from the two
configuration files; drain_1v5 only at the typical-process crossings), the rectifier alone to
the load_1v0 rows' limits and the limiter alone to its knee budgets of the plan, and exits
non-zero when a run fails or a figure misses. It is a design run, not the sign-off. Tests of
its parsing and verdict: `python3 -m pytest -q tests/test_crossings.py` (9 passed: figures read
from a deck's echo and .meas lines and from the limiter's knee line; a missing, doubled, empty
or garbled figure, a truncated output and an unreached knee current fail; the rows that hold
each figure at a crossing; the verdict with one and two limits in both orders).

Run on 2026-12-24 at commit d7f663c (schematic), 21 runs, 0 failed, 0 missed, ~4.5 min with two
runs at once. The cells were those of this branch: pg_comp's second cut; pg_ref, load_switch,
limiter and rectifier as in the first cut (the limiter and the rectifier are being changed in
other work; this run did not see those changes, and `make crossings` is to be rerun once they
are in).

| block | crossing | figures (verdict against the row or budget) |
|---|---|---|
| rectifier | ss_cold_rclow | iout_ua 34.63 (ok); pce_pct 53.88 (ok); stack_ratio 2.901 (ok) |
| rectifier | ff_hot_rchigh | iout_ua 44.19 (ok); pce_pct 52.29 (ok); stack_ratio 2.933 (ok) |
| rectifier | tt_rchigh | iout_ua 41.23 (ok); pce_pct 53.74 (ok); stack_ratio 2.929 (ok) |
| rectifier | tt_rclow | iout_ua 40.94 (ok); pce_pct 53.81 (ok); stack_ratio 2.911 (ok) |
| limiter | ss_cold_rclow | i_1v50_na 5.776; i_1v52_na 6.552 (ok); i_1v97_ua 2438 (ok) |
| limiter | ff_hot_rchigh | i_1v50_na 147.3; i_1v52_na 159.4 (ok); i_1v97_ua 2334 (ok) |
| limiter | tt_rchigh | i_1v50_na 28.68; i_1v52_na 31.44 (ok); i_1v97_ua 2425 (ok) |
| limiter | tt_rclow | i_1v50_na 28.68; i_1v52_na 31.44 (ok); i_1v97_ua 2425 (ok) |
| pg_ref | ss_cold_rclow | iref_na 17.87 (ok); pg_max_v 0.007836 (ok) |
| pg_ref | ff_hot_rchigh | iref_na 18.1 (ok); pg_max_v 0.001665 (ok) |
| pg_ref | tt_rchigh | iref_na 14.84 (ok); pg_max_v 0.003415 (ok) |
| pg_ref | tt_rclow | iref_na 20.2 (ok); pg_max_v 0.003476 (ok) |
| pg_comp | ss_cold_rclow | rise_v 1.402 (ok); fall_v 1.312 (ok); hyst_v 0.09043 (ok); early_v 4.266e-05 (ok) |
| pg_comp | ff_hot_rchigh | rise_v 1.403 (ok); fall_v 1.308 (ok); hyst_v 0.09451 (ok); early_v 1.715e-06 (ok) |
| pg_comp | tt_rchigh | rise_v 1.397 (ok); fall_v 1.301 (ok); hyst_v 0.09566 (ok); early_v 7.697e-06 (ok) |
| pg_comp | tt_rclow | rise_v 1.402 (ok); fall_v 1.32 (ok); hyst_v 0.0817 (ok); early_v 7.635e-06 (ok) |
| idle | ss_cold_rclow | drain_na 272.2; iref_na 21.09 |
| idle | ff_hot_rchigh | drain_na 468.6; iref_na 20.21 |
| idle | tt_rchigh | drain_na 264.6 (ok); iref_na 17.74 |
| idle | tt_rclow | drain_na 338.1 (ok); iref_na 23.35 |
| rectifier | ff_hot, VRECT held at 1.2 V | iout_ua 53.51 (ok); pce_pct 42.96 (ok); stack_ratio 2.864 (ok) |

No block stopped working or missed a row at a crossing, so no crossing row was added. The
spread is worth knowing: at ss_cold with low passives the hysteresis is 90 mV against 105.5 mV at
ss_cold (high passives), since the lower pg_ref resistor raises I_U and so speeds the latch; the
idle drain at ff_hot with high passives is 468.6 nA (drain_1v5 is a typical-corner row).

**Rerun on the merged design** (2026-12-24, `make crossings` on the commit that merged the
limiter's fast path, the second-cut comparator, pg_ref's detector leak at L = 16 and the drawn
rectifier; the rectifier bench simulates its schematic, the blocks are schematics): 21 runs,
0 failed, 0 figures missed, 29 s wall with two runs at once. Its table, as printed:

| block | crossing | figure | value | limit (row) | verdict |
|---|---|---|---|---|---|
| rectifier | ss_cold_rclow | iout_ua | 34.81 | >= 20 (iout_1v0) | ok |
| rectifier | ss_cold_rclow | pce_pct | 53.81 | >= 30 (pce_1v0) | ok |
| rectifier | ss_cold_rclow | stack_ratio | 2.919 | >= 2.7 (stack_ratio) | ok |
| rectifier | ff_hot_rchigh | iout_ua | 44.74 | >= 20 (iout_1v0) | ok |
| rectifier | ff_hot_rchigh | pce_pct | 52.66 | >= 30 (pce_1v0) | ok |
| rectifier | ff_hot_rchigh | stack_ratio | 2.942 | >= 2.7 (stack_ratio) | ok |
| rectifier | tt_rchigh | iout_ua | 41.38 | >= 20 (iout_1v0) | ok |
| rectifier | tt_rchigh | pce_pct | 53.67 | >= 30 (pce_1v0) | ok |
| rectifier | tt_rchigh | stack_ratio | 2.94 | >= 2.7 (stack_ratio) | ok |
| rectifier | tt_rclow | iout_ua | 41.15 | >= 20 (iout_1v0) | ok |
| rectifier | tt_rclow | pce_pct | 53.73 | >= 30 (pce_1v0) | ok |
| rectifier | tt_rclow | stack_ratio | 2.925 | >= 2.7 (stack_ratio) | ok |
| limiter | ss_cold_rclow | i_1v50_na | 5.8 | - | - |
| limiter | ss_cold_rclow | i_1v52_na | 6.587 | <= 2000 (plan budget) | ok |
| limiter | ss_cold_rclow | i_1v97_ua | 2424 | >= 400 (plan budget) | ok |
| limiter | ff_hot_rchigh | i_1v50_na | 222.7 | - | - |
| limiter | ff_hot_rchigh | i_1v52_na | 246.6 | <= 2000 (plan budget) | ok |
| limiter | ff_hot_rchigh | i_1v97_ua | 2179 | >= 400 (plan budget) | ok |
| limiter | tt_rchigh | i_1v50_na | 30.92 | - | - |
| limiter | tt_rchigh | i_1v52_na | 34.45 | <= 2000 (plan budget) | ok |
| limiter | tt_rchigh | i_1v97_ua | 2368 | >= 400 (plan budget) | ok |
| limiter | tt_rclow | i_1v50_na | 30.92 | - | - |
| limiter | tt_rclow | i_1v52_na | 34.45 | <= 2000 (plan budget) | ok |
| limiter | tt_rclow | i_1v97_ua | 2368 | >= 400 (plan budget) | ok |
| pg_ref | ss_cold_rclow | iref_na | 17.87 | >= 10 (ref_startup) | ok |
| pg_ref | ss_cold_rclow | pg_max_v | 0.007836 | <= 0.3 (ref_pg_low) | ok |
| pg_ref | ff_hot_rchigh | iref_na | 18.1 | >= 10 (ref_startup) | ok |
| pg_ref | ff_hot_rchigh | pg_max_v | 0.001665 | <= 0.3 (ref_pg_low) | ok |
| pg_ref | tt_rchigh | iref_na | 14.84 | >= 10 (ref_startup) | ok |
| pg_ref | tt_rchigh | pg_max_v | 0.003415 | <= 0.3 (ref_pg_low) | ok |
| pg_ref | tt_rclow | iref_na | 20.2 | >= 10 (ref_startup) | ok |
| pg_ref | tt_rclow | pg_max_v | 0.003476 | <= 0.3 (ref_pg_low) | ok |
| pg_comp | ss_cold_rclow | rise_v | 1.402 | 1.23..1.47 (pg_rise) | ok |
| pg_comp | ss_cold_rclow | fall_v | 1.312 | >= 1.2 (pg_fall) | ok |
| pg_comp | ss_cold_rclow | hyst_v | 0.09043 | 0.06..0.14 (pg_hyst) | ok |
| pg_comp | ss_cold_rclow | early_v | 4.266e-05 | <= 0.3 (pg_low_ramp) | ok |
| pg_comp | ff_hot_rchigh | rise_v | 1.403 | 1.23..1.47 (pg_rise) | ok |
| pg_comp | ff_hot_rchigh | fall_v | 1.308 | >= 1.2 (pg_fall) | ok |
| pg_comp | ff_hot_rchigh | hyst_v | 0.0945 | 0.06..0.14 (pg_hyst) | ok |
| pg_comp | ff_hot_rchigh | early_v | 1.715e-06 | <= 0.3 (pg_low_ramp) | ok |
| pg_comp | tt_rchigh | rise_v | 1.397 | 1.23..1.47 (pg_rise) | ok |
| pg_comp | tt_rchigh | fall_v | 1.301 | >= 1.2 (pg_fall) | ok |
| pg_comp | tt_rchigh | hyst_v | 0.09566 | 0.06..0.14 (pg_hyst) | ok |
| pg_comp | tt_rchigh | early_v | 7.697e-06 | <= 0.3 (pg_low_ramp) | ok |
| pg_comp | tt_rclow | rise_v | 1.402 | 1.23..1.47 (pg_rise) | ok |
| pg_comp | tt_rclow | fall_v | 1.32 | >= 1.2 (pg_fall) | ok |
| pg_comp | tt_rclow | hyst_v | 0.0817 | 0.06..0.14 (pg_hyst) | ok |
| pg_comp | tt_rclow | early_v | 7.635e-06 | <= 0.3 (pg_low_ramp) | ok |
| idle | ss_cold_rclow | drain_na | 272.6 | - | - |
| idle | ss_cold_rclow | iref_na | 21.09 | - | - |
| idle | ff_hot_rchigh | drain_na | 541.8 | - | - |
| idle | ff_hot_rchigh | iref_na | 20.21 | - | - |
| idle | tt_rchigh | drain_na | 267.2 | <= 600 (drain_1v5) | ok |
| idle | tt_rchigh | iref_na | 17.74 | - | - |
| idle | tt_rclow | drain_na | 339.7 | <= 600 (drain_1v5) | ok |
| idle | tt_rclow | iref_na | 23.35 | - | - |
| rectifier | ff_hot, VRECT held at 1.2 V | iout_ua | 53.91 | >= 20 (iout_1v0) | ok |
| rectifier | ff_hot, VRECT held at 1.2 V | pce_pct | 43.03 | >= 30 (pce_1v0) | ok |
| rectifier | ff_hot, VRECT held at 1.2 V | stack_ratio | 2.881 | >= 2.7 (stack_ratio) | ok |

crossings: 21 runs, 0 failed, 0 figures missed

## Grounded-body stack

The usual stack that body isolation is measured against: `cells/rectifier_gnd.spice` (three
stages of `cells/rect_stage_gnd.spice`, the same devices, sizes, C_c = 3.0 pF and C_h = 2.1 pF as
the product rectifier) with every NMOS body on VSS (a port VSUB on the stage, tied to VSS) and no
deep n-well. Stage 1 is unchanged (its lower rail is VSS); the NMOS of stages 2 and 3 see
V_SB = VS1 and VS2. It is a comparison cell for these notes and the loss model, not part of the
IP, not drawn and not in sign-off. All runs below: ngspice-45, one thread, **schematic** (no wire
loads), through `python3 -m tupwell.spice`; no figure here is from the model or an extraction.

### The pair at the design point (`make grounded`)

`make grounded` runs `benches/grounded.sp` at tt twice: as written (the grounded stack,
`python3 -m tupwell.spice tt benches/grounded.sp cells/rect_stage_gnd.spice
cells/rectifier_gnd.spice --out build/grounded/gnd_tt`) and as a copy with the instance line
alone changed to the product `rectifier` (`build/grounded/grounded_iso.sp`, cells rect_stage.spice
and rectifier.spice, `--out build/grounded/iso_tt`), then `python3 -m tupwell.measure
build/grounded/*/grounded.raw --vout vrect --iout 'i(vr)' --stage s2=xr.x2,xr.y2 --stage
s3=xr.x3,xr.y3` on each. The bench is rect_dc's: the stack alone from source.inc, 1.0 V peak
differential at the pins with the EMF searched (0.5 %), VRECT held at 1.5 V, 1200 RF cycles,
figures over the last 200 whole cycles. Neither run carries well junctions (the isolated stack's
are the parent's), so the pair differs in the NMOS bodies alone.

| tt, schematic | isolated | grounded body | change |
|---|---|---|---|
| current into VRECT (1.5 V) | 42.96 uA | 26.78 uA | -37.7 % |
| PCE | 53.73 % | 51.49 % | -2.2 pp |
| stack ratio VRECT/VS1 | 2.932 | 2.258 | -0.674 (row stack_ratio >= 2.7 missed) |
| VS1, VS2 | 0.5116, 1.0058 V | 0.6644, 1.2366 V | |
| stage voltages 1 / 2 / 3 | 0.512 / 0.494 / 0.494 V | 0.664 / 0.572 / 0.263 V | |
| input power at the pins | 119.94 uW | 78.02 uW | |
| pin amplitude, kappa_min | 0.9996 V, 0.9922 | 0.9989 V, 0.9921 | |
| EMF for 1.0 V at the pins | 0.2838 V | 0.2382 V | |
| drift of the last two 100-cycle means (I, VS1, VS2) | -0.001 uA, 0, 0 mV | 0.00002 uA, 0.013, 0.054 mV | |

The isolated half reproduces `signoff sim signoff/rectifier.toml rect_dc --corner tt
--schematic` (42.95 uA, 2.932, 53.71 %, "Rectifier alone: rect_dc" above), so the bench is the
same measurement. The same two decks at the other corners, by hand (`python3 -m tupwell.spice
CORNER benches/grounded.sp ...` and the copy, same cells; not part of `make grounded`):

| corner | iout uA iso / gnd | PCE % iso / gnd | stack ratio iso / gnd | VS1, VS2 V gnd |
|---|---|---|---|---|
| ss_cold | 35.96 / 21.04 | 53.92 / 52.25 | 2.935 / 2.159 | 0.6949, 1.2867 |
| ff_hot | 45.70 / 32.05 | 52.84 / 50.44 | 2.925 / 2.403 | 0.6243, 1.1687 |

Thresholds behind it (`python3 -m tupwell.vth --corner tt`, the kit's nfet_01v8_lvt, W = 2 um,
L = 0.35 um, V_DS = 50 mV, extrapolated at the largest gm less V_DS/2; constant current at
100 nA * W/L beside it):

| V_SB V | 0 | 0.3 | 0.5 | 0.7 | 1.0 | 1.2 | 1.5 |
|---|---|---|---|---|---|---|---|
| V_TH extrapolated, tt | 0.5472 | 0.5952 | 0.6232 | 0.6487 | 0.6831 | 0.7039 | 0.7324 |
| V_TH constant current, tt | 0.5090 | 0.5591 | 0.5881 | 0.6143 | 0.6495 | 0.6707 | 0.6997 |

At V_SB = 0: 0.5923 V at ss_cold, 0.4950 V at ff_hot; the rise to 1.4 V is 176 mV at both
(`--corner ss_cold`, `--corner ff_hot`). In the grounded stack at tt, stage 2's NMOS sit at
V_SB = 0.664 V (V_TH 0.644 V, +97 mV) and stage 3's at 1.237 V (0.708 V, +160 mV), interpolated
from that sweep at the measured VS1 and VS2.

Reading (analysis, not a run): the stages carry one current, so the weak upper stages set it;
the stack settles where stage 1 takes more of the output (0.664 V) and stage 3, whose NMOS need
the most drive, only 0.263 V. Each stage's resistive-switch ceiling PCE_max(m) (architecture,
"Rectifier budget") at its measured m = V_s/A gives a stack ceiling
1.5 V / sum(V_s,k / PCE_max,k) = 55.8 % for both stacks (71.3 / 62.7 / 31.2 % per stage grounded,
56.9 / 55.2 / 55.2 % isolated), which is why PCE falls by only 2.2 pp while the current falls by
38 %: at a held output the body effect costs current (width), not conversion ceiling. The
stack-ratio row (2.7) is what catches it, as planted fault 1 (stage 3 alone grounded: 2.24
extracted) already shows.

### Design failures met

1. **One deck for both stacks by `.if` stopped on the kit's models.** The first grounded.sp chose
   the stack by a parameter (`.if (iso == 1)` ... `.else` ... `.endif`); ngspice then stopped
   with 'Undefined parameter [crdlm2]' (and crdlm1..5, rrdl, cp1f, ...) and 'fatal error' before
   any analysis, at tt (`python3 -m tupwell.spice tt benches/grounded.sp ...`). Cause, as far as
   shown: with `.if` in the deck, ngspice's parameter pass reaches model lines of the kit's files
   that refer to parameters which the combined set never defines, and which a deck without `.if`
   leaves alone (a `.if (1 == 0)` stops the same way; the same deck without the `.if` runs). Fix: the deck names the grounded stack, and `make grounded`
   writes the isolated copy with the instance line changed by sed and checks that it changed.

### The loss model's sweeps (`make model-sweep`)

`make model-sweep` runs `python3 -m tupwell.sweeps build/sim/model_tt/spec/model/tt/params.json
--jobs 2 --vth-check --png build/model-sweep/model_sweep.png` (the model bench at tt is run
first when its parameter file is missing): from the **model** (`tupwell/model.py`), isolated and
grounded body side by side, PCE and current against amplitude 0.7-1.8 V (the rectifier with
VRECT held at 1.5 V, and the whole IP with VOUT held), against the held VRECT 1.2-2.0 V and
against load current 5-60 uA at 1.0 V amplitude, and against stage count 1-5 at 1.0 V and VRECT
1.5 V; `--vth-check` prints tupwell.vth's sweep beside the parameters' V_TH(V_SB). Points that
the model refuses are printed as '-' with its reason. The parameters are the model bench's block
runs at tt on the netlist that signoff gives it (the rectifier **extracted**). Run on 2026-12-24
after the merge, 14 s with two processes (the model's root finding had been made faster since the
68 s a point noted above); the grounded stack's V_SB sweep in `benches/model/devices.sp` was
widened from 2.0 to 3.0 V first, since its upper stages' rails pass 2.0 V above 1.1 V amplitude
(the kit's model is read there as it is, past the device's 1.8 V rating). The tables as printed:

```
## PCE and current against amplitude: rectifier alone, VRECT held at 1.5 V, 3 stages (model, corner tt, parameters build/sim/model_tt/spec/model/tt/params.json)
       A V       iso I uA      iso PCE %       gnd I uA      gnd PCE %
       0.7          4.331          69.06          0.955          43.64
       0.8         12.468          64.69          5.362          56.07
       0.9         25.052          59.10         15.001          55.48
         1         41.974          54.03         29.625          52.09
       1.1         63.121          49.66         48.756          48.44
       1.2         88.324          45.90         72.001          45.04
       1.3        117.372          42.66         99.001          42.00
       1.4        149.911          39.84        129.312          39.32
       1.5        185.491          37.38        162.296          36.93
       1.6        223.652          35.22        197.692          34.82
       1.7        263.890          33.29        236.876          32.96
       1.8        305.618          31.58        278.904          31.28

## PCE and current into VOUT against amplitude: whole IP, VOUT held at 1.5 V, 3 stages (model, corner tt, parameters build/sim/model_tt/spec/model/tt/params.json)
       A V       iso I uA      iso PCE %    iso VRECT V       gnd I uA      gnd PCE %    gnd VRECT V
       0.7          4.001          63.89         1.5008          0.631          28.83         1.5001
       0.8         12.110          63.01         1.5025          5.028          52.67         1.5010
       0.9         24.625          58.33         1.5051         14.630          54.27         1.5030
         1         41.417          53.61         1.5086         29.164          51.51         1.5060
       1.1         62.362          49.39         1.5129         48.142          48.10         1.5100
       1.2         87.280          45.71         1.5180         71.153          44.82         1.5147
       1.3        115.955          42.52         1.5239         97.846          41.84         1.5202
       1.4        148.046          39.73         1.5304        127.778          39.18         1.5263
       1.5        183.108          37.29         1.5375        160.375          36.83         1.5329
       1.6        220.713          35.13         1.5450        195.203          34.74         1.5399
       1.7        260.391          33.22         1.5528        233.354          32.87         1.5475
       1.8        301.597          31.51         1.5610        274.637          31.21         1.5557

## PCE and current against output voltage: rectifier alone, A = 1.0 V, VRECT held, 3 stages (model, corner tt, parameters build/sim/model_tt/spec/model/tt/params.json)
   VRECT V       iso I uA      iso PCE %       gnd I uA      gnd PCE %
       1.2         49.739          43.69         37.014          42.71
       1.3         47.343          47.20         34.531          45.95
       1.4         44.761          50.66         32.072          49.09
       1.5         41.974          54.03         29.625          52.09
       1.6         38.981          57.29         27.170          54.94
       1.7         35.732          60.36         24.741          57.56
       1.8         32.097          63.05         22.326          59.89
       1.9         28.171          65.21         19.915          61.82
         2         24.159          66.77         17.539          63.34

## VRECT and PCE against load current: rectifier alone, A = 1.0 V, 3 stages (model, corner tt, parameters build/sim/model_tt/spec/model/tt/params.json)
      I uA    iso VRECT V      iso PCE %    gnd VRECT V      gnd PCE %
         5         2.4457          46.47         2.4495          47.91
        10         2.3336          60.98         2.2884          61.15
        15         2.2255          66.26         2.1029          64.09
        20         2.1009          67.34         1.8966          61.76
        25         1.9795          66.54         1.6894          57.30
        30         1.8548          64.33         1.4848          51.65
        40         1.5667          56.22         1.0821          38.77
        50         1.1886          43.29         0.7034          25.59
        60         0.6868          25.23         0.3498          12.84

## PCE and current against stage count: rectifier alone, A = 1.0 V, VRECT held at 1.5 V (model, corner tt, parameters build/sim/model_tt/spec/model/tt/params.json)
    stages       iso I uA      iso PCE %       gnd I uA      gnd PCE %
         1              -              -              -              -
         2         14.246          65.79         13.056          64.85
         3         41.974          54.03         29.625          52.09
         4         51.198          41.08              -              -
         5         55.650          33.02              -              -
  iso at stages = 1: 1 stages at A = 1.0 V do not reach 1.5 V
  gnd at stages = 1: 1 stages at A = 1.0 V do not reach 1.5 V
  gnd at stages = 4: no sign change of the balance in [-0.3, 0.301]
  gnd at stages = 5: no sign change of the balance in [-0.3, 0.301]

## stages at the design point (A = 1.0 V, VRECT 1.5 V, model)
  iso: I 41.974 uA, PCE 54.03 %, stack ratio 2.888; stage 1 V_s 0.5194 V (V_LO 0.000 V), stage 2 V_s 0.4903 V (V_LO 0.519 V), stage 3 V_s 0.4903 V (V_LO 1.010 V)
  gnd: I 29.625 uA, PCE 52.09 %, stack ratio 2.367; stage 1 V_s 0.6337 V (V_LO 0.000 V), stage 2 V_s 0.5260 V (V_LO 0.634 V), stage 3 V_s 0.3403 V (V_LO 1.160 V)
```

### The grounded stack priced by the model beside its bench

| tt, VRECT held at 1.5 V, 1.0 V at the pins | isolated, model | isolated, bench | grounded, model | grounded, bench |
|---|---|---|---|---|
| current | 41.97 uA | 42.96 uA | 29.63 uA | 26.78 uA |
| PCE | 54.03 % | 53.73 % | 52.09 % | 51.49 % |
| stack ratio | 2.888 | 2.932 | 2.367 | 2.258 |
| stage voltages | 0.519 / 0.490 / 0.490 V | 0.512 / 0.494 / 0.494 V | 0.634 / 0.526 / 0.340 V | 0.664 / 0.572 / 0.263 V |

Model: `make model-sweep` above (parameters from the extracted rectifier); bench: `make grounded`
(schematic, no wire loads). The model prices the grounded stack's loss of current at -29 %
against the bench's -38 %, and its PCE within 0.6 pp; it puts less of the output on stage 1 and
more on stage 3 than the bench does (V_TH(V_SB) from the kit sweep, each stage's amplitude
kappa A with the isolated stack's kappa). Not run: the grounded stack at other corners in the
model, and its cause of the 9-point current gap (not looked into).

### Not done

- The grounded stack is not in the whole IP (`tupwell.spice`), not drawn, not extracted, and not
  run with mismatch; its corners beyond tt were run by hand, above.

### Width for the stretch row (`make width`, loss model)

`make width` runs `python3 -m tupwell.width` on the model bench's parameter files of the three
corners (rectifier **extracted** in their block runs): every device of each stage s times wider
(W_p = 3 W_n kept), the model's device tables times s, the coupled node's device capacitance
times s (its wiring kept), C_c and C_h unchanged; the smallest s that gives 20 uA into 1.5 V from
0.8 V at the pins, and the rectifier's current into VRECT held at 1.88 V from 1.8 V (the clamp
point, which the limiter's shunt takes). Figures are the model's (its current runs 2-5 % under
the transistors' at 1.0 V, so the widths are a little high):

| corner | I_OUT at 0.8 V, W_n = 2 um | W_n for 20 uA | PCE 0.8 / 1.0 V there | kappa at 1.0 V | I_rect at the clamp point, 2 um -> that W_n |
|---|---|---|---|---|---|
| tt | 12.11 uA | 3.37 um (x1.68) | 63.80 / 53.93 % | 0.9808 | 279.4 -> 463.8 uA |
| ss_cold | 8.84 uA | **4.65 um (x2.33)** | 65.32 / 54.12 % | 0.9790 | 270.4 -> 614.2 uA |
| ff_hot | 13.36 uA | 3.03 um (x1.52) | 56.64 / 52.05 % | 0.9785 | 273.4 -> 409.6 uA |

Meeting the stretch row at every corner needs W_n = 4.65 um (W_p = 14 um), set by ss_cold; at
that width the rectifier's current at the clamp point grows ~2.3x, to ~610-640 uA at the three
corners (by the same scaling). Not resized: the shunt itself could take it (2.3-2.4 mA at 1.97 V
in the crossings' limiter runs), but the limiter's loop is already short of margin at ff_hot
(limiter_pm 42.1 deg, pending) and its crossover rises with the clamp current, the overdrive rows
at ss_cold are open, and the drawn core, its extraction and every extracted row would have to be
redone; the stretch row gates nothing. It stays listed (signoff/pending: stretch-iout_0v8) with
this width as the way to it once the limiter's margin is back.

## Loss model (`tupwell/model.py`) and its bench `model` (row model_pce)

A Python model of the rectifier's losses, after "Design of a rectifier for radio-frequency power
harvesting in CMOS technology" (2010), chapter 3 "Model", with its parameters from block
simulations of the netlist under test at each corner, and the command bench `model`
(`benches/model/bench.py`, decks `benches/model/*.sp`) that holds it against the whole IP's
transistors (row model_pce, design-review P3). Every figure in this section names the run that made
it and says **model** (tupwell/model.py on block-run parameters) or **extracted** (the whole IP with
the rectifier from its capacitance extraction, the other blocks schematics).

### Equations (one stage, then the stack, then the IP)

- **Node voltages** (3.1 "Operating voltages"): the stage between VLO = 0 and VHI = V_s sees
  v = A cos(wt) differentially; X = c + v/2, Y = c - v/2, c the DC level of X and Y. The thesis
  takes c = V_s/2 (equal pairs); here c is solved so that no DC flows into X and Y (the floating
  source and C_c pass none), which puts it from 35 mV below to 8 mV above V_s/2 at the corners (model
  runs below).
- **Devices**: the four devices' currents come from the kit's I-V at the corner (a 2-D table a
  device, gate and drain relative to the rail, body on the rail, as in a body-isolated stage),
  read in asinh(i / 1 pA) so that one 20 mV grid holds strong inversion and subthreshold. This
  replaces the thesis's square law and its Taylor expansion (3.23-3.30): at this design point the
  stages run at V_s ~ 0.49-0.54 V against a pair threshold of 0.50-0.60 V, below the thesis's own
  validity condition V_DC > V_TH (3.20), where the square law has no current to give.
- **Regions** (3.1): forward |v| > V_s; reverse |v| <= V_s with (V_s + |v|)/2 > V_TH (3.2.3, the
  on pair conducting backwards in strong inversion until t_sb, eq. 3.36); subthreshold the rest
  (the off pair's leakage and the on pair below threshold).
- **Charge balance** (3.2 "Charge conservation", 3.4): I_o T = 2 dQ_d - 4 dQ_i - dQ_sb. dQ_d
  (3.2.2 "Forward region") and dQ_sb are integrals of the stage's current over their regions (512
  points a period); dQ_i (3.2.3 "Reverse region") is the **triangle** of the thesis: height the
  peak reverse current I_m at t_im, half-base t_im - t_d, dQ_i = I_m (t_im - t_d) (3.42; for the
  square law I_m = k_T (V_DC - V_TH)^2 / 6 at t_im = acos((V_DC + 2 V_TH)/(3 A))/w, 3.40-3.41,
  `reverse_peak_square_law`, held by pytest).
- **Power** (3.3 "Power"): P_in = <X i_X + Y i_Y> = V_s I_o + P_c, the loss P_c from the same
  regions, the reverse loss again a triangle (height the peak loss power, 3.61). Stage PCE =
  V_s I_o / P_in.
- **Gate and junction charge, kappa** (3.5 "Parasitic capacitance"): the coupled node's
  capacitance C_side (gates, overlaps and junctions of its four devices, the X-Y part twice since
  Y moves the other way, and the wiring) carries no net charge over a cycle; it divides the drive
  of stages 2..N: kappa = C_c / (C_c + C_side), A_k = kappa A.
- **Ripple**: I_o T / (2 C) on a stage's hold capacitor and on the reservoir is printed as the
  check of the constant-V_s assumption (3.1); it is an upper bound, since the stages conduct in
  phase and the middle rails' ripple cancels (at most 1.05 mV on VRECT, ff_hot at 1.4 V, model).
- **Stack** (3.4 "Multi-stage rectifier"): one current I through n = 1..5 stages; stage k's V_s,k
  solves I_o,k(V_s,k) = I at its own amplitude; the top is the sum. Thresholds: body-isolated
  (this design) V_TH at V_SB = 0 for every stage; grounded bodies (`grounded=True`) shift stage k's
  NMOS threshold by V_TH(V_SB = V_LO,k) - V_TH(0) from the kit sweep (`vth_shift`). Model at tt,
  rectifier alone into 1.5 V from 1.0 V: 41.97 uA, PCE 54.03 % isolated; 29.63 uA, 52.09 %
  grounded (stage voltages 0.634 / 0.526 / 0.340 V).
- **The IP** (VOUT held at 1.5 V): the stack's current I flows into VRECT, where the limiter, the
  monitor and the switch draw I at the VRECT that the block run's table gives; I_OUT is that
  table's current into VOUT; PCE = 1.5 V x I_OUT / P_in.
- **Ceiling**, printed beside each PCE: PCE_max(m) = m <(sin - m)+> / <sin (sin - m)+>, m =
  V_OUT / (N A), in closed form (`ceiling`), 67.70 / 55.75 / 41.24 % at 0.8 / 1.0 / 1.4 V. A stage
  of ideal switches that conduct only in the forward region reaches it exactly (pytest).

API (module docstring): `load_params`, `Model.stage`, `Model.stack`, `Model.rect_at_vrect`,
`Model.rect_at_load`, `Model.ip`, `sweep_amplitude`, `sweep_load`, `sweep_stages`, each with the
stage count n and `grounded`; `python3 -m tupwell.model PARAMS.json [--amp ...] [--stages N]
[--grounded]`. Tests: `python3 -m pytest -q tests/test_model.py` (22 passed): the ceiling's
closed form against the integrals and at the plan's points; the ideal-switch stage at the
ceiling with I_o = (G/2) A <(|cos| - m)+> (this test first failed on its own expected value,
which missed the second half cycle: the model was right, the factor 2 was the test's);
unequal pairs move c toward the stronger rail, in both orders; the pins' power is what the
devices take; the triangle of the square-law reverse peak against 3.40-3.42 (and not its
integral); kappa of two capacitors; the device table's grid points, interpolation and bad grids;
missing, garbled and short parameter files; a block table that does not rise in VRECT or in
either current, or has two rows; V_TH(V_SB) interpolation and its range; the bench's
reading of the coupled nodes, the rail-side device card, a mixed-size or missing rectifier, and
the schematic's hierarchy.

### Parameters and the block runs that give them (`benches/model/bench.py`)

All from the netlist that signoff gives the bench ($SIGNOFF_NETLIST: the rectifier's extraction,
the other blocks' schematics) at the corner of $SIGNOFF_HEADER, never from a load bench:
- `devices.sp`: the stage's nfet (W 2, L 0.35 um) and pfet (W 6, L 0.35 um), geometry copied from
  the netlist (the rail-side diffusion as the source), I-V tables on -1.2..2.4 V (nfet) and
  -2.4..1.2 V (pfet) in 20 mV steps; V_TH by linear extrapolation at the largest gm at 50 mV, with
  k_T = gm/V_DS; the nfet's V_TH at V_SB = 0..2 V.
- `caps.sp`: each distinct cap_mim_m3_1 unit of the netlist (coupling, hold; the reservoir from
  cells/tupwell.spice) alone at 915 MHz; the coupled node's device capacitance at 16 phases of the
  cycle for A = 0.6..1.8 V. C_c of a coupled node = its MIM units plus every netlist capacitor
  between it and a pin (the extraction's 129 fF plate overlap); its wiring = the other netlist
  capacitors on it (14.0 fF extracted).
- `rest.sp`: limiter, pg_ref, pg_comp and load_switch, EN on VRECT through 10 kohm, VOUT held at
  1.5 V, uic from 0 V, VRECT ramped to 1.5 V and stepped to 1.51 .. 1.70 V; the current into VRECT
  and into VOUT at each level; PG must be high.

| parameter (block runs of `signoff sim ... model --corner C`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| V_TH nfet / pfet (V, V_SB = 0) | 0.551 / 0.489 | 0.596 / 0.594 | 0.499 / 0.383 |
| k_T nfet / pfet (uA/V2, W 2 / 6 um) | 1433 / 1252 | 1539 / 1326 | 1267 / 1142 |
| C_c (pF, MIM + overlap) | 3.148 | 3.511 | 2.803 |
| C_side at 1.0 V (fF, devices + 14.0 fF wiring) | 42.6 | 40.8 | 45.6 |
| kappa at 1.0 V | 0.9867 | 0.9886 | 0.9841 |
| C_hold, C_R (pF) | 2.067, 87.97 | 2.319, 98.34 | 1.829, 78.09 |
| drain at VRECT 1.50 V (uA); switch slope (ohm, 1.50-1.52 V) | 0.303; 206 | 0.214; 233 | 0.632; 189 |

### Model against the transistors (row model_pce, at most 5 pp)

`signoff sim signoff/tupwell.toml model --corner C -j 1 --out build/sim/model_C`; PCE in %,
**model** against **extracted** (the transistors: whole IP from source.inc, EN high, VOUT held at
1.5 V, pin amplitude within 0.5 %, PCE from `tupwell.measure` over the last 200 cycles):

| corner | 0.8 V model / extracted | 1.0 V model / extracted | 1.4 V model / extracted | ceiling 0.8 / 1.0 / 1.4 | pce_err_pp | I_OUT at 1.0 V model / extracted (uA) | wall time |
|---|---|---|---|---|---|---|---|
| tt | 63.01 / 62.99 | 53.61 / 53.55 | 39.73 / 39.67 | 67.70 / 55.75 / 41.24 | 0.064 | 41.42 / 42.84 | 1 min 57 s |
| ss_cold | 63.77 / 64.32 | 53.60 / 53.55 | 39.58 / 39.52 | same | 0.549 | 34.92 / 36.57 | 2 min 13 s |
| ff_hot | 55.86 / 56.03 | 51.72 / 51.79 | 39.43 / 39.40 | same | 0.173 | 43.84 / 44.70 | 2 min 15 s |

Runs on 2026-12-24 at the commit that added `make model` and the adaptive EMF guess; tt alone,
ss_cold and ff_hot side by side; each transistor point converged in one transient from the EMF
table in `bench.py` (the first runs, with guesses only at 1.0 V, took 3-5 transients at 0.8 and
1.4 V and 3 min 41 s to 5 min 4 s a corner, with the same figures within 0.01 pp). The block runs
and the model take ~5 s of each corner.

The model's current is 2-5 % low at every point (e.g. 12.11 against 12.70 uA at 0.8 V, tt) while
its PCE is within 0.6 pp. The cause of the current's offset was not looked into (candidates:
the quasi-static table leaves out the charge that the devices carry through their own
capacitances, and the DC level c is held over the cycle where the pins' common mode moves); the
PCE is set mostly by the ratio of the stage voltage to its drive, which the model and the
transistors share. Where the loss goes (model, tt, 1.0 V, stage 2): forward conduction 17.74 uW of
the stage's 38.4 uW input, subthreshold 0.10 uW, reverse 0 (V_s 0.493 V under the pair's
threshold 0.551 V: the reverse region is empty); at ff_hot the off pair's leakage costs 0.80 uW
a stage at 1.0 V (5.9 of 21.3 fC of stage 1's forward charge at 0.8 V), in the model the reason
for the ff_hot 0.8 V PCE of 56 % against the 67.7 % ceiling, and stage 1 (V_s 0.52 V over V_TH 0.499 V) has a reverse
triangle of 0.28 fC against 0.16 fC integrated (the triangle overstates the peak, as the thesis
says of its own, 3.2.4).

### Design failures met (cause, fix, run)

1. **A deck token in a comment.** The first caps run ended in 'unknown parameter (stands)': the
   runner replaced the placeholder for the MIM units in the deck's header comment too, which put
   device cards inside the comment's continuation. Fix: the placeholders stand only in cards.
2. **Loop variables destroyed with their plot.** 'no such variable' in the same deck: vectors made
   with `let` live in the current plot, which each `ac` replaces. Fix: `foreach` over literal
   values.
3. **Y's capacitance had the wrong sign.** Y is driven at AC phase 180 deg; -Im(I_Y) divided by
   +0.5 V gave -C. Fix: C_Y = Im(I_Y)/(w x 0.5 V) with the sign of its drive.
4. **PG read after the end of the block run** ('out of interval' at 130 us): read at 129 us.
5. **The model took 3 minutes.** Nested bisections (the DC level c, each stage's V_s, the stack's
   current) made ~1 M table reads. Fix: a bracketed secant (Illinois) for each root and a cache of
   solved stages: 2.2 s for the three amplitudes, the same figures to four digits.
6. **Fault 2's first layout failed DRC** (Magic capm.11, 97 items at x = 68.68 um): with stage 2's
   Y-side plate on RFP, the RFN bus 1.30 um from its capm is unrelated metal (1.34 um needed). Fix
   in the patch: the RFN bus drawn 0.1 um narrower (DRC clean, LVS match in the patched copy).

### Planted fault 2 (`tests/faults/stage2_cc_both_rfp.patch`, row spec:model_pce)

Stage 2's two coupling capacitors both on RFP: XCc2n's bottom plate on RFP in the schematic, and
in the layout script its plate bridged to the RFP bus on met5 (the RFN bus 0.1 um narrower).
In a scratch copy of the project under /tmp with the patch applied and `make gds`:
`signoff run signoff/rectifier.toml --only drc,lvs` passes (DRC clean, 19 devices and 6 ports
match). The model reads C_c from the capacitances on each coupled node, which the slip does not
change, so its PCE stays; the transistors lose stage 2's differential drive. `signoff sim
signoff/tupwell.toml model --corner tt -j 1 --out build/sim/model_fault2_tt` in that copy (the
bench as committed before the adaptive EMF guess): model 63.01 / 53.61 / 39.73 % (model, the
clean figures to 0.001 pp), extracted -6.68 / -1.40 / 21.13 % at 0.8 / 1.0 / 1.4 V (kappa_min
0.0003: stage 2's X2 - Y2 swing is gone; the IP no longer lifts VRECT above the held VOUT at
0.8 and 1.0 V, so the switch carries current back from VOUT); pce_err_pp 69.69: row model_pce
missed, the fault caught. PG stayed high and every run settled, so the bench printed its
figures; the EMF searches took 3, 4 and 5 transients (load.inc allows 5), 8 min 45 s. Since
then the bench scales the next amplitude's first guess by how far the last search moved from
its own (more than 5 %), which leaves the clean runs at one transient each. With that bench, the
same copy at the other corners (`--corner ss_cold` / `ff_hot`, `--out
build/sim/model_fault2_C`, side by side): extracted -3.92 / -1.21 / 19.42 % (ss_cold) and -13.29 /
-5.36 / 21.77 % (ff_hot) against the model's 63.77 / 53.60 / 39.58 % and 55.86 / 51.72 / 39.43 %;
pce_err_pp 67.68 and 69.15, caught at both; searches 3, 3, 4 and 4, 3, 3 transients, 7 min 16 s
and 7 min 10 s. So signoff's faults check, which reruns the row at every corner, finds figures at
each (not run here: `signoff run` whole, which plants the fault itself).
## Datasheet runs

`make datasheet` (`python3 -m tupwell.datasheet`) and `make low-amplitude` (`python3 -m
tupwell.datasheet --low-amplitude`) run every simulation behind the datasheet's plots themselves,
into `build/datasheet/`, ngspice-45 with one thread, on this branch's cells (the limiter with the
release path of bedc962). The **extracted** runs (rectifier from signoff's capacitance
extraction, the other blocks schematics) go through `signoff sim build/datasheet/tupwell.toml
BENCH --corner C -j 1 --out build/datasheet/NAME --at ...`, where `build/datasheet/tupwell.toml`
is a scratch copy of `signoff/tupwell.toml` that the script writes with two more benches (ds_load:
`benches/datasheet/load_point.sp`, load_1v0's set-up with the amplitude `amp`, the held output
`vhold` and the search's first EMF `emf0` as parameters, figures from `tupwell.measure`;
ds_startup: `benches/datasheet/startup_wave.sp`, startup.sp's set-up with the EMF `emf_ds` and
the stop time `tstop_ds` as parameters, writing VRECT, VOUT and PG only). The **schematic** ones
go through `python3 -m tupwell.spice tt benches/datasheet/pg_ramp_wave.sp cells/pg_ref.spice
cells/pg_comp.spice cells/load_switch.spice` and `python3 -m tupwell.spice CORNER
benches/datasheet/knee_wave.sp cells/limiter.spice cells/pg_ref.spice` (pg_ramp's and
limiter_knee's benches, writing only the plotted nodes). The script reads the thresholds, the
knee and PG's edges from the raw files itself and stops unless they agree with ngspice's own
measures within 2 mV (or the same edge count); its arithmetic has tests
(`tests/test_datasheet.py`). Run on 2026-12-24; the runs of one `make` were staged with
`--only quick|load|startup` and `--reuse`.

**PG ramp and knee** (schematic): rise 1.3991 V, fall 1.3104 V, hysteresis 88.7 mV at tt;
knee 1.8344 / 1.8412 / 1.7805 V at tt / ss_cold / ff_hot, as in CI's pg_ramp and limiter_knee.

**PCE and current against amplitude**, VOUT held at 1.5 V, tt, extracted (ds_load, `--at
amp=A --at vhold=1.5`; amp_v is the measured pin amplitude, held within 0.5 % of A):

| amp_v V | EMF V | iout uA | PCE % | P_in uW | VRECT V | stack ratio | kappa_min | ripple mV |
|---|---|---|---|---|---|---|---|---|
| 0.7003 | 0.1255 | 4.263 | 64.34 | 9.94 | 1.501 | 2.938 | 0.9891 | 0.029 |
| 0.7977 | 0.1679 | 12.42 | 63.11 | 29.5 | 1.503 | 2.924 | 0.9887 | 0.053 |
| 0.8996 | 0.2260 | 25.56 | 58.27 | 65.8 | 1.505 | 2.911 | 0.9883 | 0.088 |
| 0.9999 | 0.2969 | 43.02 | 53.51 | 120.6 | 1.509 | 2.898 | 0.9880 | 0.134 |
| 1.199 | 0.4768 | 90.70 | 45.63 | 298.2 | 1.519 | 2.871 | 0.9879 | 0.253 |
| 1.400 | 0.7040 | 154.4 | 39.64 | 584.2 | 1.532 | 2.842 | 0.9879 | 0.409 |
| 1.800 | 1.255 | 316.4 | 31.41 | 1511 | 1.564 | 2.775 | 0.9878 | 0.789 |

The 1.0 V point gives 43.02 uA and 53.51 % against CI's 42.85 uA and 53.55 % (commit c39e683,
before the release path). The EMF is far from proportional to the amplitude below 1 V (the
rectifier's input resistance rises as it conducts less): scaling the 1.0 V point's EMF to 0.7 V
gave 0.869 V at the pins, so each search starts from the line through the two nearest finished
points (`emf0`).

**PCE against the held output**, 1.0 V at the pins, tt, extracted (`--at amp=1 --at
vhold=V`): VOUT 1.45 V: 43.84 uA, 52.02 % (amp_v 0.9966 V); 1.5 V: 43.02 uA, 53.51 %; 1.65 V:
38.28 uA, 58.17 %; 1.8 V: 32.87 uA, 62.26 % (VRECT 1.805 V, below the 1.834 V knee).
- Design-run failure, VOUT held at 1.2 and 1.35 V: both runs ended in load.inc's 'not settled'
  with PG low (6.7 and 5.4 uV), the switch open, 0.26 and 0.23 uA into VOUT and VRECT climbing
  (1.744 -> 1.782 V and 1.849 -> 1.883 V over the last two 100-cycle windows). Cause: at 1.2 V
  the held output pulls VRECT below PG's falling threshold (1.310 V at tt), so PG falls and opens
  the switch, as designed: the IP does not deliver into 1.2 V held below that threshold. At
  1.35 V VRECT sits inside the hysteresis window, where the comparator's state is set by the
  bench's start (PG from .ic, its other nodes from the operating point), and it fell; why PG had
  not risen again 1.7 us later with VRECT at 1.78-1.88 V was not looked into (the comparator's
  delay on a fast VRECT, pending row pg-threshold-rate, is the candidate). Fix for the plot: the
  held-output points start at 1.45 V, above the rising threshold; the plot shades the outputs
  below PG's falling threshold.

**Start-up** (ds_startup, `--at emf_ds=0.2962 --at tstop_ds=4e-05`, tt, extracted): one PG
edge, PG rises at 7.79 us with VRECT at 2.462 V; VRECT peaks at 2.548 V at 8.58 us as the switch
closes; VOUT's highest value 1.922 V at 21.2 us (read from the raw file afterwards); VOUT 1.813-1.824 V over the last
10 us (startup.sp at tt in CI:
7.8 us, one edge, vout_v 1.814 V).

**Bursts at 0.7 V** (ds_startup, `--at emf_ds=0.12554 --at tstop_ds=0.00012`, tt, extracted;
the EMF is the 0.7 V load point's): PG edges (the script's count from the raw file equals the
deck's pg_edges = 5): rise 30.96 us (VRECT 1.675 V), fall 53.05 us (0.943 V), rise 71.00 us
(1.687 V), fall 92.99 us (0.937 V), rise 111.24 us (1.687 V); VRECT's peak 1.743 V; VOUT
0.041-0.553 V over the last 30 us. A first 40 us run showed one edge (PG's rise at 30.96 us) and
was replaced by the 120 us run. PG rises ~0.28 V above and falls ~0.37 V below the thresholds of
the 1 V/ms ramp: VRECT moves at tens of V/ms here, where the comparator's delay dominates
(pending row pg-threshold-rate, which measured a fall at 1.166 V at 10 V/ms). At 0.7 V the IP
gives 4.26 uA into 1.5 V, against the ~20 uA that 75 kohm takes there.
- Design-run failure of the script: its first evaluation of this run stopped on m_edge, which
  the deck's counting loop prints once per crossing with different values (an error of the
  script's figure reader, which refused any name printed twice). Fix: a repeated name with
  different values is kept as missing and refused only where a figure is needed; the finished
  run was read again (its exit code recorded by hand as 0: the earlier version had passed that
  check before it stopped). The committed plots are not from that reading: `make datasheet
  DS_JOBS=2` was run again from an empty build/datasheet after the merge (commit c614ae9's
  cells), every run fresh, and wrote all of them. A second failure of the same kind: the first start-up runs were
  marked failed on ngspice's own 'Error: measure m_edge ... failed', which the bench lists as
  may_fail; the script now takes only the decks' own 'error:' lines and signoff's exit code.

**Lowest amplitude for continuous delivery into 1.5 V** (`make low-amplitude`, i.e. `python3
-m tupwell.datasheet --low-amplitude --jobs 1 --reuse`, extracted; VOUT held at 1.5 V): load
points at 0.7, 0.8, 0.9 and 1.0 V at each corner, one more run at the amplitude interpolated for
each target, then the answer interpolated between the nearest runs on either side (current
and amplitude from `tupwell.measure`; table also in `build/datasheet/low_amplitude.md`):

| corner | current into 1.5 V | lowest amplitude | between the runs at |
|---|---|---|---|
| tt | 20 uA | 0.861 V | 0.8577 V (19.59 uA), 0.8996 V (25.56 uA) |
| tt | 10 uA | 0.773 V | 0.7704 V (9.70 uA), 0.7977 V (12.42 uA) |
| ss_cold | 20 uA | 0.895 V | 0.8949 V (19.93 uA), 0.8993 V (20.54 uA) |
| ss_cold | 10 uA | 0.806 V | 0.8036 V (9.67 uA), 0.8949 V (19.93 uA) |
| ff_hot | 20 uA | 0.849 V | 0.8467 V (19.71 uA), 0.8997 V (27.45 uA) |
| ff_hot | 10 uA | 0.764 V | 0.7616 V (9.79 uA), 0.7984 V (13.70 uA) |

Grid points (amp_v, iout, PCE): ss_cold 0.7024 V 2.789 uA 68.18 %, 0.7978 V 9.151 uA 64.43 %,
0.8993 V 20.54 uA 58.67 %, 0.9998 V 36.55 uA 53.56 %; ff_hot 0.7016 V 4.673 uA 47.96 %, 0.7984 V
13.70 uA 56.02 %, 0.8997 V 27.45 uA 54.89 %, 0.9999 V 45.19 uA 51.70 %; tt as in the amplitude
table above. The interpolation is linear on a convex current curve, so it errs slightly high;
where the bracket is wide (ss_cold, 10 uA: 0.804-0.895 V) the lower run is 0.33 uA short, and
the local slope of the two lower runs (0.7978 and 0.8036 V, 90 uA/V) puts 10 uA at 0.807 V
against the 0.806 V interpolated. Not run: a second refinement
run, and the search with any other held output or load.

**Not done here:** the loss model's line on the amplitude plot (`tupwell.model` is not on this
branch; the script draws it with `--model-params FILE` once the model and its bench's parameter
file are there); the held-output plot at ss_cold and ff_hot; the start-up plot at ss_cold and
ff_hot.
