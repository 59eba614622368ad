# vilvec make targets; every simulation goes through signoff so the models and corners are the lock's
CONFIG := signoff/vilvec.toml
BENCHES := states null compression function bias_loop startup
CORNER ?= ss
PYTHON ?= python3
PYTHON_EXE ?= python3

corner_name = $(if $(filter ss slow_cold,$(1)),slow_cold,$(if $(filter slow_hot,$(1)),slow_hot,$(if $(filter ff fast_hot,$(1)),fast_hot,$(if $(filter tt typ,$(1)),typ,$(error CORNER must be tt, ss, ff or a corner name (typ, slow_cold, slow_hot, fast_hot))))))

.PHONY: deps typ corners test rom trim layout layout-gds extract osdi spread-run model datasheet schematic-runs

# Verilog-A model of the macro, loaded into every run by [spice] osdi
MODEL_MODULES := inbuf polyphase vga driver
MODEL_OSDI := $(MODEL_MODULES:%=build/model/%.osdi)

osdi: $(MODEL_OSDI)

# A new module replaces the old file whole, so a run that has the old one loaded keeps it intact.
build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@.new && mv $@.new $@

# Python packages the benches and tests import
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib

# The benches run side by side. signoff's table marks every miss; the target fails only
# when a bench could not run or printed no figure.
typ: deps extract
	@rm -rf build/signoff/typ; mkdir -p build; signoff sim $(CONFIG) $(BENCHES) --corner typ --samples 0 -j $$(nproc) --out build/signoff/typ | tee build/typ.log; \
	table=build/signoff/typ/spec/table.md; \
	[ -s $$table ] || { echo "make typ: signoff wrote no table (build/typ.log)" >&2; exit 1; }; \
	echo; cat $$table; \
	if grep -q "not measured" $$table; then echo "make typ: a bench could not run or printed no figure (build/typ.log)" >&2; exit 1; fi

corners: deps extract
	signoff run $(CONFIG) --only spec

# Both configurations run side by side; the core's needs few cores, so the macro takes the rest.
test: deps extract osdi
	$(PYTHON) -m pytest -q tests
	@cores=$$(nproc); macro=$$((cores > 2 ? cores - 1 : cores)); status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); jobs=$$macro; [ $$name = core ] && jobs=2; \
	  ( signoff run $$config -j $$jobs > build/$$name.run.log 2>&1; echo $$? > build/$$name.run.rc ) & \
	done; wait; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); cat build/$$name.run.log; \
	  [ "$$(cat build/$$name.run.rc)" = 0 ] || status=1; \
	done; exit $$status

# magnitude ROM from the VGA's gain against code at typical
rom: deps
	signoff sim $(CONFIG) vga_code --corner typ
	$(PYTHON) scripts/collect_curve.py build/signoff/vilvec.sim.vga_code/spec/vga_code/typ/vga_code.txt rtl/vga_gain_typ.csv
	$(PYTHON) scripts/gen_rom.py rtl/vga_gain_typ.csv rtl/vilvec_mag_rom.sv

trim: deps extract
	signoff sim $(CONFIG) trim --corner $(call corner_name,$(CORNER))

# drawn core: the script writes the GDS and its picture, then the drawn checks run
layout-gds:
	$(PYTHON_EXE) layout/core.py build/layout/core.gds

# the simulated core: Magic's extraction with the fingers of each transistor merged
extract: layout-gds
	signoff extract signoff/core.toml core -D fingers= --to build/magic
	@mkdir -p build/extracted
	$(PYTHON) -m vilvec.fingers build/magic/core.spice build/extracted/core_fingers.spice

layout: extract
	$(PYTHON_EXE) layout/core.py build/layout/core.gds doc/core_layout.png
	signoff run signoff/core.toml --only drc,lvs,pex

# The model bench at every corner, then the long records on the model, in a folder named with the
# commit. signoff sim returns non-zero when a row misses, so a corner counts as run when it left
# its fitted parameters. The trim over parts takes its spread from the mismatch samples of the
# states bench in SPREAD_RUN, which is read first, so a missing or garbled run costs no simulation.
MODEL_CORNERS := typ slow_cold slow_hot fast_hot
SPREAD_RUN ?= build/signoff/vilvec

spread-run: deps
	@[ -d $(SPREAD_RUN)/spec/states ] || \
	  { echo "make model: no states bench in SPREAD_RUN=$(SPREAD_RUN) (a whole signoff run, or set SPREAD_RUN)" >&2; exit 1; }
	$(PYTHON) -m vilvec.model_parts $(SPREAD_RUN)

model: spread-run deps extract osdi
	@for corner in $(MODEL_CORNERS); do \
	  rm -rf build/signoff/model_$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/signoff/model_$$corner; \
	  [ -s build/signoff/model_$$corner/spec/model/$$corner/model_parameters.txt ] || \
	    { echo "make model: the model bench gave no parameters at $$corner" >&2; exit 1; }; \
	done
	$(PYTHON) -m vilvec.model_records build/model_records/$$(git rev-parse --short HEAD) \
	  $(foreach corner,$(MODEL_CORNERS),build/signoff/model_$(corner)/spec/model/$(corner)) --spread $(SPREAD_RUN)
	git rev-parse HEAD > build/model_records/$$(git rev-parse --short HEAD)/commit

# The datasheet reads the last whole signoff run of each configuration (refusing a PARTIAL one),
# and the newest folder of make schematic-runs when there is one.
MACRO_RUN ?= build/signoff/vilvec
CORE_RUN ?= build/signoff/core
SCHEMATIC_RUN ?=
MODEL_RUN ?=
datasheet: deps
	$(PYTHON) scripts/datasheet.py --macro $(MACRO_RUN) --core $(CORE_RUN) \
	  $(if $(SCHEMATIC_RUN),--schematic $(SCHEMATIC_RUN)) $(if $(MODEL_RUN),--model $(MODEL_RUN))

# The schematic column of the datasheet: the benches that simulate the core, on its schematic.
# Outside CI, several CPU hours. The commit file is written last, so an interrupted run is never read.
SCHEMATIC_BENCHES := states null compression function
JOBS ?= $(shell nproc)
schematic-runs: deps
	@git diff --quiet HEAD || { echo "make schematic-runs: uncommitted changes, so the runs would match no commit" >&2; exit 1; }
	@commit=$$(git rev-parse HEAD); out=build/signoff/schematic-$$(git rev-parse --short=12 HEAD); \
	mkdir -p build; echo "make schematic-runs: into $$out (log build/schematic-runs.log)"; \
	signoff sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic -j $(JOBS) --out $$out > build/schematic-runs.log 2>&1; \
	[ -s $$out/spec/values.csv ] || { echo "make schematic-runs: no figures in $$out (build/schematic-runs.log)" >&2; exit 1; }; \
	echo $$commit > $$out/commit; cat $$out/spec/table.md
