# Tupwell datasheet

## 1 Description

Tupwell is a 915 MHz RF-to-DC harvesting front end on SKY130 (sky130A), all transistor level. A
rectifier of three stacked cross-coupled CMOS stages (nfet_01v8_lvt and pfet_01v8_lvt, L = 0.35 um)
charges an 88 pF MIM reservoir C_R on VRECT. Each stage's NMOS pair sits in its own p-well over deep
n-well with its body on the stage's lower rail, so the upper stages see no body effect. A shunt
limiter holds VRECT below the top of the output range once it has settled. A fast rise of the RF
level from a heavy load can take VOUT above 2.0 V for a fraction of a microsecond (section 4.6). A
power-good monitor (self-biased reference with start-up, and a comparator whose hysteresis comes
from a switched divider segment and a switched input device) drives PG, and a PMOS load switch,
driven by NAND(PG, EN) with a soft start, connects VRECT to VOUT. The IP has no supply pin and no
logic.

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

Every figure in the tables of this section was printed by the CI run that README.md names,
`.ci/run` on a fresh clone (`signoff run signoff/tupwell.toml` and `signoff run
signoff/rectifier.toml`, whole), except where a sentence names a design run. A range covers tt,
ss_cold and ff_hot where the row is judged at every corner. Figures in **bold** miss their limit.

### 4.2 Delivery

The figures of the rectifier delivering into a held output are given below.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| iout_1v0 | current into VOUT held at 1.5 V, 1.0 V amplitude | >= 20 uA | 42.63 uA | 36.46-44.19 uA | extracted |
| pce_1v0 | PCE at that point | >= 30 % | 53.28 % | 51.18-53.37 % | extracted |
| pce_1v0_stretch | the same PCE, stretch row (tt) | >= 45 % | 53.28 % | - | extracted |
| stack_ratio | VRECT / VS1 at that point | >= 2.7 | 2.899 | 2.896-2.899 | extracted |
| iout_0v8_stretch | current into 1.5 V from 0.8 V, stretch row (tt) | >= 20 uA | **12.48 uA** | - | extracted |
| clamp_1v8 | current into VOUT held at 2.0 V, 1.8 V amplitude | <= 1 uA | -1440.6 uA | -1482.2 to -1355.2 uA | extracted |
| model_pce | model PCE against the transistors at 0.8, 1.0 and 1.4 V, largest difference | <= 5 pp | 0.0701 pp | 0.0701-0.2310 pp | model against extracted |

The clamp current is negative because the limiter sinks from the held output through the closed
switch once VRECT is clamped below 2.0 V. At the iout_1v0 point the same CI run printed a smallest
coupling ratio of stages 2 and 3 of 0.988, a VRECT ripple of 0.13 mV peak-to-peak and a source EMF
of 0.296 V (tt, extracted).

### 4.3 Power good, reference and drain

The monitor's figures are given below. All are schematic.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| pg_rise | VRECT at PG's rise, 1 V/ms ramp | 1.23-1.47 V | 1.431 V | 1.430-1.439 V | schematic |
| pg_rise_mismatch | the same, 30 fixed-seed mismatch samples at tt | 1.23-1.47 V | 1.407-1.457 V | - | schematic |
| pg_rise_mismatch_corners | the same, 30 samples at ss_cold and at ff_hot | 1.23-1.47 V | - | 1.406-1.464 V | schematic |
| pg_fall | VRECT at PG's fall | >= 1.2 V | 1.343 V | 1.338-1.347 V | schematic |
| pg_fall_mismatch | the same, 30 samples at each corner | >= 1.2 V | 1.321-1.366 V | 1.315-1.370 V | schematic |
| pg_hyst | rise less fall, 1 V/ms | 60-140 mV | 88.0 mV | 88.0-92.3 mV | schematic |
| pg_hyst_mismatch | the same, 30 samples at each corner | 60-140 mV | 84.4-96.6 mV | 84.4-101.2 mV | schematic |
| pg_low_ramp | PG's highest value while VRECT < 1.23 V on the ramp | <= 0.3 V | 8.9 uV | 2.0-50.7 uV | schematic |
| pg_low_ramp_mismatch | the same, 30 samples at tt | <= 0.3 V | 4.8-15.1 uV | - | schematic |
| ref_startup | lowest reference current after a 100 ns step and a 1 ms ramp to 1.2 V | >= 10 nA | 18.17 nA | 14.86-22.96 nA | schematic |
| ref_startup_mismatch | the same, 30 fixed-seed mismatch samples at each corner | >= 10 nA | 14.25-21.46 nA | 11.79-26.94 nA | schematic |
| ref_pg_low | PG's highest value in the same runs | <= 0.3 V | 7.8 mV | 3.2-13.4 mV | schematic |
| drain_1v5 | drain from VRECT = 1.5 V, no RF, PG high (tt) | <= 600 nA | 508.6 nA | - | schematic |

### 4.4 Start-up

The start-up from rest is given below, with the EMF of the 1.0 V point, VOUT on 75 kohm and 100 pF
and EN tied high.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| function_tt | lowest VOUT in the final 22 us (tt) | >= 1.5 V | 1.778 V | - | extracted |
| function | the same at every corner | >= 1.2 V | 1.778 V | 1.741-1.778 V | extracted |
| startup_vout_max | highest VOUT from PG's first rise | <= 2.0 V | 1.838 V | 1.788-1.923 V | extracted |

PG rose once at every corner, at 7.08 / 8.48 / 5.90 us (tt / ss_cold / ff_hot).

### 4.5 Limiter

The limiter's figures are given below. The knee rows use the limiter alone on a slow ramp with the
real reference. limiter_pm is the lowest phase margin of three cases (heavy clamp at the clamp
point's EMF with EN high and with EN low, light clamp at the design point's EMF with EN low), each
estimated from the overshoot of a current step at VRECT by the second-order relation, so it is an
estimate and, where the overshoot lies under the bench's resolution, a bound from that resolution.
The overdrive rows start from rest at the clamp point's EMF with VOUT on 75 kohm and 100 pF, take
EN low for 10 us and high again, and judge a final window that begins 20 us after EN rises.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| limiter_knee | VRECT at 1 uA of limiter current, 2 V/s ramp, real reference | 1.65-1.95 V | 1.807 V | 1.707-1.807 V | schematic |
| limiter_knee_mismatch | the same, 30 samples at tt | 1.65-1.95 V | 1.768-1.840 V | - | schematic |
| limiter_pm | lowest loop phase margin of the three cases | >= 45 deg | 61.85 deg | 57.05-66.55 deg | extracted |
| overdrive_vout_max | highest VOUT over the run | <= 2.0 V | 1.773 V | 1.771-1.789 V | extracted |
| overdrive_vout_min | lowest VOUT in the final window | >= 1.2 V | 1.769 V | 1.768-1.771 V | extracted |
| overdrive_vrect_max | highest VRECT in the final window | <= 2.0 V | 1.773 V | 1.772-1.775 V | extracted |
| overdrive_vrect_pp | VRECT's peak-to-peak in the final window | <= 10 mV | 0.7066 mV | 0.7066-1.145 mV | extracted |
| overdrive_pg_below | longest time PG is high with VRECT below 1.2 V after PG's first rise | <= 1 us | 0 us | 0 us | extracted |

Below the knee a second comparison, which works down to where the reference runs, lets the shunt
go whatever gate voltage the OTA held. The clamp release rows below show it. The output is held at
2.0 V at the clamp point's EMF for 3 us, as clamp_1v8 holds it, and is then let go onto 75 kohm and
100 pF with EN high. VRECT dips after the release until the shunt has let go, and the window lies
15-17 us after the release.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| clamp_release_vout | lowest VOUT in the window | >= 1.5 V | 1.769 V | 1.768-1.771 V | extracted |
| clamp_release_vout_mismatch | the same, 6 fixed-seed mismatch samples at tt | >= 1.5 V | 1.734-1.794 V | - | extracted |
| clamp_release_pg | lowest PG in the window, as a fraction of VRECT | >= 0.5 | 0.9995 | 0.9971-0.9998 | extracted |
| clamp_release_pg_mismatch | the same, 6 samples at tt | >= 0.5 | 0.9994-0.9995 | - | extracted |
| clamp_release_vout_max | highest VOUT from VRECT's dip on | <= 2.0 V | 1.790 V | 1.779-1.809 V | extracted |
| clamp_release_vout_max_mismatch | the same, 6 samples at tt | <= 2.0 V | 1.775-1.821 V | - | extracted |

VRECT's lowest value after the release was 1.560 / 1.591 / 1.529 V (tt / ss_cold / ff_hot) and
1.392-1.588 V over the samples, as the same run printed.

### 4.6 Rise of the RF level

The RF step is given below. The IP delivers at the design point's EMF into 75 kohm and 100 pF with
EN high, from that corner's committed state, and the EMF then rises to the clamp point's in 1 us.
The final window lies 11-14 us after the rise.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| rf_step_vout_max | highest VOUT after the step | <= 2.0 V | 1.882 V | 1.876-1.905 V | extracted |
| rf_step_vrect_min | lowest VRECT in the final window | >= 1.2 V | 1.772 V | 1.771-1.775 V | extracted |
| rf_step_vrect_max | highest VRECT in the final window | <= 2.0 V | 1.773 V | 1.772-1.776 V | extracted |
| rf_step_vrect_pp | VRECT's peak-to-peak in the final window | <= 10 mV | 0.7652 mV | 0.6516-0.8961 mV | extracted |
| rf_step_pg_below | longest time PG is high with VRECT below 1.2 V | <= 1 us | 0 us | 0 us | extracted |

These rows hold from the 75 kohm load, at which VRECT sits at the limiter's knee. From a heavier
load, at which VRECT sits well below the knee with the shunt off (for example one that takes the
IP's whole current at 1.5 V), the same rise fails to hold VOUT at 2.0 V: VOUT passes 2.0 V until
the shunt conducts.

The same rise in 100 ns (`make rf-step-100ns`, tt, extracted, a design run outside CI on the cells
of commit 8f83ae0) took VOUT to 1.930 V, with VRECT settled at 1.772 V and 0.75 mV peak-to-peak.

### 4.7 Brown-out

The brown-out rows are given below. The IP delivers at the design point's EMF into 75 kohm and 100 pF
with EN high, from that corner's committed state, and a bench-controlled resistor takes VOUT's load
to 15 kohm for 20 us and back. The final window lies 17-20 us after the load has returned.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| brownout_pg_below | longest time PG is high with VRECT below 1.2 V | <= 1 us | 0.9251 us | **0.4665-2.632 us** | extracted |
| brownout_vout_min | lowest VOUT in the final window, PG high there | >= 1.2 V | 1.730 V | 1.730-1.751 V | extracted |

In the same CI run PG fell 3.07 / 4.89 / 2.42 us after the step (tt / ss_cold / ff_hot) with VRECT
at 1.062 / 0.911 / 1.115 V. VRECT's lowest was 0.745 / 0.722 / 1.068 V, and from the step to PG's
fall it fell at 0.23 / 0.18 / 0.28 V/us on average. At ss_cold PG stays high below 1.2 V for longer
than 1 us, so brownout_pg_below is not met there (section 8); at tt it is met by 75 ns. After the
load returns the IP delivers again at every corner with PG high. At tt VOUT was still rising toward
the knee in the final window. In a design run with the shunt's gate saved (a scratch copy of the
deck, tt, extracted, cells of commit 8f83ae0) VRECT overshot to 1.866 V after the restart, fell to
1.682 V as the gate rose to 0.76 V, and then rose at ~10 mV/us while the gate stayed there.

### 4.8 Device range

The rectifier's 1.8 V devices (nfet_01v8_lvt and pfet_01v8_lvt) have models valid to 1.95 V
across any terminal pair. The largest such voltage once BV has risen is held by the rows below.

| row | condition | limit | tt | three corners | source |
|---|---|---|---|---|---|
| startup_lvt_bv | start-up at the design point's EMF | <= 1.95 V | 1.178 V | 1.102-1.237 V | extracted |
| rf_step_lvt_bv | the RF step | <= 1.95 V | 1.782 V | 1.782-1.804 V | extracted |
| overdrive_lvt_bv | overdrive from rest at the clamp point's EMF | <= 1.95 V | **2.131 V** | **2.091-2.189 V** | extracted |

In the overdrive BV rises while VRECT is still near its peak, so the third row reads the voltage at
BV's rise and misses its limit (section 6.2).

### 4.9 The rectifier alone

The drawn rectifier's own configuration (`signoff/rectifier.toml`, kind analog), judged in the
same CI run, is given below.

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
not CI's. The power-good and knee plots (sections 5.4 and 5.5) were made again for the cells of
commit 4dfd16a (`make datasheet DS_FLAGS="--only quick"`). The amplitude, load, start-up and
low-amplitude plots were not run again: they come from the cells of commit bedc962, with the
second-cut limiter, the first bias-valid output and the second-cut comparator. The rectifier, which
sets the first two, is unchanged, but the start-up plot (section 5.3) shows the earlier limiter.
At the 1.0 V point those runs gave 43.02 uA and 53.51 %.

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
at 62.3 % into 1.8 V. The plot shades the outputs below PG's falling threshold at the time (1.310 V at tt,
second-cut comparator, schematic), where the switch opens (section 6.3).

### 5.3 Start-up

![start-up](ds_startup.png)

This plot shows the second-cut limiter (commit bedc962, tt, **extracted**): from rest at the EMF of
the 1.0 V point, with VOUT on 75 kohm and 100 pF and EN tied high, PG rose once, at 7.79 us, and
VOUT settled at 1.81-1.82 V. With the present cells the start-up's figures are those of section 4.4.

### 5.4 Power good

![PG ramp](ds_pg_ramp.png)

On pg_ramp's 1 V/ms ramp, tt, **schematic**, PG rises at 1.431 V and falls at 1.343 V, with
88.0 mV of hysteresis: while PG is high the divider's top segment is shorted and a half-size
input device joins the divider's side of the pair. Slowed and quickened copies of the ramp (`make
pg-rate`, tt, schematic, commit 4dfd16a) give the thresholds below.

| VRECT's slope | rise | fall | hysteresis |
|---|---|---|---|
| 10 V/ms | 1.454 V | 1.309 V | 145.3 mV |
| 1 V/ms | 1.431 V | 1.343 V | 88.0 mV |
| 0.1 V/ms | 1.429 V | 1.341 V | 88.5 mV |
| 0.01 V/ms | 1.427 V | 1.348 V | 78.3 mV |

From 0.01 to 1 V/ms the thresholds move by under 8 mV. At 10 V/ms the comparator's delay adds
about 23 mV to the rise and takes 34 mV off the fall, which stays above 1.2 V.

### 5.5 Limiter knee

![limiter knee](ds_knee.png)

On limiter_knee's 2 V/s ramp through 1 kohm with the real reference, **schematic**, the limiter
draws 1 uA at 1.807 / 1.805 / 1.714 V at tt / ss_cold / ff_hot. At VRECT = 1.5 V on the same ramp it
draws 139.7 / 55.5 / 613.4 nA. Below the knee this current is mostly the sense stack's own, which
the third cut raised 32 times so that the tap forgets an overdrive quickly, and at ff_hot it
may reach 1 uA by itself, so the ff_hot figure likely reads the stack rather than the shunt (the two currents were not separated by a run).
The plot and these figures come from the cells of commit 4dfd16a, before the limiter's release was
added; limiter_knee in the CI run reads 1.807 / 1.805 / 1.707 V.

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

From rest at the clamp point's EMF VRECT passes the output range before the reference is valid,
held only by the limiter's back-up stack. In design runs at commit 093e1a3 (`signoff sim
signoff/tupwell.toml overdrive --corner C -j 1`, extracted, outside CI) VRECT peaked at 3.49 V at tt and
3.66 V at ss_cold, the rectifier's 1.8 V devices saw up to 2.136 / 2.194 V across a terminal pair,
and they stayed above 1.95 V for 2.94 / 3.47 us. Within about a microsecond of BV's rise the
limiter takes VRECT under its knee, and the final window then sits at 1.775 V. The excursion stands
in `signoff/pending` (lvt-overvoltage, and the row overdrive_lvt_bv).

### 6.3 Output held below PG's thresholds

Held below PG's falling threshold (1.343 V at tt, section 5.4), VOUT pulls VRECT down until PG falls and the
switch opens, so such an output is not served. In the datasheet runs VOUT held at 1.2 V ended with
PG low. Held at 1.35 V, inside the hysteresis window, PG also fell and had not risen again at the
end of the run, which was not looked into.

### 6.4 Input impedance and match

`make impedance` (commit 4dfd16a, a design run outside CI, rectifier **extracted**, the other blocks
schematics) drives the pins through `benches/source.inc`'s match with VOUT held at 1.5 V and EN
high, one `signoff sim` run a point. R_in and C_in are the parallel parts of the fundamental
(915 MHz) admittance, the pin current against the differential pin voltage over the last 200
cycles. Efficiency is P_out over the source's available power EMF^2/(8 R_S), R_S = 50 ohm: for
source.inc's match with the run's own EMF, and for L-matches designed at tt's 0.8 V and 1.0 V
points (inductor Q = 20) with the IP taken as its fundamental admittance, harmonics ignored. The
sweep's figures are given below.

| corner | amplitude (V) | R_in (ohm) | C_in (fF) | I_out into 1.5 V (uA) | P_in (uW) | eta, source.inc's match (%) | eta, 0.8 V match (%) | eta, 1.0 V match (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.6987 | 25610.1 | 80.34 | 3.964 | 9.71 | 15.24 | 24.68 | 18.55 |
| tt | 0.7992 | 10905.6 | 82.88 | 12.383 | 29.93 | 26.13 | 30.22 | 31.60 |
| tt | 0.8978 | 6348.1 | 85.43 | 25.097 | 65.03 | 29.77 | 26.14 | 35.31 |
| tt | 0.9989 | 4266.1 | 88.08 | 42.638 | 120.00 | 29.16 | 20.81 | 33.86 |
| tt | 1.1995 | 2484.2 | 93.31 | 90.490 | 298.18 | 23.89 | 13.21 | 26.84 |
| tt | 1.3997 | 1733.1 | 98.38 | 154.195 | 584.26 | 18.67 | 8.97 | 20.55 |
| tt | 1.5999 | 1342.4 | 103.06 | 230.899 | 989.50 | 14.78 | 6.53 | 16.07 |
| tt | 1.7919 | 1123.6 | 106.98 | 312.622 | 1487.75 | 12.14 | 5.10 | 13.09 |
| ss_cold | 0.6976 | 43511.9 | 75.69 | 2.472 | 5.67 | 11.48 | 18.08 | 12.56 |
| ss_cold | 0.7985 | 15142.0 | 77.98 | 9.111 | 21.47 | 23.76 | 29.25 | 26.74 |
| ss_cold | 0.8972 | 7978.1 | 80.59 | 20.142 | 51.67 | 29.27 | 27.69 | 33.25 |
| ss_cold | 0.9994 | 5024.4 | 83.45 | 36.371 | 102.14 | 29.66 | 22.47 | 33.58 |
| ss_cold | 1.1993 | 2740.9 | 89.14 | 82.067 | 270.94 | 24.72 | 14.12 | 27.49 |
| ss_cold | 1.3996 | 1846.5 | 94.65 | 144.723 | 549.94 | 19.26 | 9.42 | 21.10 |
| ss_cold | 1.5999 | 1402.6 | 99.66 | 220.969 | 949.62 | 15.17 | 6.77 | 16.43 |
| ss_cold | 1.7912 | 1160.8 | 103.75 | 302.407 | 1442.35 | 12.41 | 5.24 | 13.35 |
| ff_hot | 0.6993 | 17446.5 | 89.27 | 4.013 | 14.25 | 11.90 | 18.36 | 16.93 |
| ff_hot | 0.7995 | 8785.0 | 91.33 | 13.328 | 37.02 | 22.53 | 24.62 | 30.11 |
| ff_hot | 0.8983 | 5525.9 | 93.29 | 26.722 | 74.35 | 26.49 | 22.36 | 33.50 |
| ff_hot | 0.9996 | 3891.1 | 95.30 | 44.627 | 130.91 | 26.57 | 18.53 | 32.18 |
| ff_hot | 1.1996 | 2391.5 | 99.34 | 91.814 | 307.74 | 22.57 | 12.43 | 25.92 |
| ff_hot | 1.3997 | 1715.3 | 103.43 | 153.527 | 586.52 | 18.08 | 8.72 | 20.17 |
| ff_hot | 1.5999 | 1348.7 | 107.39 | 227.427 | 978.97 | 14.54 | 6.46 | 15.95 |
| ff_hot | 1.7999 | 1126.5 | 111.07 | 310.792 | 1489.72 | 11.94 | 5.04 | 12.96 |

The L-matches (L is both halves, L/2 a side) are given below. The tt 0.8 V and 1.0 V matches are
the ones whose efficiency the table above gives at every corner.

| corner | point (V) | R_in (ohm) | C_in (fF) | Q | R_t (ohm) | L (nH) | C (fF) |
|---|---|---|---|---|---|---|---|
| tt | 0.8 | 10905.6 | 82.88 | 10.258 | 102.65 | 183.17 | 80.7 |
| tt | 1 | 4266.1 | 88.08 | 7.294 | 78.70 | 99.86 | 209.3 |
| ss_cold | 0.8 | 15142.0 | 77.98 | 11.381 | 116.02 | 229.66 | 52.8 |
| ss_cold | 1 | 5024.4 | 83.45 | 7.774 | 81.79 | 110.59 | 185.7 |
| ff_hot | 0.8 | 8785.0 | 91.33 | 9.536 | 95.56 | 158.50 | 97.5 |
| ff_hot | 1 | 3891.1 | 95.30 | 7.033 | 77.12 | 94.33 | 219.1 |

![input impedance and match](ds_impedance.png)

R_in falls from 25.6 kohm at 0.7 V to 1.1 kohm at 1.8 V (tt) as the stages conduct longer, while
C_in rises from 80 to 107 fF. Each match is narrow: the 0.8 V match gives 30.2 % at 0.8 V (tt) and
13.2 % at 1.2 V, the 1.0 V match 35.3 % at 0.9 V and 31.6 % at 0.8 V. The matching network's
co-design takes these figures as its start.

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

- overdrive_lvt_bv reads the devices' voltage at BV's rise in the overdrive from rest, above
  1.95 V at every corner (section 6.2). Three attempts are recorded.
- lvt-overvoltage. While BV is low after a start from rest at the clamp point's EMF the devices
  stay above 1.95 V for about 3 us, against an aim of 1 us.
- iout_0v8_stretch, a stretch row that gates nothing, misses 20 uA at tt (section 4.2).
- well-diodes-pw2dn. The p-well to deep n-well junctions are capacitances, not the kit's diode,
  which stalls ngspice, and their fA leakage is left out.
- brownout_pg_below. After the load step PG stays high with VRECT below 1.2 V for 2.6 us at
  ss_cold, against 1 us (section 4.7). Below ~1.15 V the comparator's 5 V PMOS mirror is
  subthreshold; three attempts are recorded.
- pg-comp-structure. The comparator's hysteresis comes from a switched divider segment and input
  device, not from the cross-coupled PMOS load that the specification names. Three cuts with that
  load were tried; each made the overvoltage of a start from rest or the brown-out's figure more
  than a tenth worse, and none is kept.
The limiter's drain at 1.5 V rose with its third cut, so the whole drain exceeds the plan's aim of
300 nA while it meets the 600 nA row. The CI run took 68 minutes and 27,041 CPU seconds, above the
plan's 30 minutes and 11,000 CPU seconds (README.md). Only the rectifier is drawn. The limiter, the monitor, the
switch and C_R are schematics.
