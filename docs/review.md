# Tupwell review table

Each finding of the plan's design review (R1-R13) with the test or run that shows it and where
it stands. "Run" names a command of this repository; figures are from the schematic (estimated
wire loads) unless said otherwise; "CI run" is `signoff run signoff/tupwell.toml` in `.ci/run` on a
fresh clone, 2026-12-23. Nothing here is from an extracted layout (not drawn yet) or
from the loss model (not built yet). The second review's cases are in `doc/design_review.rst`.

| id | finding | shown by | where it stands |
|---|---|---|---|
| R1 | coupling-cap division breaks the stack ratio | `load_1v0` prints `amp_s2_v`, `amp_s3_v` and `kappa_min` (post `python3 -m tupwell.measure`); row `stack_ratio` at three corners in `signoff run signoff/tupwell.toml` | C_c = 3.0 pF against ~44 fF estimated C_side. CI run: kappa_min 0.9905 at tt; stack_ratio 2.920 at tt, 2.916-2.921 over the three corners (met) |
| R2 | limiter window impossible as budgeted | `make limiter-sweep` (limiter alone, VRECT swept at three corners; knee table in `docs/design-notes.md`), rows `clamp_1v8` and `iout_1v0` at three corners | built with current gain and VREF (second review, case 1): knee 1.80-1.84 V at 1 uA with a 0.65 V stand-in, <= 159 nA at 1.52 V ff_hot, >= 2.3 mA at 1.97 V at all three corners (`make limiter-sweep`, schematic) |
| R3 | PCE budget above the physical ceiling | `load_1v0` at tt (schematic; extracted not yet); the model's ceiling (not built) | schematic PCE 53.6 % at tt against the 55.8 % ceiling at m = 0.5 (CI run); the extracted run and the model are pending |
| R4 | monitor has no headroom at ss_cold | `make monitor-sweep` (DC sweep 0-2.0 V at ss_cold first, table in the design notes); row `pg_rise` at ss_cold | VREF 0.639 V at 1.05 V and 0.646 V at 1.35 V at ss_cold (7 mV: settled within 10 mV, only just); PG decides from ~1.0 V at ss_cold (sweep table) |
| R5 | PG can rise before the reference is valid | rows `pg_low_ramp`, `pg_low_ramp_mismatch`; `ref_start` prints `pg_max_v`, held by the project row `ref_pg_low` (<= 0.3 V) | met at the three corners (CI run): early_v <= 43 uV, 30 mismatch samples <= 13.5 uV; pg_max_v <= 7.7 mV |
| R6 | VREF drift and the threshold chain | rows `pg_rise` at three corners, `pg_rise_mismatch` over 30 samples; chain terms in the design notes (monitor) | chain written with k = 1/2 (two equal PMOS diodes): VRECT_rise = 2 (VREF + V_h,in/2 + V_os). VREF span 10 mV over the corners (sweep). rise_v 1.393-1.454 V over the corners, 1.381-1.411 V over 30 samples (CI run, met); hysteresis 171 mV at tt is above the ~100 mV aim (`signoff/pending: monitor-hysteresis`) |
| R7 | idle bench passes with a dead reference | `idle_1v5` prints `iref_na` and `pg_v`, and ends in an error (no `drain_na`) unless PG is high and Iref >= 10 nA | built; CI run at tt: drain 154.7 nA with Iref 20.1 nA and PG 1.499 V |
| R8 | start-up read at one instant can hide a hiccup | `startup`: lowest VOUT over the final 22 us after PG's last edge, PG's edges and end value printed; `pg_ramp` prints `fall_v` | built; soft start by a Miller-integrating switch gate. CI run: function_tt 2.017 V, function >= 1.936 V at the three corners, one PG edge at tt. The limiter's slow large-signal response leaves VOUT at 2.19 V (tt) and 2.32 V (ss_cold) in the final window (project row `startup_vout_max`, listed in `signoff/pending`) |
| R9 | clamp sign and searches can fail silently | pytest `tests/test_measure.py` (reversed input-power sign fails; negative delivered current passes); `clamp_1v8` fails unless the current's sign agrees with VRECT - 2.0 V; the EMF search in `benches/load.inc` ends in an error after 5 transients | built; CI run: clamp_1v8 -986 to -924 uA over the corners, -971 uA with VRECT 1.876 V at tt (the limiter sinks from the held 2.0 V, listed in `as_printed` with that reason) |
| R10 | settling judged on the output current alone | `benches/load.inc`: two successive 100-cycle means of I_out (0.5 %), VS1, VS2 (1 mV) and VRECT/VS1 (0.2 %) must agree, an error otherwise; drifts printed | built; tau of VS1 per corner in the design notes (118 / 41 / 73 cycles at tt / ss_cold / ff_hot, rectifier alone); load runs are 1600 cycles |
| R11 | well diodes inside the drawn leaf | the diodes sit in `cells/tupwell.spice` (parent); LVS of the rectifier (not drawn yet) | in the parent; the p-well/DNW junctions are carried as capacitances because the kit's pw2dn diode stalls the transient (design notes; `signoff/pending: well-diodes-pw2dn`). Layout and LVS pending (`rectifier-layout`) |
| R12 | limiter stability judged with an ideal stand-in | `limiter_loop`: the whole IP clamping with RF running, a 10 uA step at VRECT, PM from the overshoot (an estimate, said so), with EN high and EN low (second review, case 2) | built; at tt pm_deg 63.1 deg (EN high; 72.0 EN low), a lower bound (`signoff sim signoff/tupwell.toml limiter_loop --corner tt`); not settled at ss_cold and ff_hot (`signoff/pending`) |
| R13 | planted faults that cannot be caught | `[[fault]]` entries in `signoff/tupwell.toml`: fault 1 (`tests/faults/stage3_body_on_vss.patch`) -> `spec:stack_ratio` | fault 1 built and caught (CI run: faults 1 of 1 passed; and by hand, `signoff sim signoff/tupwell.toml load_1v0 --corner tt` in a patched copy gave stack_ratio 2.268 at tt); faults 2 (model) and 3 (layout) pending with their parts |
