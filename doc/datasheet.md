# Tupwell datasheet

915 MHz RF-to-DC harvesting front end on SKY130 (sky130A), all transistor level: a rectifier of
three stacked cross-coupled CMOS stages (nfet/pfet_01v8_lvt, L = 0.35 um) whose NMOS sit each in
its own p-well over deep n-well with the body on the stage's lower rail (body isolation), MIM
coupling and hold capacitors; a shunt limiter; a power-good monitor (self-biased reference with
start-up, comparator with hysteresis); a PMOS load switch driven by NAND(PG, EN) with a soft
start; an 88 pF MIM reservoir C_R on VRECT. It has no supply pin and no logic. The rectifier is
drawn (`layout/rectifier.py`), DRC- and LVS-clean, and simulated from its capacitance extraction;
the other blocks are schematics with estimated wire loads.

Every figure below says where it comes from: **extracted** = the whole IP with the rectifier from
signoff's capacitance extraction and the other blocks as schematics (signoff's own table calls
such a run "schematic"); **schematic** = every block involved is a schematic. **Model** = the loss model
(`tupwell/model.py`), with its parameters from the model bench's block runs at tt.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| RFP, RFN | input | 0.7-1.8 V peak differential at 915 MHz | RF input; DC-coupled to stage 1, so the source must be floating (DC-free); an off-chip L-match (inductor Q = 20) sits between the 50 ohm source and the pins |
| VRECT | output | 0-2.0 V in operation; from rest it passes 2 V before the limiter takes over (2.55 V at 1.0 V amplitude, 3.39 V at 1.8 V, tt) | top of the rectifier stack and C_R; supply of the limiter, the monitor and the switch |
| VOUT | output | 1.2-2.0 V | switched output to the load (closed while PG and EN are high); below PG's falling threshold (~1.31 V) the switch opens, so held below it VOUT is not served |
| PG | output | VSS or VRECT | power good, active high; low from VRECT = 0 until the reference is valid, rises at VRECT ~1.40 V and falls at ~1.31 V on a 1 V/ms ramp; on faster slopes later (see the bursts below) |
| EN | input | VSS or VRECT | enable, active high, CMOS input with no pull: tie it (the benches tie it to VRECT through 10 kohm) |
| VSS | ground | 0 V | ground and substrate |

## Operating conditions

- RF: 915 MHz sinusoid from a floating differential source, R_S = 50 ohm, through a lumped
  L-match whose inductors have Q = 20 (`benches/source.inc`: 50.62 nH a side, 236.5 fF across the
  pins, matched at the 1.0 V typical point). Amplitudes are the peak differential voltage at
  RFP-RFN.
- Amplitude 0.7-1.8 V; output 1.2-2.0 V; temperature 0-70 C.
- Corners of the sign-off: tt (27 C), ss_cold (ss, 0 C, resistors and capacitors high), ff_hot
  (ff, 70 C, resistors and capacitors low).
- Loaded figures hold VOUT with a bench source, EN high; PCE = VOUT x delivered current over
  v x i averaged at the pins, over whole RF cycles once the internal nodes have settled
  (`tupwell.measure`).

## Characteristics

**Source run.** The figures in this table were printed by the CI run `.ci/run` (`signoff run
signoff/tupwell.toml` and `signoff run signoff/rectifier.toml`, whole) on a fresh clone on
2026-12-24 at **commit c39e683**, as README.md's results table gives them: the typical corner and
the range over tt, ss_cold and ff_hot where README gives one; where README gives only tt, only tt
is known here. The limiter has changed since (commit bedc962, a release path on the shunt gate):
the **overdrive rows below are from before that change**; a CI run of the changed design is under
way and its figures replace these once it is in. Rows marked "design run" are not in README's
table and come from the named runs in `doc/design-notes.md`, not from CI.

### Rows of the specification (`signoff/tupwell.limits.toml`)

| row | condition | limit | tt | tt, ss_cold, ff_hot | source |
|---|---|---|---|---|---|
| iout_1v0 | current into VOUT held at 1.5 V, 1.0 V amplitude | >= 20 uA | 42.85 uA | 36.59-44.72 uA | extracted |
| pce_1v0 | PCE at that point | >= 30 % | 53.55 % | 51.80-53.55 % | extracted |
| stack_ratio | VRECT / VS1 at that point | >= 2.7 | 2.899 | 2.896-2.899 | extracted |
| clamp_1v8 | current into VOUT held at 2.0 V, 1.8 V amplitude (negative: the limiter sinks from VOUT) | <= 1 uA | -974 uA (VRECT 1.876 V) | -1010 to -914 uA | extracted |
| pg_rise | VRECT at PG's rise, 1 V/ms ramp | 1.23-1.47 V | 1.399 V | 1.399-1.409 V | schematic |
| pg_rise_mismatch | the same, 30 fixed-seed mismatch samples, tt | 1.23-1.47 V | 1.375-1.417 V | (tt only) | schematic |
| pg_low_ramp | PG's highest value while VRECT < 1.23 V on the ramp | <= 0.3 V | 7.7 uV | <= 43 uV | schematic |
| pg_low_ramp_mismatch | the same, 30 samples, tt | <= 0.3 V | not in README's table | - | schematic |
| drain_1v5 | drain from VRECT = 1.5 V, no RF, PG high (tt only by the row) | <= 600 nA | 297.3 nA | (tt only) | schematic |
| model_pce | loss-model PCE against extracted, 0.8/1.0/1.4 V | <= 5 pp | 0.064 pp (tt) | 0.064-0.549 pp | model against extracted (CI run at commit c614ae9) |
| pce_1v0_stretch | PCE at the iout_1v0 point (stretch, tt) | >= 45 % | 53.55 % | (tt only) | extracted |
| iout_0v8_stretch | current into 1.5 V from 0.8 V (stretch, tt) | >= 20 uA | **12.70 uA (missed)** | (tt only) | extracted |
| function_tt | start-up from rest, 75 kohm and 100 pF: lowest VOUT in the final 22 us (tt) | >= 1.5 V | 1.814 V | (tt only) | extracted |
| function | the same at every corner | >= 1.2 V | 1.814 V | 1.737-1.814 V | extracted |
| limiter_pm | limiter loop phase margin while clamping at 1.8 V (estimate from the overshoot; lower of EN high and low) | >= 45 deg | 71.8 deg (a lower bound) | **43.3 deg at ff_hot (missed)**; no figure at ss_cold (the bench's settling error) | extracted |
| ref_startup | lowest reference current after a 100 ns step and a 1 ms ramp to 1.2 V | >= 10 nA | 17.0 nA | 13.3-24.2 nA | schematic |

### The project's rows (`signoff/tupwell.toml`)

| row | condition | limit | tt | tt, ss_cold, ff_hot | source |
|---|---|---|---|---|---|
| ref_pg_low | PG's highest value in ref_start | <= 0.3 V | not in README's table; design run 3.4 mV | design run: 1.7-7.7 mV | schematic (`signoff sim ... ref_start`, design notes, monitor second cut) |
| pg_hyst | rise - fall, 1 V/ms | 60-140 mV | 88.7 mV | 81.9-105.5 mV | schematic |
| pg_fall | VRECT at PG's fall | >= 1.2 V | 1.310 V | 1.294-1.327 V | schematic |
| pg_hyst_mismatch | pg_hyst, 30 samples, tt | 60-140 mV | 71.2-108.6 mV | (tt only) | schematic |
| pg_fall_mismatch | pg_fall, 30 samples, tt | >= 1.2 V | >= 1.279 V | (tt only) | schematic |
| startup_vout_max | highest VOUT from PG's first rise | <= 2.0 V | 1.918 V | 1.861-1.940 V | extracted |
| overdrive_vout_max | highest VOUT, from rest at the clamp point's EMF, EN low 12-22 us | <= 2.0 V | 1.822 V | 1.485-1.904 V | extracted, before bedc962 |
| overdrive_vout_min | lowest VOUT 20 us after EN rises | >= 1.2 V | 1.801 V | **1.143 V at ss_cold (missed)** | extracted, before bedc962 |
| overdrive_vrect_max | highest VRECT there | <= 2.0 V | not in README's table; design run 1.814 V | design run: 1.516-1.835 V | extracted, before bedc962 (design notes, "The whole IP after the merge") |
| overdrive_vrect_pp | VRECT peak-to-peak there | <= 10 mV | 9.4 mV | **31.9 mV at ss_cold (missed)** | extracted, before bedc962 |
| limiter_knee | VRECT at 1 uA of limiter current, 2 V/s ramp, real reference | 1.65-1.95 V | 1.834 V | 1.782-1.841 V | schematic |
| limiter_knee_mismatch | the same, 30 samples, tt | 1.65-1.95 V | 1.803-1.868 V | (tt only) | schematic |

After bedc962 the design runs of the overdrive bench (`signoff sim signoff/tupwell.toml overdrive
--corner C -j 1`, extracted; design notes, "the sag after an overdrive") gave vout_min 1.794 /
1.680 / 1.831 V and vrect_pp 2.36 / **20.26** / 1.30 mV at tt / ss_cold / ff_hot: overdrive_vout_min
met, overdrive_vrect_pp still missed at ss_cold. These are not CI figures.

### The rectifier alone (`signoff/rectifier.toml`, kind analog)

| row | condition | limit | tt | tt, ss_cold, ff_hot | source |
|---|---|---|---|---|---|
| drc | the kit's KLayout deck and Magic's full rules | 0 errors | 0 | - | layout |
| lvs | Magic extraction against the schematic (netgen) | match | match | - | layout |
| rect_iout | current into VRECT held at 1.5 V, 1.0 V amplitude | >= 30 uA | 43.42 uA | 36.99-45.65 uA | extracted, `signoff run signoff/rectifier.toml` after the CI run (the CI run gave 43.40 uA at tt) |
| rect_stack_ratio | VRECT / VS1 at that point | >= 2.85 | 2.897 | 2.895-2.897 | extracted, the same run |

Other figures of the CI run (README): coupling ratio of stages 2-3 0.988, VRECT ripple 0.13 mV
p-p and source EMF 0.296 V at the iout_1v0 point (tt, extracted); start-up PG rise 7.8 us with one
PG edge at each corner; from rest at the clamp point's EMF VRECT peaks at 3.39 V at tt (up to
3.56 V) while the reference is not valid.

## Curves

The PNGs are generated by `make datasheet` (`python3 -m tupwell.datasheet`), which runs its own
simulations under `build/datasheet/` (`signoff sim` with a scratch copy of the configuration for
the extracted runs, `python3 -m tupwell.spice` for the schematic ones); the low-amplitude table
below by `make low-amplitude`. Each plot names, in its title and footer, whether it is extracted
or schematic and the command of each run that made it; commands and figures are recorded in
`doc/design-notes.md`, "Datasheet runs". These runs were made on 2026-12-24 with the cells of
commit bedc962 (the limiter with its release path), so they are design runs, not CI's: at the
1.0 V point they give 43.02 uA and 53.51 % against CI's 42.85 uA and 53.55 %.

![PCE and current against amplitude](ds_pce_amplitude.png)

**PCE and current against pin amplitude**, VOUT held at 1.5 V, tt, **extracted** (whole IP,
load_1v0's set-up at 0.7, 0.8, 0.9, 1.0, 1.2, 1.4 and 1.8 V). The current rises from 4.26 uA at
0.7 V to 43.0 uA at 1.0 V and 316 uA at 1.8 V; PCE falls from 64.3 % to 53.5 % and 31.4 %, as
the stage voltage becomes a smaller share of the amplitude. The line is the loss
model's (`make datasheet` passes it the model bench's tt parameter file, rectifier extracted in
its block runs); model_pce holds it within 0.064 pp of the transistors at 0.8, 1.0 and 1.4 V at
tt (CI run at commit c614ae9).

![PCE against the held output](ds_pce_load.png)

**PCE and current against the held output**, 1.0 V at the pins, tt, **extracted**: 43.8 uA at
52.0 % (VOUT 1.45 V) to 32.9 uA at 62.3 % (1.8 V). Below PG's falling threshold (1.310 V, tt,
schematic) the switch opens: VOUT held at 1.2 V is not served (that run ended with PG low).

![PG ramp](ds_pg_ramp.png)

**Power good** on pg_ramp's 1 V/ms ramp, tt, **schematic**: rises at 1.399 V, falls at
1.310 V (88.7 mV of hysteresis). The thresholds move with VRECT's slope (pending row
pg-threshold-rate).

![start-up](ds_startup.png)

**Start-up from rest**, tt, **extracted**: EMF of the 1.0 V point, VOUT on 75 kohm || 100 pF,
EN tied high. PG rises once, at 7.79 us; VOUT settles at 1.81-1.82 V. On the way up VRECT
passes the 2.0 V of the output range: 2.462 V at PG's rise and a peak of 2.548 V at 8.58 us,
as the switch closes; VOUT peaks at 1.922 V at 21.2 us (read from the same run's raw file).

![limiter knee](ds_knee.png)

**Limiter current against VRECT** at tt, ss_cold and ff_hot, **schematic** (limiter_knee's
2 V/s ramp through 1 kohm, with the real reference): 1 uA at 1.834 / 1.841 / 1.781 V. Below
the knee the limiter draws 35.9 / 8.4 / 232.9 nA at VRECT = 1.5 V on the same ramp (tt /
ss_cold / ff_hot).

The rectifier's layout is shown under "Layout and extraction".

## Low-amplitude behaviour

**Lowest amplitude for continuous delivery into 1.5 V** (`make low-amplitude`, **extracted**,
VOUT held at 1.5 V, EN high): the pin amplitude at which the delivered current reaches the
target, interpolated between the two runs nearest to it on either side (each run's current and
amplitude from `tupwell.measure`):

| corner | 20 uA | 10 uA |
|---|---|---|
| tt | 0.861 V (runs at 0.858 V: 19.59 uA, 0.900 V: 25.56 uA) | 0.773 V (0.770 V: 9.70 uA, 0.798 V: 12.42 uA) |
| ss_cold | 0.895 V (0.895 V: 19.93 uA, 0.899 V: 20.54 uA) | 0.806 V (0.804 V: 9.67 uA, 0.895 V: 19.93 uA) |
| ff_hot | 0.849 V (0.847 V: 19.71 uA, 0.900 V: 27.45 uA) | 0.764 V (0.762 V: 9.79 uA, 0.798 V: 13.70 uA) |

At 0.7 V the IP delivers 4.26 / 2.79 / 4.67 uA into 1.5 V (tt / ss_cold / ff_hot); at 0.8 V
12.4 / 9.2 / 13.7 uA, under the 20 uA of the stretch row at every corner.

![low-amplitude bursts](ds_low_amplitude.png)

**Bursts at 0.7 V with a 75 kohm load** (tt, **extracted**, one 120 us run from rest at the EMF
that gives 0.7 V at the pins with VOUT held at 1.5 V, 0.1255 V; VOUT on 75 kohm || 100 pF; EN
tied high): the IP does not deliver continuously. PG crossed VRECT/2 five times: it rises at
30.96, 71.00 and 111.24 us with VRECT at 1.675-1.687 V and falls at 53.05 and 92.99 us with
VRECT at 0.943 and 0.937 V, a period of ~40 us. Each time the switch closes, the load and its
100 pF take more than the ~4 uA that 0.7 V gives, VRECT falls, and PG opens the switch; VOUT
peaks at 0.55 V and never enters the 1.2-2.0 V output range. PG's edges lie far outside its
1.31-1.40 V thresholds of the 1 V/ms ramp because VRECT moves at tens of V/ms here (the
comparator's delay; pending row pg-threshold-rate): a load that the source cannot carry is
connected and disconnected with VRECT swinging 0.94-1.74 V.

## Limits of what was run

What is not met or not built stands in `signoff/pending`, each with its figure:

- **overdrive_vrect_pp** missed at ss_cold (20.26 mV after bedc962 in design runs; 31.9 mV in the
  CI run above): after the drop from ~3.5 V VRECT approaches the knee from below on the OTA's small
  current. Three attempts are recorded.
- **limiter_pm** missed at ff_hot (43.3 deg) and without a figure at ss_cold (the bench's
  settling error).
- **model_pce**: met at the three corners (0.064-0.549 pp, CI run at commit c614ae9); planted
  fault 2 is caught (signoff's faults check in that run).
- **iout_0v8_stretch** (stretch, gates nothing): 12.70 uA against 20 uA at tt.
- **lvt-overvoltage**: from rest at the clamp point's EMF VRECT reaches 3.39 / 3.56 / 3.19 V for
  ~4 us while BV is low, putting up to 2.17 V across the rectifier's 1.8 V devices; recorded, held
  by no row.
- **pg-threshold-rate**: PG's thresholds move with VRECT's slope (hysteresis 88.6 / 42.9 / 26.2 mV
  at 1 / 0.1 / 0.01 V/ms; at 10 V/ms PG falls at 1.166 V).
- **pg-high-after-drop**: after the overdrive's drop PG stays high ~8 us with VRECT at
  1.12-1.18 V at ss_cold.
- **ref-current-mismatch**: the reference current over 30 mismatch samples falls below 10 nA in
  some samples (9.18 nA at tt, 6.68 nA at ss_cold).
- **well-diodes-pw2dn**: the p-well/deep-n-well junctions are capacitances, not the kit's diode
  (which stalls ngspice); their fA leakage is left out.
- Seen in the datasheet runs, not held by a row: from rest at 1.0 V amplitude VRECT peaks at
  2.548 V (tt) before PG's rise; at 0.7 V with 75 kohm PG toggles with VRECT swinging
  0.94-1.74 V, its edges far outside the 1 V/ms thresholds.
- Only the rectifier is drawn; the limiter, the monitor, the switch and C_R are schematics.
- The datasheet itself (this page) was listed as pending; its curves are made by `make
  datasheet`, the loss model's line excepted.

## Layout and extraction

The rectifier core is 160.7 x 192.7 um (30953 um2), `doc/rectifier_layout.png` (`make
layout-png`). Magic's extraction holds **no well junction**: its sky130 tech extracts a deep
n-well diode only under the photodiode layer, so the p-well/deep-n-well junctions (as
capacitances at bias) and the deep n-well and n-well diodes to the substrate (the kit's ps2dn)
are carried by the parent cell `cells/tupwell.spice`, with the drawn areas that `make gds`
prints, in both the schematic and the extracted runs. The extraction also lists the MIM plates'
overlap again in parallel with each capacitor (129 fF beside each C_c, ~4 % of it), as signoff's
extraction gives it.

![rectifier layout](rectifier_layout.png)
