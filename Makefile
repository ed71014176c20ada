BUILD   ?= build
PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS   = fts_bias fts_array fts_drivers fts_tia
NETLISTS = $(BLOCKS:%=$(BUILD)/xschem/%.spice)
export PYTHONPATH := $(CURDIR)/python

.PHONY: all netlists setup tools test demo signoff plots clean
all: tools netlists cosim

# TOOLS
# CI and a fresh clone install the Python packages by `make setup`; the rest come with the machine.
TOOLS           = xschem ngspice iverilog vvp openroad yosys signoff $(PYTHON)
PYTHON_PACKAGES = numpy pytest matplotlib

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)

tools:
	@test -n "$(PDK_ROOT)" -a -f "$(XSCHEMRC)" || { echo "error: PDK_ROOT does not hold sky130A's xschemrc" >&2; exit 1; }
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; done
	@for package in $(PYTHON_PACKAGES); do \
	  $(PYTHON) -c "import $$package" 2>/dev/null || { echo "error: $(PYTHON) has no $$package (make setup)" >&2; exit 1; }; \
	done

# SCHEMATICS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym | tools
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(abspath $(@D)) $(abspath $<) >$(@:.spice=.log) 2>&1 || { cat $(@:.spice=.log); exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }

-include mk/*.mk

# TESTS
test: setup
	@$(MAKE) --no-print-directory all
	$(PYTHON) -m pytest -q tests

# MODEL, THEN THE WHOLE DAC AT TYPICAL
# The model's figures come first, so that a new user sees the DAC work within a
# minute of the build, before the long transistor run starts.
DEMO_MODEL = $(BUILD)/signoff/demo_model

demo: setup
	@$(MAKE) --no-print-directory all
	@echo "demo: the model at tt without mismatch, with parameters from its own block simulations, about a minute"
	signoff sim signoff/furtapstim.toml model --corner tt --samples 0 --out $(DEMO_MODEL)
	$(PYTHON) -m furtapstim.demo $(DEMO_MODEL)/spec/model/tt
	@echo "demo: 1140 cycles of the whole DAC with its logic at tt, one ngspice run on one core"
	@echo "demo: the run took 14.0 minutes in the CI run of 2026-12-21 on b309c19 and 23.5 minutes in the one on 87f64f2, when the machine ran at half speed, each with 8 runs at once on 8 cores"
	signoff sim signoff/furtapstim.toml tone --corner tt
	$(PYTHON) -m furtapstim.show build/signoff/furtapstim.sim.tone/spec/tone/tt build/demo/tone.png

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# DATASHEET PLOTS, FROM THE LAST SIGN-OFF RUN
plots:
	$(PYTHON) -m furtapstim.plots build/signoff/furtapstim/spec doc
