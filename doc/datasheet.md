# Tupwell datasheet

## 1 Description

Tupwell is a 915 MHz RF-to-DC harvesting front end on SKY130 (sky130A), all transistor level. A
rectifier of three stacked cross-coupled CMOS stages (nfet_01v8_lvt and pfet_01v8_lvt, L = 0.35 um)
charges an 88 pF MIM reservoir C_R on VRECT. Each stage's NMOS pair sits in its own p-well over deep
n-well with its body on the stage's lower rail, so the upper stages see no body effect. A shunt
limiter holds VRECT below the top of the output range. A power-good monitor (self-biased reference
with start-up, comparator with hysteresis) drives PG, and a PMOS load switch, driven by NAND(PG, EN)
with a soft start, connects VRECT to VOUT. The IP has no supply pin and no logic.

The rectifier is drawn (`layout/rectifier.py`), DRC- and LVS-clean, and simulated from its
capacitance extraction. The limiter, the monitor, the switch and C_R are schematics with estimated
wire loads. Every figure says where it comes from. **Extracted** means the whole IP with the
rectifier from signoff's capacitance extraction and the other blocks as schematics (signoff's own
table calls such a run "schematic"). **Schematic** means that every block involved is a schematic.
**Model** means the loss model (`tupwell/model.py`) with its parameters from the model bench's block
runs.

## 2 Pins

The pins of the cell `tupwell` are listed below.

| pin | direction | range | function |
|---|---|---|---|
| RFP, RFN | input | 0.7-1.8 V peak differential at 915 MHz | RF input, DC-coupled to stage 1, so the source must be floating. An off-chip L-match sits between the 50 ohm source and the pins. |
| VRECT | output | 0-2.0 V in operation | top of the rectifier stack and C_R, supply of the limiter, the monitor and the switch |
| VOUT | output | 1.2-2.0 V | switched output to the load, connected while PG and EN are high |
| PG | output | VSS or VRECT | power good, active high, low from VRECT = 0 until the reference is valid |
| EN | input | VSS or VRECT | enable, active high, CMOS input with no pull (the benches tie it to VRECT through 10 kohm) |
| VSS | ground | 0 V | ground and substrate |

## 3 Operating conditions

The IP is specified and simulated under the following conditions.

- RF at 915 MHz from a floating differential source with R_S = 50 ohm, through a lumped L-match
  whose inductors have Q = 20 (`benches/source.inc`, 50.62 nH a side and 236.5 fF across the pins,
  matched at the 1.0 V typical point). Amplitudes are the peak differential voltage at RFP-RFN.
- Amplitude 0.7-1.8 V, output 1.2-2.0 V, temperature 0-70 C.
- Sign-off corners tt (27 C), ss_cold (ss, 0 C, resistors and capacitors high) and ff_hot (ff,
  70 C, resistors and capacitors low).
- Loaded figures hold VOUT with a bench source, EN high. PCE is VOUT times the delivered current
  over v times i averaged at the pins, over whole RF cycles once the internal nodes have settled
  (`tupwell.measure`).

## 4 Characteristics

### 4.1 Source of the figures

Unless a row says otherwise, its figure was printed by the CI run that README.md names, `.ci/run`
on a fresh clone at commit bedc962 (`signoff run signoff/tupwell.toml` and `signoff run
signoff/rectifier.toml`, whole). model_pce comes from the CI run at commit c614ae9, whose IP cells
are those of bedc962. A range covers tt, ss_cold and ff_hot where the row is judged at every
corner. Rows marked "design run" were not printed in README's table and come from the `signoff
sim` design run named in the row, not from CI. Figures in **bold** miss their limit.

### 4.2 Delivery

The figures of the rectifier delivering into a held output are given below.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| iout_1v0 | current into VOUT held at 1.5 V, 1.0 V amplitude | >= 20 uA | 42.85 uA | 36.59-44.72 uA | extracted |
| pce_1v0 | PCE at that point | >= 30 % | 53.55 % | 51.80-53.55 % | extracted |
| pce_1v0_stretch | the same PCE, stretch row (tt) | >= 45 % | 53.55 % | - | extracted |
| stack_ratio | VRECT / VS1 at that point | >= 2.7 | 2.899 | 2.896-2.899 | extracted |
| iout_0v8_stretch | current into 1.5 V from 0.8 V, stretch row (tt) | >= 20 uA | **12.70 uA** | - | extracted |
| clamp_1v8 | current into VOUT held at 2.0 V, 1.8 V amplitude | <= 1 uA | -974 uA (VRECT 1.876 V) | -1010 to -914 uA | extracted |
| model_pce | model PCE against the transistors at 0.8, 1.0 and 1.4 V, largest difference | <= 5 pp | 0.064 pp | 0.064-0.549 pp | model against extracted, CI run at commit c614ae9 |

The clamp current is negative because the limiter sinks from the held output through the closed
switch once VRECT is clamped below 2.0 V. At the iout_1v0 point the same CI run printed a smallest
coupling ratio of stages 2 and 3 of 0.988, a VRECT ripple of 0.13 mV peak-to-peak and a source EMF
of 0.296 V (tt, extracted).

### 4.3 Power good, reference and drain

The monitor's figures are given below. All are schematic.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| pg_rise | VRECT at PG's rise, 1 V/ms ramp | 1.23-1.47 V | 1.399 V | 1.399-1.409 V | schematic |
| pg_rise_mismatch | the same, 30 fixed-seed mismatch samples at tt | 1.23-1.47 V | 1.375-1.417 V | - | schematic |
| pg_fall | VRECT at PG's fall | >= 1.2 V | 1.310 V | 1.294-1.327 V | schematic |
| pg_fall_mismatch | the same, 30 samples at tt | >= 1.2 V | >= 1.279 V | - | schematic |
| pg_hyst | rise less fall, 1 V/ms | 60-140 mV | 88.7 mV | 81.9-105.5 mV | schematic |
| pg_hyst_mismatch | the same, 30 samples at tt | 60-140 mV | 71.2-108.6 mV | - | schematic |
| pg_low_ramp | PG's highest value while VRECT < 1.23 V on the ramp | <= 0.3 V | 7.7 uV | <= 43 uV | schematic |
| pg_low_ramp_mismatch | the same, 30 samples at tt | <= 0.3 V | <= 11 uV | - | schematic, design run (`signoff sim signoff/tupwell.toml pg_ramp --corner tt`) |
| ref_startup | lowest reference current after a 100 ns step and a 1 ms ramp to 1.2 V | >= 10 nA | 17.0 nA | 13.3-24.2 nA | schematic |
| ref_pg_low | PG's highest value in the same runs | <= 0.3 V | 3.4 mV | 1.7-7.7 mV | schematic, design run (`signoff sim signoff/tupwell.toml ref_start --corner C`) |
| drain_1v5 | drain from VRECT = 1.5 V, no RF, PG high, Iref 20.1 nA (tt) | <= 600 nA | 302.3 nA | - | schematic |

### 4.4 Start-up

The start-up from rest is given below, with the EMF of the 1.0 V point, VOUT on 75 kohm and 100 pF
and EN tied high.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| function_tt | lowest VOUT in the final 22 us (tt) | >= 1.5 V | 1.813 V | - | extracted |
| function | the same at every corner | >= 1.2 V | 1.813 V | 1.736-1.813 V | extracted |
| startup_vout_max | highest VOUT from PG's first rise | <= 2.0 V | 1.922 V | 1.861-1.942 V | extracted |

PG rose once at every corner, at 7.8 us at tt.

### 4.5 Limiter

The limiter's figures are given below. The overdrive rows start from rest at the clamp point's EMF
with VOUT on 75 kohm and 100 pF, take EN low for 10 us and high again, and judge a final window
that begins 20 us after EN rises.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| limiter_knee | VRECT at 1 uA of limiter current, 2 V/s ramp, real reference | 1.65-1.95 V | 1.834 V | 1.782-1.841 V | schematic |
| limiter_knee_mismatch | the same, 30 samples at tt | 1.65-1.95 V | 1.803-1.868 V | - | schematic |
| limiter_pm | loop phase margin clamping at 1.8 V, lower of EN high and EN low (estimate from the overshoot) | >= 45 deg | 72.0 deg (a lower bound) | **42.1 deg at ff_hot**, no figure at ss_cold | extracted |
| overdrive_vout_max | highest VOUT over the run | <= 2.0 V | 1.815 V | 1.700-1.905 V | extracted |
| overdrive_vout_min | lowest VOUT in the final window | >= 1.2 V | 1.794 V | 1.680-1.831 V | extracted |
| overdrive_vrect_max | highest VRECT in the final window | <= 2.0 V | 1.799 V | 1.704-1.835 V | extracted, design run (`signoff sim signoff/tupwell.toml overdrive --corner C -j 1`) |
| overdrive_vrect_pp | VRECT's peak-to-peak in the final window | <= 10 mV | 2.36 mV | **20.26 mV at ss_cold** | extracted |

At ss_cold the loop bench ends in its own settling error, so limiter_pm has no figure there.

### 4.6 The rectifier alone

The drawn rectifier's own configuration (`signoff/rectifier.toml`, kind analog) is given below.
The current and ratio come from `signoff run signoff/rectifier.toml` after the CI run, once rect_dc
took its figures from `tupwell.measure`. The CI run itself gave 43.40 uA at tt.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| drc | the kit's KLayout deck and Magic's full rules | 0 errors | 0 | - | layout |
| lvs | Magic extraction against the schematic (netgen) | match | match | - | layout |
| rect_iout | current into VRECT held at 1.5 V, 1.0 V amplitude | >= 30 uA | 43.42 uA | 36.99-45.65 uA | extracted |
| rect_stack_ratio | VRECT / VS1 at that point | >= 2.85 | 2.897 | 2.895-2.897 | extracted |

## 5 Typical curves

The plots are generated by `make datasheet` (`python3 -m tupwell.datasheet`), which runs its own
simulations under `build/datasheet/` (`signoff sim` with a scratch copy of the configuration for the
extracted runs, `python3 -m tupwell.spice` for the schematic ones). Each plot names in its title and
footer whether it is extracted or schematic and the command of each run. These are design runs,
not CI's. The committed plots come from a fresh `make datasheet` on the cells of commit c614ae9,
whose IP cells are those of bedc962, and the figures quoted below are those of the datasheet runs
on the same cells. At the 1.0 V point they give 43.02 uA and 53.51 % against CI's 42.85 uA and
53.55 %.

### 5.1 PCE and current against amplitude

![PCE and current against amplitude](ds_pce_amplitude.png)

The plot shows the whole IP with VOUT held at 1.5 V, tt, **extracted** (load_1v0's set-up at 0.7,
0.8, 0.9, 1.0, 1.2, 1.4 and 1.8 V). The current rises from 4.26 uA at 0.7 V to 43.0 uA at 1.0 V and
316 uA at 1.8 V, while PCE falls from 64.3 % to 53.5 % and 31.4 %, as the stage voltage becomes a
smaller share of the amplitude. The line is the loss **model**, with the model bench's tt
parameters (rectifier extracted in its block runs).

### 5.2 PCE and current against the held output

![PCE against the held output](ds_pce_load.png)

At 1.0 V at the pins, tt, **extracted**, the IP delivers 43.8 uA at 52.0 % into 1.45 V and 32.9 uA
at 62.3 % into 1.8 V. The plot shades the outputs below PG's falling threshold (1.310 V at tt,
schematic), where the switch opens (section 6.3).

### 5.3 Start-up

![start-up](ds_startup.png)

From rest at the EMF of the 1.0 V point, tt, **extracted**, with VOUT on 75 kohm and 100 pF and EN
tied high, PG rises once, at 7.79 us, and VOUT settles at 1.81-1.82 V. VOUT's highest value is
1.922 V at 21.2 us. On the way up VRECT passes the output range, reaching 2.462 V at PG's rise and a
peak of 2.548 V at 8.58 us as the switch closes.

### 5.4 Power good

![PG ramp](ds_pg_ramp.png)

On pg_ramp's 1 V/ms ramp, tt, **schematic**, PG rises at 1.399 V and falls at 1.310 V, with
88.7 mV of hysteresis. The thresholds move with VRECT's slope (section 8).

### 5.5 Limiter knee

![limiter knee](ds_knee.png)

On limiter_knee's 2 V/s ramp through 1 kohm with the real reference, **schematic**, the limiter
draws 1 uA at 1.834 / 1.841 / 1.781 V at tt / ss_cold / ff_hot. At VRECT = 1.5 V on the same ramp it
draws 35.9 / 8.4 / 232.9 nA.

## 6 Special cases

### 6.1 Low amplitude

`make low-amplitude` (**extracted**, VOUT held at 1.5 V, EN high) finds the pin amplitude at which
the delivered current reaches a target, interpolated between the two runs nearest to it on either
side. The results are given below.

| corner | 20 uA | 10 uA |
|---|---|---|
| tt | 0.861 V (runs at 0.858 V: 19.59 uA, 0.900 V: 25.56 uA) | 0.773 V (0.770 V: 9.70 uA, 0.798 V: 12.42 uA) |
| ss_cold | 0.895 V (0.895 V: 19.93 uA, 0.899 V: 20.54 uA) | 0.806 V (0.804 V: 9.67 uA, 0.895 V: 19.93 uA) |
| ff_hot | 0.849 V (0.847 V: 19.71 uA, 0.900 V: 27.45 uA) | 0.764 V (0.762 V: 9.79 uA, 0.798 V: 13.70 uA) |

At 0.7 V the IP delivers 4.26 / 2.79 / 4.67 uA into 1.5 V (tt / ss_cold / ff_hot), and at 0.8 V
12.4 / 9.2 / 13.7 uA, under the 20 uA of the stretch row at every corner.

![low-amplitude bursts](ds_low_amplitude.png)

With a 75 kohm load at 0.7 V the IP does not deliver continuously (tt, **extracted**, one 120 us
run from rest at the EMF that gives 0.7 V at the pins into a held 1.5 V, 0.1255 V, VOUT on 75 kohm
and 100 pF, EN tied high). PG rises at 30.96, 71.00 and 111.24 us with VRECT at 1.675-1.687 V and
falls at 53.05 and 92.99 us with VRECT at 0.943 and 0.937 V, a period of about 40 us. Each time the
switch closes, the load takes more than the 4.26 uA that 0.7 V gives into 1.5 V, VRECT falls, and PG opens the
switch. VOUT peaks at 0.55 V and never enters the output range. PG's edges lie far outside its
thresholds on the 1 V/ms ramp because VRECT moves at tens of V/ms here, where the comparator's
delay dominates.

### 6.2 Overdrive from rest

From rest at the clamp point's EMF VRECT passes the output range before the reference is valid. The
CI run printed a peak of 3.39 V at tt and up to 3.56 V over the corners, with up to 2.11 V (tt) and
2.17 V across a terminal pair of the rectifier's 1.8 V devices (overdrive, extracted). The
excursion lasts about 4 us. It is recorded in `signoff/pending` and held by no row.

### 6.3 Output held below PG's thresholds

Held below PG's falling threshold (1.310 V at tt), VOUT pulls VRECT down until PG falls and the
switch opens, so such an output is not served. In the datasheet runs VOUT held at 1.2 V ended with
PG low. Held at 1.35 V, inside the hysteresis window, PG also fell and had not risen again at the
end of the run, which was not looked into.

## 7 Layout and extraction

![rectifier layout](rectifier_layout.png)

The rectifier core is 160.7 x 192.7 um (30953 um2), rendered in `doc/rectifier_layout.png` (`make
layout-png`). Magic's extraction holds no well junction, because its sky130 tech extracts a deep
n-well diode only under the photodiode layer. The p-well to deep n-well junctions (as capacitances
at bias) and the deep n-well and n-well diodes to the substrate (the kit's ps2dn) are therefore
carried by the parent cell `cells/tupwell.spice`, with the drawn areas that `make gds` prints, in
both the schematic and the extracted runs. The extraction also lists the MIM plates' overlap again
beside each capacitor (129 fF beside each C_c, about 4 % of it), as signoff gives it.

## 8 Unmet rows and open points

Every row or part not met stands in `signoff/pending` with its figure, and is listed below.

- overdrive_vrect_pp misses at ss_cold (20.26 mV against 10 mV). After the drop from about 3.5 V
  VRECT approaches the knee from below on the OTA's small current. Three attempts are recorded.
- limiter_pm misses at ff_hot (42.1 deg against 45 deg) and has no figure at ss_cold, where the
  bench's settling check fails. Seven attempts are recorded.
- iout_0v8_stretch, a stretch row that gates nothing, gives 12.70 uA against 20 uA at tt.
- lvt-overvoltage. From rest at the clamp point's EMF the rectifier's 1.8 V devices see up to
  2.17 V across a terminal pair for about 4 us while BV is low (section 6.2).
- pg-threshold-rate. PG's thresholds move with VRECT's slope. The hysteresis is 88.6 / 42.9 /
  26.2 mV at 1 / 0.1 / 0.01 V/ms, and at 10 V/ms PG falls at 1.166 V (tt, schematic).
- pg-high-after-drop. After the overdrive's drop PG stays high for about 8 us with VRECT at
  1.12-1.18 V at ss_cold.
- ref-current-mismatch. Over 30 mismatch samples the reference current falls below 10 nA in some
  samples (9.18 nA at tt, 6.68 nA at ss_cold). ref_startup has no mismatch run.
- vrect-startup-peak. In the start-up at the design point's EMF VRECT peaks at 2.55 V at tt before
  PG rises (section 5.3), held by no row.
- well-diodes-pw2dn. The p-well to deep n-well junctions are capacitances, not the kit's diode,
  which stalls ngspice, and their fA leakage is left out.

Only the rectifier is drawn. The limiter, the monitor, the switch and C_R are schematics.
