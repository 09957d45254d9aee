# ellwakefilter

CONFIG := signoff/ellwakefilter.toml
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF ?= signoff

.PHONY: all build filter test check signoff crossings lock cases core layout picture plots model-corners clean

# Run the whole filter at the typical corner
all: filter

# signoff sim exits non-zero whenever a row is missed or has no figure, so the job is judged on
# whether the bench printed its figures, and fails only when the run itself did.
FILTER_LOG := build/filter.log
FILTER_BENCH_LOG := build/signoff/ellwakefilter.sim.filter/spec/filter/typical/command.log

filter: build
	@echo "make: one whole-filter transient at the typical corner, trim code 16, no mismatch samples (about 35 min of CPU on one core)"
	@$(SIGNOFF) sim $(CONFIG) filter --corner typical --samples 0 > $(FILTER_LOG) 2>&1; cat $(FILTER_LOG)
	@grep -q '^filter typical: .*f3db_khz=' $(FILTER_LOG) || { echo "make: the filter run printed no figures, see $(FILTER_LOG)"; exit 1; }
	@grep -h '^trim code.*of CPU' $(FILTER_BENCH_LOG)

# Build the generated views from source
build: build/core/ellwake_core.sp layout build/core/ellwake_core.reduced.spice

build/core/ellwake_core.sp: design/make_core.tcl
	mkdir -p build/core
	tclsh design/make_core.tcl $@

# Draw the core with the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

layout: build/core/ellwake_core.gds

build/core/ellwake_core.gds: layout/core.py
	mkdir -p build/core
	KLAYOUT_PATH=$(KLAYOUT_PATH) PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/core.py $@

# Extracted core for the whole-circuit benches, couplings under 1 fF moved to vss, fingers joined
build/core/ellwake_core.reduced.spice: build/core/ellwake_core.gds layout/reduce.tcl design/ellwake_core.sp
	$(SIGNOFF) extract signoff/ellwake_core.toml ellwake_core --out build/extract --to build/extracted
	tclsh layout/reduce.tcl build/extracted/ellwake_core.spice $@

# Picture of the drawn core for the documents
picture: build/core/ellwake_core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/core.png $(KLAYOUT_PATH)/tech/sg13g2.lyp

# Write the committed core netlist again
core:
	tclsh design/make_core.tcl design/ellwake_core.sp

# Measurement tests
test:
	tclsh tests/all.tcl

# Tests, then every configuration in full
check: build test signoff

# Every run of a configuration starts at once. signoff queues its benches in the order that the rows
# name them, the locked rows first, so with one run a core the two trim_ends runs, the longest,
# would start only after the first eight filter runs had ended. The filter bench's wake and standby
# runs take a lower priority instead, and the configuration doubles every time-out.
SIGNOFF_JOBS := 64

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config -j $(SIGNOFF_JOBS)"; \
		$(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Run the blocks' shortest benches at the crossings, one simulation at a time
crossings:
	$(SIGNOFF) run crossings/crossings.toml -j 1

# Datasheet plots and row table from the filter runs of the last signoff run
SPEC_RUNS := build/signoff/ellwakefilter/spec
FILTER_RUNS := $(SPEC_RUNS)/filter
RUN_NAME ?= the last signoff run

plots:
	tclsh plot/rows.tcl doc/rows.rst $(SPEC_RUNS)/values.csv "$(RUN_NAME)"
	tclsh plot/step.tcl doc/step.png $(FILTER_RUNS) typical slow fast
	tclsh plot/response.tcl doc/response.png $(FILTER_RUNS)/typical
	tclsh plot/wakeup.tcl doc/wakeup.png $(FILTER_RUNS)/fast
	tclsh plot/trim.tcl doc/trim.png $(FILTER_RUNS)/typical

# Model corner at each corner, outside CI
# Each THD run leaves the corner's header and netlist in its run folder, and the model's step fit
# reads them from there. signoff sim's exit status is not used, because it fails on a missed row.
THD_RUNS := build/signoff/ellwakefilter.sim.thd/spec/thd

model-corners: build
	@for corner in typical slow fast; do \
		echo "make: THD bench and model corner at $$corner"; \
		$(SIGNOFF) sim $(CONFIG) thd --corner $$corner > build/thd.$$corner.log 2>&1; \
		grep -h '^thd_dbc' $(THD_RUNS)/$$corner/command.log || { echo "make: the THD bench failed at $$corner, see build/thd.$$corner.log"; exit 1; }; \
		tclsh benches/modelfit.tcl $(THD_RUNS)/$$corner || exit 1; \
	done

# Copy the locked limits beside the configuration
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Write the synthetic test records again
cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
