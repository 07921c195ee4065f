Tupwell design review table
===========================

The project's one review table: each finding of the plan's design review (R1-R13), the second
review's two cases, the review of the first cut (F1-F4) and the review of the plan for the layout
and the model (P1-P5), with the test or run that shows it and where it stands. "Run" names a
command of this repository. Each figure says whether it is from the schematic or from the extracted
rectifier (drawn by ``layout/rectifier.py``, capacitance extraction by signoff; the other blocks
are always schematics) or from the loss model (``tupwell/model.py``, R3 and P3). What is not met
stands in ``signoff/pending``.

Runs named below:

- *layout runs*: ``signoff run signoff/rectifier.toml --only drc,lvs``, ``signoff sim
  signoff/rectifier.toml rect_dc --corner C`` and ``signoff sim signoff/tupwell.toml load_1v0
  --corner C`` (with and without ``--schematic``), made while the rectifier was drawn, 2026-12-24
  (design notes, "Rectifier layout and extraction").
- *monitor runs*: ``signoff sim signoff/tupwell.toml pg_ramp --corner C`` (each corner, and 30
  and 300 samples at tt), ``ref_start`` and ``idle_1v5`` the same way (design notes, "Monitor,
  second cut").
- *whole-IP runs*: ``signoff sim signoff/tupwell.toml BENCH --corner C`` for startup, overdrive
  and limiter_loop at the three corners on the merged design (second-cut comparator, limiter with
  its fast path, extracted rectifier), 2026-12-24 (design notes, limiter section, "The whole IP
  after the merge").
- *CI run*: ``.ci/run`` on a fresh clone (``make test``); its figures are in the README.

Plan review (R1-R13)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 40

   * - id
     - finding
     - shown by
     - where it stands
   * - R1
     - coupling-cap division breaks the stack ratio
     - ``load_1v0`` prints ``amp_s2_v``, ``amp_s3_v`` and ``kappa_min`` (post ``python3 -m
       tupwell.measure``); row ``stack_ratio`` at three corners; ``rect_dc`` and the project row
       ``rect_stack_ratio`` (>= 2.85) in ``signoff/rectifier.toml``
     - met, extracted (layout runs): kappa_min 0.988 / 0.990 / 0.985 (tt / ss_cold / ff_hot),
       stack_ratio 2.899 / 2.896 / 2.898; the extraction costs ~0.035 of stack ratio against the
       schematic
   * - R2
     - limiter window impossible as budgeted
     - ``make limiter-sweep`` (limiter alone, three corners; knee table in the design notes);
       ``limiter_knee`` (limiter with the real reference) with the project rows ``limiter_knee``
       and ``limiter_knee_mismatch`` (1.65-1.95 V); rows ``clamp_1v8`` and ``iout_1v0``
     - met (schematic): knee 1.834 / 1.841 / 1.782 V, 30 samples at tt 1.803-1.868 V
       (``make limiter-mismatch``); clamp_1v8 -989 / -928 / -1024 uA (limiter's own runs)
   * - R3
     - PCE budget above the physical ceiling
     - ``load_1v0`` schematic and extracted; the model bench ``model`` prints the
       resistive-switch ceiling beside each model PCE
     - met: PCE 53.55 % extracted at tt, 51.79 % at the worst corner (ff_hot; CI run at commit
       bedc962), under the model's ceiling of 55.75 % at 1.0 V, tt (67.70 / 41.24 % at 0.8 /
       1.4 V; model bench, ``signoff sim signoff/tupwell.toml model --corner tt``)
   * - R4
     - monitor has no headroom at ss_cold
     - ``make monitor-sweep`` (DC sweep 0-2.0 V at ss_cold first); row ``pg_rise`` at ss_cold
     - met: PG low at 1.1-1.3 V and high at 1.4 V at ss_cold with the second-cut comparator
       (monitor runs); VREF settled by 1.05 V at ss_cold (first-cut sweep, pg_ref unchanged
       there)
   * - R5
     - PG can rise before the reference is valid
     - rows ``pg_low_ramp``, ``pg_low_ramp_mismatch``; ``ref_start`` prints ``pg_max_v`` (project
       row ``ref_pg_low``) and now ends in an error when BV stays low (a start-up that never lets
       go)
     - met (monitor runs): early_v <= 43 uV at the corners; pg_max_v <= 7.7 mV. A start-up that
       never let go in one ff_hot mismatch sample was found and fixed (pg_ref's detector leak,
       design notes, monitor second cut, open point a)
   * - R6
     - VREF drift and the threshold chain
     - rows ``pg_rise``, ``pg_rise_mismatch`` (30 samples); the chain in ``cells/pg_comp.spice``
       and the design notes
     - met (schematic): chain VRECT_rise = (VREF + V_h,in/2 + V_os)/k + d_rise with k = 13/27 by a
       count of equal poly resistors; rise 1.399 / 1.399 / 1.409 V, 30 samples at tt
       1.375-1.417 V, 300 samples 1.369-1.423 V (monitor runs)
   * - R7
     - idle bench passes with a dead reference
     - ``idle_1v5`` prints ``iref_na`` and ``pg_v`` and gives no ``drain_na`` unless PG is high
       and Iref >= 10 nA
     - built; CI run: drain 297.3 nA at tt with Iref 20.1 nA and PG high (first cut 154.7 nA), against
       600 nA
   * - R8
     - start-up read at one instant can hide a hiccup
     - ``startup``: lowest VOUT over the final 22 us after PG's last edge, PG's edges printed;
       ``vout_max_v`` now from PG's first rise to the end (project row ``startup_vout_max``)
     - met (whole-IP runs, extracted rectifier): one PG edge at each corner; vout_v 1.814 /
       1.737 / 1.787 V; vout_max_v 1.918 / 1.861 / 1.940 V
   * - R9
     - clamp sign and searches can fail silently
     - pytest ``tests/test_measure.py``; ``clamp_1v8`` fails unless the current's sign agrees
       with VRECT - 2.0 V; the EMF searches in ``benches/load.inc`` and ``benches/rect_dc.sp``
       end in an error after 5 transients, and each transient must reach its stop time (a
       measure over a window past the data reads 0 in ngspice)
     - built; clamp_1v8 -956 uA with VRECT 1.878 V at tt, extracted (``signoff sim
       signoff/tupwell.toml clamp_1v8 --corner tt``, before the limiter's fast path)
   * - R10
     - settling judged on the output current alone
     - ``benches/load.inc``: two successive 100-cycle means of I_out, VS1, VS2 and VRECT/VS1 must
       agree, an error otherwise; drifts printed
     - built; tau of VS1 per corner in the design notes
   * - R11
     - well diodes inside the drawn leaf
     - the junctions sit in ``cells/tupwell.spice`` (parent), areas printed by ``make gds``; LVS
       of the rectifier in ``signoff/rectifier.toml``
     - met: LVS matches with no junction in the leaf (layout runs); the extracted load runs carry
       the parent's junctions. The p-well/DNW junctions are capacitances at their bias
       (``signoff/pending: well-diodes-pw2dn``)
   * - R12
     - limiter stability judged with an ideal stand-in
     - ``limiter_loop``: the whole IP clamping with RF running, a 20 uA step at VRECT, PM from the
       overshoot (an estimate, said so), EN high and EN low
     - CI run at commit bedc962: 72.0 deg at tt (a lower bound), 42.1 deg at ff_hot (missed; 43.3
       before the release path); ss_cold no figure: see F2
   * - R13
     - planted faults that cannot be caught
     - ``[[fault]]`` entries: fault 1 (``tests/faults/stage3_body_on_vss.patch``, schematic and
       layout script, ``build = "make gds"``) -> ``spec:stack_ratio``; fault 3
       (``tests/faults/vs1_label_off_metal.patch``) -> ``lvs:rectifier`` in
       ``signoff/rectifier.toml``
     - faults 1 and 3 caught by hand in patched copies (stack_ratio 2.244 / 2.144 / 2.396
       extracted; LVS fails on the VS1 port; layout runs) and by signoff's faults check in the
       CI run (faults 1 of 1 passed in each configuration); fault 2 (model) pending (``fault-2``)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 40

   * - case
     - finding
     - shown by
     - where it stands
   * - 1
     - limiter knee shift over corners: a bare stack's knee moves 0.3-0.45 V
     - ``make limiter-sweep``; ``limiter_knee`` with rows ``limiter_knee`` and
       ``limiter_knee_mismatch``
     - fixed: an OTA compares a native-stack tap with VREF; knee 1.78-1.84 V at the three
       corners with the real reference (schematic, limiter's own runs)
   * - 2
     - limiter stability only with the load connected
     - ``limiter_loop`` steps with EN high and with EN low and reports the lower margin
     - built (one transient, two phases); figure at tt only (F2)

Review of the first cut (F1-F4)
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 40

   * - id
     - finding
     - shown by
     - where it stands
   * - F1
     - the limiter is slow in large signal
     - bench ``overdrive`` with the project rows ``overdrive_vout_max``, ``overdrive_vout_min``,
       ``overdrive_vrect_max``, ``overdrive_vrect_pp``; row ``startup_vout_max`` over the whole
       run after PG's first rise; every corner
     - partly fixed: an adaptive tail in the limiter's OTA, then a release path on the shunt gate
       (``cells/limiter.spice``). Start-up vout_max_v 1.922 / 1.861 / 1.942 V (tt / ss_cold /
       ff_hot, whole-IP runs, extracted rectifier); overdrive met at tt and ff_hot, and VOUT's
       lowest value now met at ss_cold (1.680 V, was 1.143 V); VRECT's peak-to-peak at ss_cold
       20.26 mV against 10 mV stands in ``signoff/pending`` with three attempts (design notes).
       Open beside it: VRECT reaches ~3.5 V for ~4 us at a start from rest at the clamp EMF while
       BV is low, ~2.1 V across the rectifier's 1.8 V devices (``signoff/pending:
       lvt-overvoltage``); PG stays high for ~8 us after the drop at ss_cold
       (``signoff/pending: pg-high-after-drop``)
   * - F2
     - ``limiter_pm`` has no figure at ss_cold and ff_hot
     - ``limiter_loop`` at three corners
     - open: see ``signoff/pending`` (tupwell:spec:limiter_pm) for the figures and the five
       attempts
   * - F3
     - hysteresis far above 100 mV; PG falls below the output range
     - project rows ``pg_hyst`` (60-140 mV) and ``pg_fall`` (>= 1.2 V) at every corner and with 30
       samples
     - fixed: the cause was the latch's delay on the bench's 1 V/ms ramp (171 / 73 / 43 mV at
       1 / 0.1 / 0.01 V/ms, first cut) and the PMOS divider's lag at ss_cold; second cut
       88.7 / 105.5 / 81.9 mV, fall 1.310 / 1.294 / 1.327 V; 30 samples 71.2-108.6 mV, 300 samples
       64.8-110.4 mV, fall >= 1.278 V (monitor runs). Still rate-dependent: at 10 V/ms PG falls at
       1.166 V (``signoff/pending: pg-threshold-rate``)
   * - F4
     - two document folders; corner table written twice
     - the tree (one ``doc/``); ``tupwell/spice.py`` reads the corners from
       ``signoff/tupwell.limits.toml`` and makes the crossings from them (pytest
       ``tests/test_spice_corners.py``, ``tests/test_crossings.py``); ``make crossings``
     - fixed; ``make crossings`` on the merged design: see the design notes ("The crossings")

Review of the plan for the layout and the model (P1-P5)
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 40

   * - id
     - finding
     - shown by
     - where it stands
   * - P1
     - fault 1 no longer caught once the rectifier is drawn
     - fault 1's patch changes the schematic and the layout script, ``build = "make gds"``
     - fixed: LVS matches the patched copy and the extracted stack_ratio falls to 2.244 at tt
       (layout runs); signoff's faults check in the CI run
   * - P2
     - the monitor's budget contradicts pg_fall
     - ``pg_rise``, ``pg_hyst``, ``pg_fall`` at three corners and 30 samples
     - met (monitor runs): rise 1.369-1.423 V and fall >= 1.278 V over 300 samples at tt
   * - P3
     - model_pce would be judged on a different circuit
     - command bench ``model`` (``benches/model/bench.py``; ``cell`` lists every leaf): the
       transistor side is the whole IP (extracted rectifier, the other blocks as schematics, the
       parent's junctions) from ``source.inc``, EN high, VOUT held at 1.5 V through
       ``benches/load.inc``; the model's parameters come from block runs of the same netlist;
       ``signoff sim signoff/tupwell.toml model --corner C -j 1 --out build/sim/model_C``; planted
       fault 2 (``tests/faults/stage2_cc_both_rfp.patch``)
     - met: pce_err_pp 0.065 / 0.554 / 0.173 pp (tt / ss_cold / ff_hot; model against extracted,
       design notes, "Loss model"); fault 2 by hand in a scratch copy: pce_err_pp 69.69 /
       67.68 / 69.15 pp (extracted PCE -6.68 % at 0.8 V, tt, against the model's 63.01 %)
   * - P4
     - overdrive can pass with a dead or oscillating IP
     - ``overdrive``: PG must be high over the final window (an error otherwise), VOUT's lowest
       and VRECT's highest value and peak-to-peak there are rows
     - built; it caught the ss_cold sag after an overdrive (VOUT 1.143 V, then VRECT still
       climbing in the final window: 20.26 mV p-p with the release path), listed in
       ``signoff/pending``
   * - P5
     - CI will pass 30 minutes
     - the two configurations run side by side (``make signoff``); ``limiter_loop`` is one
       transient; ``.ci/run`` prints its wall time
     - CI run 1732 s (28.9 min) with both configurations and both faults (README)
