# Tupwell

Tupwell is a 915 MHz RF-to-DC harvesting front end on SKY130 (sky130A) for a battery-less
wearable patch. It takes 0.7-1.8 V peak differential RF at its pins and gives a switched
1.2-2.0 V output; the requirement is at least 20 uA at 1.5 V from a 1.0 V amplitude. All of it
is transistor level:

- a rectifier of three stacked cross-coupled CMOS stages (nfet/pfet_01v8_lvt, L = 0.35 um) with
  **body isolation**: each stage's NMOS sits in its own p-well over deep n-well, body on the
  stage's lower rail, so the upper stages see no body effect; MIM coupling and hold capacitors;
  drawn (`layout/rectifier.py`, gdstk), DRC- and LVS-clean, and simulated from its extraction;
- a shunt limiter: a proportional path (a capacitor from VRECT to the shunt's gate) beside an
  integral one (a symmetric OTA with a native input pair comparing a native-stack tap with the
  reference), whose tail follows the shunt current and is boosted, capped, when VRECT is far from
  the knee; a second comparison, loaded by a current source so that it works down to where the
  reference runs, lets the shunt go below the knee whatever the OTA holds; a bare stack holds
  VRECT while the reference is not valid;
- a power-good monitor: a self-biased threshold-difference reference (native against standard
  5 V NMOS) with start-up and a bias-valid output that is high only inside a window around the
  nominal bias, and a comparator (a poly-resistor divider over an n-well on VRECT so that its tap
  follows a fast fall, a five-transistor OTA, ~90 mV of hysteresis switched by PG: a shorted
  divider segment and a half-size input device; not the cross-coupled PMOS load that the
  specification names, `signoff/pending`);
- a PMOS load switch driven by NAND(PG, EN) with a soft start that first brings the switch's gate
  quickly to its threshold.

## Block diagram

```
   RF source (outside: EMF, R_S = 50 ohm, L-match with Q = 20 inductors)
        |  RFP, RFN
        v
  +-----------+ VS1 +-----------+ VS2 +-----------+
  | stage 1   |---->| stage 2   |---->| stage 3   |----+---- VRECT (pin) ---- C_R (88 pF)
  | DC-coupled|     | C_c-fed   |     | C_c-fed   |    |
  +-----------+     +-----------+     +-----------+    |
   rectifier: NMOS p-wells over deep n-wells tied to VRECT (well junctions in the parent)
                                                        |
     +------------------+---------------------+---------+----------------------+
     |                  |                     |                                |
  limiter           pg_ref --VREF, VBN-->  pg_comp --PG--+--> load_switch ---> VOUT (pin)
  (CF + OTA,        (reference, start-up,  (hysteresis,  |    (PMOS, NAND(PG, EN),
   shunt; VREF,      bias-valid window BV)  low while !BV)|     soft start)  <-- EN (pin)
   VBN, BV in)
                                                          +--> PG (pin)
  VSS (pin, substrate)
```

Cells are in `cells/` (one subcircuit a file; `tupwell.spice` is the parent), benches in
`benches/` (plain ngspice decks), the measurement and the design scripts in `tupwell/`.

## Results at the typical corner

All figures below were printed by `signoff run signoff/tupwell.toml` and `signoff run
signoff/rectifier.toml` in `.ci/run` on a fresh clone on 2026-12-26 (commit 8ee8116), typical
corner (tt, 27 C), with the range over the three corners (tt, ss_cold, ff_hot) where it is judged
there. The rectifier is **extracted** (drawn by `layout/rectifier.py`, capacitance extraction by
signoff: signoff's table calls the run "schematic" because the other blocks are schematics); the
limiter, the reference, the comparator and the switch are **schematics** with estimated wire
loads. The corners' figures are in that run's `build/signoff/tupwell/spec/table.md`; what is not
met is in `signoff/pending`.

| figure | at tt | three corners | limit (row) | bench: figure |
|---|---|---|---|---|
| current into VOUT at 1.5 V, 1.0 V amplitude | 42.63 uA | 36.46-44.19 uA | >= 20 uA (iout_1v0) | load_1v0: iout_ua |
| PCE at that point | 53.28 % | 51.18-53.37 % | >= 30 % (pce_1v0); stretch >= 45 % | load_1v0: pce_pct |
| stack ratio VRECT/VS1 | 2.899 | 2.896-2.899 | >= 2.7 (stack_ratio) | load_1v0: stack_ratio |
| rectifier alone, VRECT held at 1.5 V | 43.42 uA, ratio 2.897 | 36.99-45.65 uA, 2.895-2.897 | >= 30 uA, >= 2.85 (rect_iout, rect_stack_ratio; signoff/rectifier.toml) | rect_dc: iout_ua, stack_ratio |
| rectifier DRC, LVS | 0 errors, match | - | signoff/rectifier.toml: SIGNOFF PASS | drc, lvs |
| current into VOUT at 1.5 V, 0.8 V amplitude | 12.48 uA | - | stretch >= 20 uA (missed) | load_0v8: iout_ua |
| current into VOUT held at 2.0 V, 1.8 V amplitude | -1440.6 uA | -1482.2 to -1355.2 uA | <= 1 uA (clamp_1v8) | clamp_1v8: iout_ua |
| limiter knee (1 uA, slow ramp, real reference) | 1.807 V | 1.707-1.807 V; 30 samples 1.768-1.840 V | 1.65-1.95 V (project rows limiter_knee, _mismatch) | limiter_knee: knee_v |
| limiter loop phase margin, lowest of three cases (estimate from the overshoot) | 61.85 deg | 57.05-66.55 deg | >= 45 deg (limiter_pm) | limiter_loop: pm_deg |
| PG rising threshold | 1.431 V | 1.430-1.439 V; 30 samples a corner 1.406-1.464 V | 1.23-1.47 V (pg_rise, pg_rise_mismatch; project row pg_rise_mismatch_corners) | pg_ramp: rise_v |
| PG falling threshold | 1.343 V | 1.338-1.347 V; 30 samples a corner 1.315-1.370 V | >= 1.2 V (project rows pg_fall, _mismatch) | pg_ramp: fall_v |
| PG hysteresis (1 V/ms ramp) | 88.0 mV | 88.0-92.3 mV; 30 samples a corner 84.4-101.2 mV | 60-140 mV (project rows pg_hyst, _mismatch) | pg_ramp: hyst_v |
| PG's highest value on the ramp below 1.23 V | 8.9 uV | 2.0-50.7 uV | <= 0.3 V (pg_low_ramp) | pg_ramp: early_v |
| drain at VRECT = 1.5 V, no RF (PG high) | 508.6 nA | - | <= 600 nA (drain_1v5) | idle_1v5: drain_na |
| reference current after a step and a ramp to 1.2 V | 18.17 nA | 14.86-22.96 nA | >= 10 nA (ref_startup) | ref_start: iref_na |
| the same, 30 mismatch samples at each corner | 14.25-21.46 nA | 11.79-26.94 nA | >= 10 nA (project row ref_startup_mismatch) | ref_start: iref_na |
| start-up: lowest VOUT in the final 22 us | 1.778 V | 1.741-1.778 V | >= 1.5 V at tt (function_tt), >= 1.2 V (function) | startup: vout_v |
| start-up: highest VOUT from PG's rise on | 1.838 V | 1.788-1.923 V | <= 2.0 V (project row startup_vout_max) | startup: vout_max_v |
| overdrive: highest VOUT over the run | 1.773 V | 1.771-1.789 V | <= 2.0 V (project row) | overdrive: vout_max_v |
| overdrive: lowest VOUT 20 us after EN rises | 1.769 V | 1.768-1.771 V | >= 1.2 V (project row) | overdrive: vout_min_v |
| overdrive: VRECT peak-to-peak there | 0.7066 mV | 0.7066-1.145 mV | <= 10 mV (project row) | overdrive: vrect_pp_mv |
| overdrive: PG high with VRECT below 1.2 V | 0 us | 0 us | <= 1 us (project row) | overdrive: pg_high_below_us |
| overdrive: largest voltage across an lvt device pair after BV rises | **2.131 V** | **2.091-2.189 V (missed)** | <= 1.95 V (project row overdrive_lvt_bv) | overdrive: vlvt_bv_v |
| RF step (EMF from the design point's to the clamp point's in 1 us): highest VOUT | 1.882 V | 1.876-1.905 V | <= 2.0 V (project row) | rf_step: vout_max_v |
| RF step: VRECT in the final window, peak-to-peak | 1.772 V, 0.7652 mV | 1.771-1.775 V, 0.6516-0.8961 mV | 1.2-2.0 V, <= 10 mV (project rows) | rf_step: vrect_min_v, vrect_pp_mv |
| RF step: largest voltage across an lvt device pair | 1.782 V | 1.782-1.804 V | <= 1.95 V (project row) | rf_step: vlvt_bv_v |
| clamp released (VOUT held at 2.0 V at the clamp point, then let go onto 75 kohm and 100 pF): lowest VOUT 15-17 us later, PG high | 1.769 V | 1.768-1.771 V; 6 samples 1.734-1.794 V | >= 1.5 V (project rows clamp_release_vout, _mismatch; PG: clamp_release_pg) | clamp_release: vout_min_v, pg_min_ratio |
| clamp released: highest VOUT from VRECT's dip on | 1.790 V | 1.779-1.809 V; 6 samples 1.775-1.821 V | <= 2.0 V (project rows clamp_release_vout_max, _mismatch) | clamp_release: vout_max_v |
| brown-out (load to 15 kohm for 20 us): PG high with VRECT below 1.2 V | 0.9251 us | **0.4665-2.632 us (missed at ss_cold)** | <= 1 us (project row brownout_pg_below) | brownout: pg_high_below_us |
| brown-out: lowest VOUT in the final window, PG high | 1.730 V | 1.730-1.751 V | >= 1.2 V (project row brownout_vout_min) | brownout: vout_min_v |
| loss-model PCE against the whole IP's extracted-rectifier transistors, largest of 0.8 / 1.0 / 1.4 V | 0.0701 pp | 0.0701-0.2310 pp | <= 5 pp (model_pce) | model: pce_err_pp |

## Sign-off

The project needs the `signoff` command (installed on this machine kind; `signoff help`). It has
two configurations, run side by side by `make test`:
- `signoff/tupwell.toml` (kind models) includes the locked specification rows
  `signoff/tupwell.limits.toml` unchanged, judges every block at transistor level, the
  rectifier from its capacitance extraction, and plants fault 1 (stage 3's body on VSS, in the
  schematic and the layout script, caught by stack_ratio) and fault 2 (stage 2's coupling
  capacitors both on RFP, caught by model_pce against the loss model);
- `signoff/rectifier.toml` (kind analog) holds the drawn rectifier to zero DRC errors (the kit's
  KLayout deck and Magic's full rules), an LVS match and its own rows (bench `rect_dc`), and
  plants fault 3 (the VS1 label off its metal).
Only a run whose last line is **SIGNOFF PASS** is signed off. Today the tupwell run ends in
SIGNOFF OPEN: every row or part not met yet stands in `signoff/pending`, with its figure and
reason, and is still run and printed.

## Commands

    make          # the design point: load_1v0 at the typical corner, printing its table
    make test     # pytest, then `signoff run` whole on each configuration in signoff/ (side by side), then signoff/pending

`.ci/run` installs what the project uses (PyPI: numpy, pytest, matplotlib, gdstk) and calls
`make test`. Design targets: `make gds` (the rectifier's layout, `build/gds/rectifier.gds`),
`make layout-png` (`doc/rectifier_layout.png`), `make tables` (gm/ID and on-resistance tables of
the rectifier's devices), `make limiter-sweep` (limiter knee at three corners), `make
limiter-mismatch` (the knee over 30 mismatch samples), `make monitor-sweep` (monitor DC sweep,
ss_cold first), `make monitor-slope` (the comparator's tap and PG on a 0.3 V/us fall of VRECT),
`make pg-rate` (PG's thresholds against VRECT's slope, 0.01-10 V/ms), `make crossings` (each block's shortest bench at the crossings beyond the three
corners), `make rect-dev`, `make limiter-dev` (the limiter's knee, back-up and events on a
rectifier stand-in at three corners), `make states` (the whole-IP benches' committed starting
states, `benches/states/`), `make rf-step-100ns` (rf_step with a 100 ns edge, outside CI), `make
step-compare` (rf_step and limiter_loop at an 80 ps largest step against 40 ps), `make model` (the loss model's bench at three
corners), `make model-sweep` (the model's sweeps of amplitude, output, load and stage count,
isolated against grounded body), `make grounded` (the grounded-body stack's schematic bench),
`make width` (the stage width that the stretch row would need, from the model), `make datasheet`
(the datasheet's plots `doc/ds_*.png`, generated from their own runs), `make low-amplitude` and
`make impedance` (the whole IP's input impedance at the pins and the L-match built on it, three
corners, extracted rectifier, outside CI; `build/impedance/impedance.md`, `doc/ds_impedance.png`).
Documents are in `doc/`: the datasheet (`doc/datasheet.md`), the design notes
(`doc/design-notes.md`, each failure with its cause and fix), the review table
(`doc/design_review.rst`) and the plots.

## Run time

The whole of `.ci/run` (pytest, then `signoff run` on the two configurations side by side: every
bench of `signoff/tupwell.toml` at three corners, 30 mismatch samples of pg_ramp at each corner,
of limiter_knee at tt and of ref_start at each corner, 6 of clamp_release at tt, planted faults 1
and 2; DRC, LVS, rect_dc at three corners and planted fault 3 in `signoff/rectifier.toml`) took
4063 s of wall time and 27,041 CPU seconds (26,945 user, 96 system, as `.ci/run` prints them) on
this 8-core machine on 2026-12-26 (commit 8ee8116, fresh clone, empty HOME, no other simulation
on the machine). That is above the 30 minutes that the plan aims at and above its budget of
11,000 CPU seconds; two cores would need at least 13,500 s (3.8 h) for it, past CI's 120
minutes. The long poles are startup, limiter_loop and overdrive, whose runs take 1080-1322 s
each, then brownout's and clamp_release's; clamp_release (nine runs of 20 us from the clamp's
operating point) adds 4632 s of run time.

Each deck's seconds in that run, read from its run folder (from the deck's netlist being written to
its log's last write, so a run that waited for a core counts its wait too; limiter_loop and model,
which run several decks a corner, from the first deck's netlist to the corner's last write); "runs"
counts corners and mismatch samples, "longest" is the slowest run and "sum" the time of all its
runs:

| configuration | bench | runs | longest (s) | sum (s) |
|---|---|---|---|---|
| tupwell | brownout | 3 | 1087 | 3210 |
| tupwell | clamp_1v8 | 3 | 271 | 795 |
| tupwell | clamp_release | 9 | 544 | 4632 |
| tupwell | idle_1v5 | 1 | 2 | 2 |
| tupwell | limiter_knee | 33 | 2 | 51 |
| tupwell | limiter_loop | 3 | 1141 | 3350 |
| tupwell | load_0v8 | 1 | 630 | 630 |
| tupwell | load_1v0 | 3 | 265 | 769 |
| tupwell | model | 3 | 413 | 961 |
| tupwell | overdrive | 3 | 1128 | 3366 |
| tupwell | pg_ramp | 93 | 6 | 286 |
| tupwell | ref_start | 93 | 4 | 245 |
| tupwell | rf_step | 3 | 516 | 1511 |
| tupwell | startup | 3 | 1322 | 3917 |
| rectifier | rect_dc | 3 | 18 | 51 |
