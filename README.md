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

RESULTS_TABLE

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

WALL_TIME
