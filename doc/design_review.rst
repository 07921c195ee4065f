Tupwell design review table
===========================

The project's one review table holds each finding of the plan's design review (R1-R13), the second
review's two cases, the review of the first cut (F1-F4), the review of the plan for the layout and
the model (P1-P5), the review of the second landing (F5-F10), the review of the limiter's
second-cut plan (L1-L5) and the cases filed against the landed design, each with the test or run
that shows it and where it stands. "Run" names a command of this repository. Each figure says whether it is from the schematic or from the extracted
rectifier (drawn by ``layout/rectifier.py``, capacitance extraction by signoff; the other blocks
are always schematics) or from the loss model (``tupwell/model.py``, R3 and P3). What is not met
stands in ``signoff/pending``.

Runs named below:

- *layout runs*: ``signoff run signoff/rectifier.toml --only drc,lvs``, ``signoff sim
  signoff/rectifier.toml rect_dc --corner C`` and ``signoff sim signoff/tupwell.toml load_1v0
  --corner C`` (with and without ``--schematic``), made while the rectifier was drawn (design
  notes, section 2).
- *monitor runs*: ``signoff sim signoff/tupwell.toml pg_ramp --corner C`` (each corner, and 30
  and 300 samples at tt), ``ref_start`` and ``idle_1v5`` the same way (design notes, section 4).
- *whole-IP runs*: ``signoff sim signoff/tupwell.toml BENCH --corner C`` for startup, overdrive
  and limiter_loop at the three corners on the merged design (second-cut comparator, limiter with
  its fast path, extracted rectifier), and the same benches with the release path (design notes,
  section 3.2).
- *CI run*: ``.ci/run`` on a fresh clone with an empty HOME (``make test``) at commit 8ee8116,
  whose figures are in the README; rows from its ``build/signoff/*/spec/values.csv``.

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
     - ``make limiter-sweep`` (limiter alone, three corners);
       ``limiter_knee`` (limiter with the real reference) with the project rows ``limiter_knee``
       and ``limiter_knee_mismatch`` (1.65-1.95 V); rows ``clamp_1v8`` and ``iout_1v0``
     - met (CI run): knee 1.707-1.807 V over the corners and 1.768-1.840 V
       over 30 samples at tt (schematic limiter and reference); clamp_1v8 -1440.6 uA at tt and
       -1482.2 to -1355.2 uA over the corners (extracted rectifier)
   * - R3
     - PCE budget above the physical ceiling
     - ``load_1v0`` schematic and extracted; the model bench ``model`` prints the
       resistive-switch ceiling beside each model PCE
     - met: PCE 53.28 % extracted at tt, 51.18-53.37 % over the corners (CI run),
       under the model's ceiling of 55.75 % at 1.0 V, tt (67.70 / 41.24 % at 0.8 /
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
       design notes, section 4.2)
   * - R6
     - VREF drift and the threshold chain
     - rows ``pg_rise``, ``pg_rise_mismatch`` (30 samples); the chain in ``cells/pg_comp.spice``
       and the design notes
     - met (schematic): chain VRECT_rise = (VREF + V_os)/k with k = 16/35 by a count of equal
       poly resistors (k = 16/34 and 24 mV off VREF for the fall); rise 1.431 / 1.430 / 1.439 V,
       30 samples a corner 1.406-1.464 V (CI run). The second cut's 300 samples: 1.369-1.423 V
   * - R7
     - idle bench passes with a dead reference
     - ``idle_1v5`` prints ``iref_na`` and ``pg_v`` and gives no ``drain_na`` unless PG is high
       and Iref >= 10 nA
     - built; CI run: drain 508.6 nA at tt, against 600 nA (the bench gave the figure, so PG
       was high and Iref at least 10 nA); the third cut's sense stack raised it from ~300 nA, the limiter's release by 11 nA
   * - R8
     - start-up read at one instant can hide a hiccup
     - ``startup``: lowest VOUT over the final 22 us after PG's last edge, PG's edges printed;
       ``vout_max_v`` now from PG's first rise to the end (project row ``startup_vout_max``)
     - met (CI run, extracted rectifier): vout_v 1.741-1.778 V; vout_max_v
       1.788-1.923 V; the bench ends in an error unless PG's last edge precedes the
       final window
   * - R9
     - clamp sign and searches can fail silently
     - pytest ``tests/test_measure.py``; ``clamp_1v8`` fails unless the current's sign agrees
       with VRECT - 2.0 V; the EMF searches in ``benches/load.inc`` and ``benches/rect_dc.sp``
       end in an error after 5 transients, and each transient must reach its stop time (a
       measure over a window past the data reads 0 in ngspice)
     - built; clamp_1v8 -1440.6 uA at tt, extracted (CI run)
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
     - met (CI run): 61.85 deg at tt, 57.05-66.55 deg over the corners, the
       lowest of three cases each; see F2, F6 and L4
   * - R13
     - planted faults that cannot be caught
     - ``[[fault]]`` entries: fault 1 (``tests/faults/stage3_body_on_vss.patch``, schematic and
       layout script, ``build = "make gds"``) -> ``spec:stack_ratio``; fault 3
       (``tests/faults/vs1_label_off_metal.patch``) -> ``lvs:rectifier`` in
       ``signoff/rectifier.toml``; fault 2 (``tests/faults/stage2_cc_both_rfp.patch``) ->
       ``spec:model_pce``
     - faults 1 and 3 caught by hand in patched copies (stack_ratio 2.244 / 2.144 / 2.396
       extracted; LVS fails on the VS1 port; layout runs), fault 2 by hand (pce_err_pp 69.69 /
       67.68 / 69.15); faults 1 and 2 caught by signoff's faults check in the CI run, fault 3 by
       ``signoff/rectifier.toml``'s in the same run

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
     - met: three decks (heavy clamp with EN high and EN low, light clamp with EN low), a figure at
       every corner (CI run; F2, F6)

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
     - fixed by the limiter's third cut (a proportional path through CF and capped boosts of the
       OTA's tail): startup and overdrive rows met at three corners (CI run, see README). Open
       beside it: VRECT reaches ~3.5 V for ~3 us at a start from rest at the clamp EMF while BV
       is low (``signoff/pending: lvt-overvoltage``, F7)
   * - F2
     - ``limiter_pm`` has no figure at ss_cold and ff_hot
     - ``limiter_loop`` at three corners
     - fixed: the three cases of ``limiter_loop`` start from committed per-corner states and give
       a figure at every corner (F6)
   * - F3
     - hysteresis far above 100 mV; PG falls below the output range
     - project rows ``pg_hyst`` (60-140 mV) and ``pg_fall`` (>= 1.2 V) at every corner and with 30
       samples
     - fixed: the cause was the latch's delay on the bench's 1 V/ms ramp (171 / 73 / 43 mV at
       1 / 0.1 / 0.01 V/ms, first cut) and the PMOS divider's lag at ss_cold; second cut
       88.7 / 105.5 / 81.9 mV, fall 1.310 / 1.294 / 1.327 V; 30 samples 71.2-108.6 mV, 300 samples
       64.8-110.4 mV, fall >= 1.278 V (monitor runs). The second cut was still rate-dependent (at
       10 V/ms PG fell at 1.166 V). Third cut (``make pg-rate``, tt, schematic, commit 4dfd16a):
       hysteresis 145.3 / 88.0 / 88.5 / 78.3 mV at 10 / 1 / 0.1 / 0.01 V/ms, fall 1.309 V at
       10 V/ms; pg-threshold-rate closed
   * - F4
     - two document folders; corner table written twice
     - the tree (one ``doc/``); ``tupwell/spice.py`` reads the corners from
       ``signoff/tupwell.limits.toml`` and makes the crossings from them (pytest
       ``tests/test_spice_corners.py``, ``tests/test_crossings.py``); ``make crossings``
     - fixed; ``make crossings`` on the merged design: see the design notes, section 7.3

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
     - met: pce_err_pp 0.064 / 0.549 / 0.173 pp (tt / ss_cold / ff_hot; model against extracted,
       design notes, section 5); fault 2 by hand in a scratch copy: pce_err_pp 69.69 /
       67.68 / 69.15 pp (extracted PCE -6.68 % at 0.8 V, tt, against the model's 63.01 %), and
       caught by signoff's faults check in the CI run; model_pce 0.0701-0.2310 pp there
   * - P4
     - overdrive can pass with a dead or oscillating IP
     - ``overdrive``: PG must be high over the final window (an error otherwise), VOUT's lowest
       and VRECT's highest value and peak-to-peak there are rows
     - met (CI run): VRECT's peak-to-peak 0.7066-1.145 mV and VOUT at least
       1.768-1.771 V over the final window. The bench caught the second cut's ss_cold
       sag after an overdrive (VOUT 1.143 V, VRECT 20.26 mV p-p), which the third cut removed
   * - P5
     - CI will pass 30 minutes
     - the two configurations run side by side (``make signoff``); ``limiter_loop`` is one
       transient; ``.ci/run`` prints its wall time
     - not met: the CI run took 4063 s (27,041 CPU seconds) with both configurations and the three faults
       (README); see F9 and L5

Review of the second landing (F5-F10)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 40

   * - id
     - finding
     - shown by
     - where it stands
   * - F5
     - VOUT leaves the output range when the RF level rises
     - bench ``rf_step``: the whole IP delivering at the design point's EMF into 75 kohm and
       100 pF, EN high, the EMF rising to the clamp point's in 1 us; rows on VOUT's highest value
       after the step (<= 2.0 V) and on VRECT settled inside 1.2-2.0 V with a peak-to-peak of at
       most 10 mV and PG high, every corner. The same step in 100 ns is run once outside CI and
       recorded
     - met (CI run, see README): rf_step at three corners with the third-cut limiter. The
       100 ns step (``make rf-step-100ns``, tt, extracted) reached 1.929 V, against 2.49 V before
   * - F6
     - the limiter's loop margin depends on a device threshold
     - ``limiter_loop`` as three decks run side by side (heavy clamp with EN high and EN low,
       light clamp with EN low), the step sized for a first excursion of at least 10 mV, a repeat
       at half the step that agrees within 0.02, drift at most 3 % of the excursion, and an error
       rather than a bound when the bench cannot resolve the margin. Locked row ``limiter_pm`` at
       three corners
     - met (CI run, see README): the third-cut limiter's integral path has its tail from a replica
       of the shunt, and its boosts are zero at balance. Design runs (``signoff sim
       signoff/tupwell.toml limiter_loop --corner C``) gave 70.0 / 69.9 / 65.8 deg (tt / ss_cold /
       ff_hot, lowest case), and 62.5 / 66.5 / 57.9 deg from the starting states made again for
       the final cells (commit df9c3fe, schematic blocks, extracted rectifier)
   * - F7
     - the rectifier's 1.8 V devices are driven past their range while BV is low
     - a project row on the largest voltage across a terminal pair of the rectifier's 1.8 V
       devices after BV rises (<= 1.95 V) in ``overdrive``, ``rf_step`` and ``startup``, every
       corner. ``overdrive`` prints the peak before BV rises and its time above 1.95 V
     - not met for overdrive: BV rises while VRECT is still near its 3.5 V peak, so the row reads
       2.091-2.189 V in the CI run (``signoff/pending``, three attempts). Met in ``rf_step`` and ``startup``. The
       time above 1.95 V before BV rises (2.9-3.5 us) stands in ``signoff/pending:
       lvt-overvoltage``
   * - F8
     - documents drift from the design
     - the design notes, the datasheet and this table
     - rewritten. The design notes are short notes, one section a block, each failure with its
       run, cause and fix, and the limiter's section ends at the figures in ``signoff/pending``.
       The datasheet's sections are numbered and each row names its run. Notes, datasheet and
       README cite the CI run at commit 8ee8116. Not yet read at a review
   * - F9
     - CI runs past 30 minutes
     - per-corner committed starting states, the 80 ps step checked against 40 ps on one corner
       before it is used, and the CI wall time and each deck's seconds in the README
     - built: ``make states`` (``benches/states/``), ``make step-compare`` (80 ps read 5 mV more
       peak-to-peak than 40 ps on rf_step, so no bench uses it), limiter_loop's three decks side by
       side. Not met: the CI run took 4063 s, above 30 minutes; the wall time and each
       deck's seconds are in the README
   * - F10
     - PG says good through a brown-out
     - bench ``brownout`` (a resistive load step at the design point): time with PG high and VRECT
       below 1.2 V at most 1 us, and recovery after the load returns, every corner
     - built: ``benches/brownout.sp`` (VOUT's load 75 to 15 kohm for 20 us by a bench-controlled
       resistor, from the delivering state), project rows ``brownout_pg_below`` and
       ``brownout_vout_min``; pg_comp's third cut (bootstrapped divider, OTA, raised thresholds).
       Design runs (``signoff sim signoff/tupwell.toml brownout --corner C -j 1``, commit b695286,
       extracted rectifier): PG high below 1.2 V for 0.999 / 2.805 / 0.510 us (tt / ss_cold /
       ff_hot; second cut 15.7 us at tt), final-window VOUT 1.760 / 1.760 / 1.755 V. CI runs at
       commits 8f83ae0 and 8ee8116, after the limiter's release: 0.4665-2.632 us and 1.730-1.751 V. Not met at ss_cold:
       ``brownout_pg_below`` stands in ``signoff/pending`` with three attempts

Review of the limiter's second-cut plan (L1-L5)
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 40

   * - id
     - finding
     - shown by
     - where it stands
   * - L1
     - an RF step leaves little charge headroom
     - ``rf_step`` as in F5 at three corners (1 us edge), with the 100 ns step once outside CI
     - met, as F5 (the knee moved to ~1.81 V, and the shunt follows 0.8 of VRECT's rise through CF)
   * - L2
     - a bare stack cannot keep the rectifier's devices in range while BV is low
     - the device-range project row of F7 (<= 1.95 V after BV rises) in ``overdrive``, ``rf_step``
       and ``startup``. ``overdrive`` prints the peak before BV rises and its time above 1.95 V
     - not met while BV is low, as F7 (``signoff/pending``)
   * - L3
     - BV rises while VBN is overdriven
     - BV as a window in ``pg_ref`` and boosts capped by degenerated devices. A project row on the
       time PG is high with VRECT below 1.2 V after PG's first rise (<= 1 us) in ``overdrive`` and
       ``rf_step``
     - met (CI run, see README): BV is a window in ``pg_ref`` (VBN at 2.5-3 times nominal when BV
       rises, against ~40 times), the up boost is degenerated by ~21 kohm, and PG is never high
       with VRECT below 1.2 V in overdrive or rf_step (0 us)
   * - L4
     - the loop bench cannot show the margin of a fast loop
     - ``limiter_loop`` as in F6: three decks side by side, the step sized for at least 10 mV, the
       half-step repeat within 0.02, drift at most 3 %, an error rather than a bound. Locked row
       ``limiter_pm``
     - met, as F6: every case resolved its margin with a first excursion of 11-19 mV
   * - L5
     - the new cases would take CI well past 30 minutes
     - per-corner committed starting states, ``limiter_loop`` split into decks run side by side,
       ``rf_step`` started from the delivering state, the 80 ps step checked against 40 ps. The
       CI wall time and each deck's seconds in the README
     - not met, as F9

Cases filed against the landed design
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 40

   * - case
     - finding
     - shown by
     - where it stands
   * - C1
     - the shunt stays on below the knee after the clamp's held output is let go
     - ``clamp_release`` rows, three corners and 6 samples at tt
     - fixed by the limiter's release (design notes 3): VOUT 1.734-1.794 V, PG high (CI run)
   * - C2
     - the comparator's hysteresis comes from a switched divider and input device, not the
       cross-coupled PMOS load named
     - ``pg_ramp`` rows; overdrive's ``vlvt_over_us``; ``brownout``; CI and design runs
     - open: three cuts with the cross-coupled load each made a listed figure over a tenth worse
       (lvt-overvoltage or brownout_pg_below, design notes 4.2); the third cut stays; pending
       ``pg-comp-structure``
   * - C3
     - datasheet claims the limiter holds the output range without the condition it needs
     - datasheet sections 1 and 4.6 read against the filed case (no run)
     - fixed: the hold is stated for a settled limiter and the 75 kohm load
