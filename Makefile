# Tupwell: 915 MHz RF-to-DC harvesting front end on SKY130.
#   make                the design point: load_1v0 at the typical corner, with its table
#   make test           pytest, then `signoff run` whole on each configuration (side by side),
#                       then the pending list
#   make tables         gm/ID and on-resistance tables of the rectifier's devices (tt)
#   make limiter-sweep  the limiter alone, VRECT swept, at the three corners (knee table)
#   make monitor-sweep  the monitor's DC sweep of VRECT at ss_cold, then tt and ff_hot
#   make monitor-slope  the monitor on a 0.3 V/us fall of VRECT, after a dip, three corners
#   make pg-rate        pg_ramp at 10, 1, 0.1 and 0.01 V/ms (RATE_CORNER, tt by default)
#   make rect-dev       the rectifier alone from an ideal drive, at the three corners
#   make limiter-dev    the limiter: knee, back-up, events on a rectifier stand-in, three corners
#   make limiter-release  the limiter's gate started high with VRECT held below the knee, three corners
#   make gds            the rectifier's layout, build/gds/rectifier.gds (layout/rectifier.py)
#   make layout-png     the same, rendered to doc/rectifier_layout.png
#   make crossings      each block's shortest bench at the crossings beyond the three corners
#   make grounded       the grounded-body stack and the isolated one, alone, at the design point (tt)
#   make model-sweep    the loss model's sweeps, isolated against grounded body (tupwell/sweeps.py)
#   make model          the loss model against the whole IP's transistors, bench model, three corners
#   make width          the stage width that the stretch row would need at each corner (loss model)
#   make datasheet      the datasheet's plots doc/ds_*.png from their own runs (tupwell/datasheet.py)
#   make low-amplitude  the lowest amplitude for 20 and 10 uA into 1.5 V at the three corners
#   make states         the whole-IP benches' starting states, benches/states/ (three corners)
#   make rf-step-100ns  rf_step with a 100 ns edge at the typical corner, once, outside CI
#   make step-compare   rf_step and limiter_loop with an 80 ps largest step at tt, to compare with 40 ps
#   make impedance      input impedance at the pins and the L-match, three corners (extracted)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := ss_cold tt ff_hot

.PHONY: all test pytest signoff gds layout-png pending tables limiter-sweep monitor-sweep rect-dev limiter-dev clean

all: gds
	signoff sim signoff/tupwell.toml load_1v0 --corner tt
	@cat build/signoff/tupwell.sim.load_1v0/spec/table.md 2>/dev/null || true

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side (each its own log), then each log is printed whole; the
# target fails when any run exits non-zero (SIGNOFF FAIL or ERROR).
signoff: gds
	@mkdir -p build/logs; pids=""; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c (log build/logs/signoff-$$n.log)"; \
	  signoff run $$c > build/logs/signoff-$$n.log 2>&1 & pids="$$pids $$!"; done; \
	st=0; for p in $$pids; do wait $$p || st=1; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/logs/signoff-$$n.log; done; \
	exit $$st

gds:
	$(PYTHON) layout/rectifier.py --out build/gds/rectifier.gds

layout-png:
	$(PYTHON) layout/rectifier.py --out build/gds/rectifier.gds --png doc/rectifier_layout.png

pending:
	@echo "== signoff/pending"; cat signoff/pending

tables:
	$(PYTHON) -m tupwell.tables --corner tt

limiter-sweep:
	@for c in $(CORNERS); do \
	  $(PYTHON) -m tupwell.spice $$c benches/sweeps/limiter_sweep.sp cells/limiter.spice \
	    --out build/sweeps/limiter/$$c || exit 1; done

monitor-sweep:
	@for c in $(CORNERS); do \
	  $(PYTHON) -m tupwell.spice $$c benches/sweeps/monitor_sweep.sp cells/pg_ref.spice \
	    cells/pg_comp.spice --out build/sweeps/monitor/$$c || exit 1; done

# the monitor alone on a fast fall of VRECT (benches/sweeps/pg_slope.sp, slope 0.3 V/us): the
# divider's tap error, VREF, BV, O1 and PG every 0.25 us of the fall, and PG through a dip
monitor-slope:
	@for c in $(CORNERS); do \
	  $(PYTHON) -m tupwell.spice $$c benches/sweeps/pg_slope.sp cells/pg_ref.spice \
	    cells/pg_comp.spice cells/load_switch.spice --out build/sweeps/slope/$$c || exit 1; done

# PG's thresholds against VRECT's slope: copies of benches/pg_ramp.sp with the ramp's PWL and the
# transient's lines alone changed (build/pg_rate/), run one after the other at RATE_CORNER
PG_RATES ?= 10 1 0.1 0.01
RATE_CORNER ?= tt
.PHONY: pg-rate monitor-slope
pg-rate:
	@mkdir -p build/pg_rate; for r in $(PG_RATES); do \
	  t=$$(awk -v r=$$r 'BEGIN { printf "%gm", 2/r }'); t2=$$(awk -v r=$$r 'BEGIN { printf "%gm", 4/r }'); \
	  st=$$(awk -v r=$$r 'BEGIN { printf "%gu", 1/r }'); d=build/pg_rate/pg_ramp_$$r.sp; \
	  sed -e "s/^VS vs 0 pwl(0 0 2m 2 4m 0)$$/VS vs 0 pwl(0 0 $$t 2 $$t2 0)/" \
	      -e "s/^tran 1u 4m uic$$/tran $$st $$t2 uic/" benches/pg_ramp.sp > $$d; \
	  grep -q "^VS vs 0 pwl(0 0 $$t 2 $$t2 0)$$" $$d && grep -q "^tran $$st $$t2 uic$$" $$d || \
	    { echo "pg-rate: the copy $$d has no ramp at $$r V/ms"; exit 1; }; \
	  echo "== pg_ramp at $$r V/ms, $(RATE_CORNER), schematic ($$d)"; \
	  $(PYTHON) -m tupwell.spice $(RATE_CORNER) $$d cells/pg_ref.spice cells/pg_comp.spice \
	    cells/load_switch.spice --out build/pg_rate/$(RATE_CORNER)_$$r > build/pg_rate/$(RATE_CORNER)_$$r.log || \
	    { cat build/pg_rate/$(RATE_CORNER)_$$r.log; exit 1; }; \
	  grep -E '^(rise_v|fall_v|hyst_v) =' build/pg_rate/$(RATE_CORNER)_$$r.log || exit 1; done

rect-dev:
	@for c in $(CORNERS); do \
	  $(PYTHON) -m tupwell.spice $$c benches/rect_dev.sp cells/rect_stage.spice cells/rectifier.spice \
	    --out build/rect/dev_$$c || exit 1; done

limiter-dev:
	$(PYTHON) -m tupwell.limiter_sweep --jobs 2 --out build/limiter/runs

# a shunt left on below the knee (benches/sweeps/limiter_release.sp): one line per held VRECT and
# starting NG, with the current still drawn 2 and 20 us later; fails when a corner prints no line
.PHONY: limiter-release
limiter-release:
	@for c in $(CORNERS); do \
	  $(PYTHON) -m tupwell.spice $$c benches/sweeps/limiter_release.sp cells/limiter.spice \
	    cells/pg_ref.spice cells/pg_comp.spice --out build/sweeps/release/$$c > build/sweeps/release_$$c.log || \
	    { cat build/sweeps/release_$$c.log; exit 1; }; \
	  echo "== $$c, schematic (build/sweeps/release/$$c)"; \
	  grep '^release ' build/sweeps/release_$$c.log || exit 1; done

clean:
	rm -rf build tests/cases/*.raw

# The crossings (outside CI): each block's shortest bench at the corners that the specification's
# ranges allow beyond the sign-off's three (tupwell.spice.CROSSINGS, made from the corners of
# signoff/tupwell.limits.toml), and the rectifier at ff_hot with VRECT held at 1.2 V. One table;
# exits non-zero when a run fails or a figure misses its row.
.PHONY: crossings
crossings:
	$(PYTHON) -m tupwell.crossings --jobs 2 --out build/crossings

# the limiter's knee with the real reference over 30 fixed-seed mismatch samples (typical corner),
# once, outside CI's run of the same bench; the spread is kept in doc/design-notes.md
.PHONY: limiter-mismatch
limiter-mismatch:
	signoff sim signoff/tupwell.toml limiter_knee --corner tt --samples 30 --out build/sim/limiter_mismatch

# The grounded-body stack (cells/rectifier_gnd.spice, NMOS bodies on VSS) and the isolated
# rectifier, each alone in the same bench (benches/grounded.sp: source.inc, 1.0 V at the pins with
# the EMF searched, VRECT held at 1.5 V), schematic, typical corner; the isolated run is a copy of
# the deck with the instance line alone changed (build/grounded/grounded_iso.sp). Each run's
# figures come from the project's measurement on its raw file. Fails when a run or the copy fails.
GROUNDED_POST := $(PYTHON) -m tupwell.measure --vout vrect --iout 'i(vr)' --stage s2=xr.x2,xr.y2 --stage s3=xr.x3,xr.y3
.PHONY: grounded
grounded:
	@mkdir -p build/grounded
	sed 's/^Xr RFP RFN VS1 VS2 VRECT 0 rectifier_gnd$$/Xr RFP RFN VS1 VS2 VRECT 0 rectifier/' \
	  benches/grounded.sp > build/grounded/grounded_iso.sp
	@grep -q '^Xr RFP RFN VS1 VS2 VRECT 0 rectifier$$' build/grounded/grounded_iso.sp || \
	  { echo "grounded: the isolated copy of benches/grounded.sp has no rectifier instance"; exit 1; }
	$(PYTHON) -m tupwell.spice tt benches/grounded.sp cells/rect_stage_gnd.spice \
	  cells/rectifier_gnd.spice --out build/grounded/gnd_tt > build/grounded/gnd_tt.log
	$(PYTHON) -m tupwell.spice tt build/grounded/grounded_iso.sp cells/rect_stage.spice \
	  cells/rectifier.spice --out build/grounded/iso_tt > build/grounded/iso_tt.log
	@for s in gnd iso; do \
	  echo "== $$s: stack alone, tt, schematic (benches/grounded.sp; build/grounded/$${s}_tt)"; \
	  grep -E '^(search|emf_v|vs1_v|vs2_v|drift_)' build/grounded/$${s}_tt.log || exit 1; \
	  $(GROUNDED_POST) build/grounded/$${s}_tt/grounded.raw || exit 1; done

# The loss model's sweeps (tupwell/sweeps.py on tupwell/model.py): PCE and current against
# amplitude, output voltage, load current and stage count, isolated and grounded body side by side,
# all from the model, with tupwell.vth's kit sweep printed beside the parameters' V_TH(V_SB).
# MODEL_PARAMS is the model's parameter file, written by its block runs at one corner (the model
# bench's params.json; by default the one that its tt run leaves under build/sim/model_tt, run
# first when it is missing).
# model_params,C: the parameter file that the model bench's run at corner C leaves
model_params = build/sim/model_$(1)/spec/model/$(1)/params.json
MODEL_PARAMS ?= $(call model_params,tt)
.PHONY: model-sweep
model-sweep: gds
	@test -f "$(MODEL_PARAMS)" || signoff sim signoff/tupwell.toml model --corner tt -j 1 --out build/sim/model_tt
	@test -f "$(MODEL_PARAMS)" || { echo "model-sweep: no parameter file '$(MODEL_PARAMS)' (the model bench at tt writes it)"; exit 1; }
	@mkdir -p build/model-sweep
	$(PYTHON) -m tupwell.sweeps $(MODEL_PARAMS) --jobs 2 --vth-check \
	  --png build/model-sweep/model_sweep.png > build/model-sweep/sweeps.txt || \
	  { cat build/model-sweep/sweeps.txt; exit 1; }
	@cat build/model-sweep/sweeps.txt
# the loss model (tupwell/model.py, parameters from block runs at each corner) against the whole
# IP's transistors at 0.8, 1.0 and 1.4 V amplitude (bench model, row model_pce), one corner after
# the other, each in its own folder
.PHONY: model
model: gds
	@for c in $(CORNERS); do \
	  signoff sim signoff/tupwell.toml model --corner $$c -j 1 --out build/sim/model_$$c || exit 1; done

# The stage width that the stretch row (20 uA into 1.5 V from 0.8 V) would need at each corner,
# and its cost at the clamp point, from the loss model (tupwell/width.py) on the model bench's
# parameter files of the three corners (the bench is run first where one is missing).
.PHONY: width
width: gds
	@for c in $(CORNERS); do f=$(call model_params,$$c); \
	  test -f $$f || signoff sim signoff/tupwell.toml model --corner $$c -j 1 --out build/sim/model_$$c || exit 1; \
	  test -f $$f || { echo "width: no $$f"; exit 1; }; done
	$(PYTHON) -m tupwell.width $(foreach c,$(CORNERS),$(call model_params,$(c)))
# The datasheet's plots (doc/ds_*.png), each from runs that tupwell/datasheet.py makes itself
# under build/datasheet/ (signoff sim with a scratch copy of the configuration, extracted
# rectifier; python3 -m tupwell.spice for the schematic ones). DS_JOBS: runs at once (1 or 2);
# DS_FLAGS: e.g. --reuse, --only quick. The model's line on the amplitude plot takes the model
# bench's tt parameters (MODEL_PARAMS, run first when missing). The start-up runs take ~15 min each.
DS_JOBS ?= 1
DS_FLAGS ?=
.PHONY: datasheet low-amplitude
datasheet: gds
	@test -f "$(MODEL_PARAMS)" || signoff sim signoff/tupwell.toml model --corner tt -j 1 --out build/sim/model_tt
	$(PYTHON) -m tupwell.datasheet --jobs $(DS_JOBS) --model-params $(MODEL_PARAMS) $(DS_FLAGS)

# the lowest pin amplitude for continuous delivery of 20 and 10 uA into VOUT held at 1.5 V, at
# tt, ss_cold and ff_hot (extracted rectifier); table in build/datasheet/low_amplitude.md
low-amplitude: gds
	$(PYTHON) -m tupwell.datasheet --low-amplitude --jobs $(DS_JOBS) $(DS_FLAGS)

# The starting states of the whole-IP benches (benches/states/, committed): settling runs of the
# whole IP at each corner, extracted rectifier, written by tupwell/states.py. Run again after any
# change to the cells; STATES_FLAGS may narrow it, e.g. --corners tt --states delivering.
STATES_FLAGS ?=
.PHONY: states
states: gds
	$(PYTHON) -m tupwell.states --jobs 2 $(STATES_FLAGS)

# rf_step with the EMF's rise in 100 ns in place of 1 us, at the typical corner (a copy of the
# deck with its edge line alone changed, run from a scratch copy of the configuration)
.PHONY: rf-step-100ns
rf-step-100ns: gds
	@mkdir -p build/rf_step_100ns
	sed 's/^let rf_edge = 1e-6$$/let rf_edge = 100e-9/' benches/rf_step.sp > build/rf_step_100ns/rf_step_100ns.sp
	@grep -q '^let rf_edge = 100e-9$$' build/rf_step_100ns/rf_step_100ns.sp || \
	  { echo "rf-step-100ns: the copy of benches/rf_step.sp has no 100 ns edge"; exit 1; }
	{ cat signoff/tupwell.toml; printf '\n[[bench]]\nname = "rf_step_100ns"\ndeck = "build/rf_step_100ns/rf_step_100ns.sp"\nminutes = 15\n'; } \
	  > build/rf_step_100ns/tupwell.toml
	signoff sim build/rf_step_100ns/tupwell.toml rf_step_100ns --corner tt -j 1 --out build/rf_step_100ns/out

# rf_step and limiter_loop with their largest time step at 80 ps in place of 40 ps, at the typical
# corner, from a scratch copy of the configuration (a copy of rf_step.sp with its max_step line
# alone changed; limiter_loop's command with --max-step); compare with the sign-off's own runs
.PHONY: step-compare
step-compare: gds
	@mkdir -p build/step_compare
	sed 's/^let max_step = 40e-12$$/let max_step = 80e-12/' benches/rf_step.sp > build/step_compare/rf_step_80.sp
	@grep -q '^let max_step = 80e-12$$' build/step_compare/rf_step_80.sp || \
	  { echo "step-compare: the copy of benches/rf_step.sp has no 80 ps step"; exit 1; }
	{ cat signoff/tupwell.toml; \
	  printf '\n[[bench]]\nname = "rf_step_80"\ndeck = "build/step_compare/rf_step_80.sp"\nminutes = 15\n'; \
	  printf '\n[[bench]]\nname = "limiter_loop_80"\ncommand = "python3 benches/limiter_loop/bench.py --max-step 80e-12"\n'; \
	  printf 'cell = ["rectifier", "limiter", "pg_ref", "pg_comp", "load_switch"]\nminutes = 20\n'; } \
	  > build/step_compare/tupwell.toml
	signoff sim build/step_compare/tupwell.toml rf_step_80 --corner tt -j 1 --out build/step_compare/rf_step_80
	signoff sim build/step_compare/tupwell.toml limiter_loop_80 --corner tt -j 1 --out build/step_compare/limiter_loop_80

# The whole IP's differential input impedance at the pins (fundamental of the pin current against
# the pin voltage's), VOUT held at 1.5 V, EN high, at eight amplitudes and three corners, extracted
# rectifier, each run driven through source.inc's tt match; then the L-match at the 0.8 and 1.0 V
# points and the efficiency of the tt matches (tupwell/impedance.py). Table in
# build/impedance/impedance.md, plot doc/ds_impedance.png. A design record, outside CI; fails when
# a run fails or does not settle, or a figure is missing. IMP_JOBS: corners at once (1-3, one
# ngspice each); IMP_FLAGS: e.g. --reuse.
IMP_JOBS ?= 3
IMP_FLAGS ?=
.PHONY: impedance
impedance: gds
	$(PYTHON) -m tupwell.impedance --jobs $(IMP_JOBS) $(IMP_FLAGS)
