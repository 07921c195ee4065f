# Tupwell

Tupwell is a 915 MHz RF-to-DC harvesting front end on SKY130 (sky130A) for a battery-less
wearable patch. It takes 0.7-1.8 V peak differential RF at its pins and gives a switched
1.2-2.0 V output; the requirement is at least 20 uA at 1.5 V from a 1.0 V amplitude. All of it
is transistor level:

- a rectifier of three stacked cross-coupled CMOS stages (nfet/pfet_01v8_lvt, L = 0.35 um) with
  **body isolation**: each stage's NMOS sits in its own p-well over deep n-well, body on the
  stage's lower rail, so the upper stages see no body effect; MIM coupling and hold capacitors;
- a shunt limiter: an OTA compares a tap of a native diode stack with the reference and drives
  an NMOS shunt; a bare stack holds VRECT while the reference is not valid;
- a power-good monitor: a self-biased threshold-difference reference (native against standard
  5 V NMOS) with start-up and a bias-valid output, and a comparator with hysteresis;
- a PMOS load switch driven by NAND(PG, EN) with a soft start.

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
  (OTA + shunt,     (reference, start-up,  (hysteresis,  |    (PMOS, NAND(PG, EN),
   VREF, BV in)      bias valid BV)         low while !BV)|     soft start)  <-- EN (pin)
                                                          +--> PG (pin)
  VSS (pin, substrate)
```

Cells are in `cells/` (one subcircuit a file; `tupwell.spice` is the parent), benches in
`benches/` (plain ngspice decks), the measurement and the design scripts in `tupwell/`.

## Results at the typical corner

All figures below are from the **schematic** (estimated wire loads; the rectifier is not drawn
yet, so nothing is extracted), printed by `signoff run signoff/tupwell.toml` in `.ci/run` on a
fresh clone on 2026-12-23, typical corner (tt, 27 C); the bench and figure are named beside each.
The other corners' figures are in that run's `build/signoff/tupwell/spec/table.md`; what is not
met is in `signoff/pending`.

| figure | at tt | limit (row) | bench: figure |
|---|---|---|---|
| current into VOUT at 1.5 V, 1.0 V amplitude | 42.2 uA | >= 20 uA (iout_1v0) | load_1v0: iout_ua |
| PCE at that point | 53.6 % | >= 30 % (pce_1v0); stretch >= 45 % | load_1v0: pce_pct |
| stack ratio VRECT/VS1 | 2.920 | >= 2.7 (stack_ratio) | load_1v0: stack_ratio |
| smallest coupling ratio, stages 2-3 (R1) | 0.9905 | plan: >= 0.975 | load_1v0: kappa_min |
| VRECT ripple at that point | 0.13 mV p-p | plan: <= 10 mV | load_1v0: ripple_mv |
| source EMF for 1.0 V at the pins | 0.274 V | - (used by startup) | load_1v0: emf_v |
| current into VOUT at 1.5 V, 0.8 V amplitude | 12.8 uA | stretch >= 20 uA (missed) | load_0v8: iout_ua |
| current into VOUT held at 2.0 V, 1.8 V amplitude | -971 uA (VRECT 1.876 V) | <= 1 uA (clamp_1v8) | clamp_1v8: iout_ua, vrect_v |
| PG rising threshold | 1.396 V | 1.23-1.47 V (pg_rise) | pg_ramp: rise_v |
| PG falling threshold, hysteresis | 1.225 V, 171 mV | plan: ~100 mV (open) | pg_ramp: fall_v, hyst_v |
| PG's highest value on the ramp below 1.23 V | 7.7 uV | <= 0.3 V (pg_low_ramp) | pg_ramp: early_v |
| PG rise over 30 mismatch samples | 1.381-1.411 V | 1.23-1.47 V (pg_rise_mismatch) | pg_ramp: rise_v |
| drain at VRECT = 1.5 V, no RF (PG high, Iref 20.1 nA) | 154.7 nA | <= 600 nA (drain_1v5) | idle_1v5: drain_na |
| reference current after a step and a ramp to 1.2 V | 17.3 nA | >= 10 nA (ref_startup) | ref_start: iref_na |
| PG's highest value during those | 3.4 mV | <= 0.3 V (project row ref_pg_low) | ref_start: pg_max_v |
| start-up: PG rise, edges | 7.8 us, 1 edge | - | startup: pg_rise_us, pg_edges |
| start-up: lowest VOUT in the final 22 us | 2.017 V | >= 1.5 V (function_tt) | startup: vout_v |
| start-up: highest VOUT in the final 22 us | 2.192 V | <= 2.0 V (project row startup_vout_max, missed) | startup: vout_max_v |
| limiter loop phase margin, lower of EN high and EN low (estimate, a lower bound: no overshoot resolved in the 6 us after the step) | 63.1 deg (EN high; 72.0 EN low) | >= 45 deg (limiter_pm; open at ss_cold and ff_hot) | limiter_loop: pm_deg |
| loss-model PCE error | not built | <= 5 pp (model_pce) | - |


## Sign-off

The project needs the `signoff` command (installed on this machine kind; `signoff help`). Its
configuration is `signoff/tupwell.toml`, which includes the locked specification rows
`signoff/tupwell.limits.toml` unchanged. Only a run whose last line is **SIGNOFF PASS** is
signed off. Today the run ends in SIGNOFF OPEN: every row or part not met yet stands in
`signoff/pending`, with its figure and reason, and is still run and printed.

## Commands

    make          # the design point: load_1v0 at the typical corner, printing its table
    make test     # pytest, then `signoff run` whole on each configuration in signoff/, then signoff/pending

`.ci/run` installs what the project uses (PyPI: numpy, pytest, matplotlib) and calls
`make test`. Design targets: `make tables` (gm/ID and on-resistance tables of the rectifier's
devices), `make limiter-sweep` (limiter knee at three corners), `make monitor-sweep` (monitor DC
sweep, ss_cold first), `make rect-dev`, `make limiter-dev`.

## Run time

The whole of `.ci/run` (pytest, then `signoff run signoff/tupwell.toml`: every bench at three
corners, 30 mismatch samples of pg_ramp, and planted fault 1) took 1286 s (21.5 min) of wall
time on this 8-core machine, 82 min of CPU, on 2026-12-23; its verdict was SIGNOFF OPEN.
