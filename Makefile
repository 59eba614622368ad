# vilvec make targets; every simulation goes through signoff so the models and corners are the lock's
CONFIG := signoff/vilvec.toml
BENCHES := states null compression function bias_loop startup
CORNER ?= ss
PYTHON ?= python3

corner_name = $(if $(filter ss slow_cold,$(1)),slow_cold,$(if $(filter ff fast_hot,$(1)),fast_hot,$(if $(filter tt typ,$(1)),typ,$(error CORNER must be tt, ss or ff))))

.PHONY: deps typ corners test rom trim layout model datasheet

# Python packages the benches and tests import
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

typ: deps
	@status=0; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner typ --samples 0 || status=1; done; exit $$status

corners: deps
	signoff run $(CONFIG) --only spec

test: deps
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# magnitude ROM from the VGA's gain against code at typical
rom: deps
	signoff sim $(CONFIG) vga_code --corner typ
	$(PYTHON) scripts/collect_curve.py build/signoff/vilvec.sim.vga_code/spec/vga_code/typ/vga_code.txt rtl/vga_gain_typ.csv
	$(PYTHON) scripts/gen_rom.py rtl/vga_gain_typ.csv rtl/vilvec_mag_rom.sv

trim: deps
	signoff sim $(CONFIG) trim --corner $(call corner_name,$(CORNER))

layout model datasheet:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 1
