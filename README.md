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
  the knee; a bare stack holds VRECT while the reference is not valid;
- a power-good monitor: a self-biased threshold-difference reference (native against standard
  5 V NMOS) with start-up and a bias-valid output that is high only inside a window around the
  nominal bias, and a comparator (poly-resistor divider,
  cross-coupled PMOS latch) with ~90 mV of hysteresis;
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
signoff/rectifier.toml` in `.ci/run` on a fresh clone on 2026-12-24 (commit bedc962; model_pce from the run at commit c614ae9, whose other figures were the same), typical
corner (tt, 27 C), with the range over the three corners (tt, ss_cold, ff_hot) where it is
judged there. The rectifier is **extracted** (drawn by `layout/rectifier.py`, capacitance
extraction by signoff: signoff's table calls the run "schematic" because the other blocks are
schematics); the limiter, the reference, the comparator and the switch are **schematics** with
estimated wire loads. The corners' figures are in that run's
`build/signoff/tupwell/spec/table.md`; what is not met is in `signoff/pending`.

| figure | at tt | three corners | limit (row) | bench: figure |
|---|---|---|---|---|
| current into VOUT at 1.5 V, 1.0 V amplitude | 42.85 uA | 36.59-44.72 uA | >= 20 uA (iout_1v0) | load_1v0: iout_ua |
| PCE at that point | 53.55 % | 51.80-53.55 % | >= 30 % (pce_1v0); stretch >= 45 % | load_1v0: pce_pct |
| stack ratio VRECT/VS1 | 2.899 | 2.896-2.899 | >= 2.7 (stack_ratio) | load_1v0: stack_ratio |
| smallest coupling ratio, stages 2-3 (R1) | 0.988 | - | plan: >= 0.975 | load_1v0: kappa_min |
| VRECT ripple at that point | 0.13 mV p-p | - | plan: <= 10 mV | load_1v0: ripple_mv |
| source EMF for 1.0 V at the pins | 0.296 V | - | - (used by startup) | load_1v0: emf_v |
| rectifier alone, VRECT held at 1.5 V (`signoff run signoff/rectifier.toml` after the CI run, once rect_dc's figures came from `tupwell.measure`; the CI run gave 43.40 uA at tt) | 43.42 uA, ratio 2.897 | 36.99-45.65 uA, 2.895-2.897 | >= 30 uA, >= 2.85 (rect_iout, rect_stack_ratio; signoff/rectifier.toml) | rect_dc: iout_ua, stack_ratio |
| rectifier DRC, LVS | 0 errors, match | - | signoff/rectifier.toml: SIGNOFF PASS | drc, lvs |
| current into VOUT at 1.5 V, 0.8 V amplitude | 12.70 uA | - | stretch >= 20 uA (missed) | load_0v8: iout_ua |
| current into VOUT held at 2.0 V, 1.8 V amplitude | -974 uA (VRECT 1.876 V) | -1010 to -914 uA | <= 1 uA (clamp_1v8) | clamp_1v8: iout_ua, vrect_v |
| limiter knee (1 uA, slow ramp, real reference) | 1.834 V | 1.782-1.841 V; 30 samples 1.803-1.868 V | 1.65-1.95 V (project rows limiter_knee, _mismatch) | limiter_knee: knee_v |
| PG rising threshold | 1.399 V | 1.399-1.409 V; 30 samples 1.375-1.417 V | 1.23-1.47 V (pg_rise, pg_rise_mismatch) | pg_ramp: rise_v |
| PG falling threshold | 1.310 V | 1.294-1.327 V; 30 samples >= 1.279 V | >= 1.2 V (project rows pg_fall, _mismatch) | pg_ramp: fall_v |
| PG hysteresis (1 V/ms ramp) | 88.7 mV | 81.9-105.5 mV; 30 samples 71.2-108.6 mV | 60-140 mV (project rows pg_hyst, _mismatch) | pg_ramp: hyst_v |
| PG's highest value on the ramp below 1.23 V | 7.7 uV | <= 43 uV | <= 0.3 V (pg_low_ramp) | pg_ramp: early_v |
| drain at VRECT = 1.5 V, no RF (PG high, Iref 20.1 nA) | 302.3 nA | - | <= 600 nA (drain_1v5) | idle_1v5: drain_na |
| reference current after a step and a ramp to 1.2 V | 17.0 nA | 13.3-24.2 nA | >= 10 nA (ref_startup) | ref_start: iref_na |
| start-up: PG rise, edges | 7.8 us, 1 edge | one edge at each corner | - | startup: pg_rise_us, pg_edges |
| start-up: lowest VOUT in the final 22 us | 1.813 V | 1.736-1.813 V | >= 1.5 V at tt (function_tt), >= 1.2 V (function) | startup: vout_v |
| start-up: highest VOUT from PG's rise on | 1.922 V | 1.861-1.942 V | <= 2.0 V (project row startup_vout_max) | startup: vout_max_v |
| overdrive: highest VOUT over the run | 1.815 V | 1.700-1.905 V | <= 2.0 V (project row) | overdrive: vout_max_v |
| overdrive: lowest VOUT 20 us after EN rises | 1.794 V | 1.680-1.831 V | >= 1.2 V (project row) | overdrive: vout_min_v |
| overdrive: VRECT peak-to-peak there | 2.4 mV | **20.3 mV at ss_cold (missed)** | <= 10 mV (project row) | overdrive: vrect_pp_mv |
| overdrive: VRECT's peak from rest (BV low) | 3.39 V (2.11 V across an lvt device) | up to 3.56 V (2.17 V) | recorded, listed (lvt-overvoltage) | overdrive: vrect_peak_v, vlvt_max_v |
| limiter loop phase margin, lower of EN high and EN low (estimate from the overshoot) | 72.0 deg (EN low; 73.1 EN high) | **42.1 deg at ff_hot (missed)**, no figure at ss_cold | >= 45 deg (limiter_pm) | limiter_loop: pm_deg |
| loss-model PCE against the whole IP's extracted-rectifier transistors, largest of 0.8 / 1.0 / 1.4 V | 0.064 pp | 0.064-0.549 pp | <= 5 pp (model_pce) | model: pce_err_pp |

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
ss_cold first), `make crossings` (each block's shortest bench at the crossings beyond the three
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
bench of `signoff/tupwell.toml` at three corners, 30 mismatch samples of pg_ramp and limiter_knee,
planted faults 1 and 2; DRC, LVS, rect_dc at three corners and planted fault 3 in
`signoff/rectifier.toml`) took 1706 s (28.4 min) of wall time on this 8-core machine on
2026-12-24 (commit c614ae9, with the model bench and planted fault 2; two datasheet simulations
shared the machine for the whole run); its verdicts were SIGNOFF OPEN (tupwell) and SIGNOFF PASS
(rectifier), with the three faults caught. The long poles are the whole-IP transients (startup,
overdrive, limiter_loop: ~12-17 min each at a corner), then the faults (428 s: fault 2 reruns the model bench at three corners).
