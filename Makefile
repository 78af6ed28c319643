# labrum-therm build

IVERILOG  ?= iverilog
IVFLAGS   := -g2012
PYTHON    ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

BUILD     := build
RTL_SRC   := rtl/therm_ctrl.sv
COSIM_TOP := rtl/therm_ctrl_cosim.sv
COSIM_VVP := $(BUILD)/rtl/therm_ctrl_cosim.vvp
LAYOUT_PY := layout/therm_core.py
CORE_GDS  := $(BUILD)/layout/therm_core.gds
BLOCK_GDS := $(BUILD)/layout/comparator.gds $(BUILD)/layout/reset_switch.gds
TOP_GDS   := $(BUILD)/layout/therm_analog.gds
CONFIG    := signoff/therm.toml
OTHERS    := therm_core therm_analog therm_supply
CONVERT   := $(BUILD)/convert

.PHONY: all rtl setup convert test pytest signoff clean crossings layout layout-png plots flow step-check mismatch-split

all: rtl

# Conversion control compiled for ngspice's d_cosim (simulation="ivlng")
rtl: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_TOP) $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s therm_ctrl_cosim -o $@ $(COSIM_TOP) $(RTL_SRC)

# Python packages that the model, benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# One fast conversion at tt, 1.8 V, 27 C, on the extracted core.
# signoff sim prints a command bench's output only at its end, so the bench's
# stderr, which signoff copies into command.log as it comes, is followed here.
# The simulation runs in its own session so that an interrupt stops all of it.
convert: setup rtl $(TOP_GDS)
	@rm -rf $(CONVERT) $(CONVERT).log
	@mkdir -p $(BUILD)
	@echo "signoff sim $(CONFIG) convert --corner tt --out $(CONVERT)"
	@setsid signoff sim $(CONFIG) convert --corner tt --out $(CONVERT) > $(CONVERT).log 2>&1 < /dev/null & sim=$$!; \
	trap 'kill -TERM -- -$$sim 2>/dev/null; exit 130' INT TERM; \
	tail --pid=$$sim -n +1 -F $(CONVERT)/spec/convert/tt/command.log 2>/dev/null; \
	wait $$sim; status=$$?; \
	echo "---- signoff sim ----"; cat $(CONVERT).log; exit $$status

pytest: setup rtl
	$(PYTHON) -m pytest -v tests

# Whole sign-off, then the list of open items. The drawn blocks' own checks and the supply
# shift at the crossed corners run one after another beside the loop's benches, and their
# reports follow the loop's.
signoff: setup rtl $(TOP_GDS)
	@mkdir -p $(BUILD)
	(status=0; \
	 for name in $(OTHERS); do \
	   signoff run signoff/$$name.toml > $(BUILD)/$${name}_signoff.log 2>&1 || status=1; \
	 done; exit $$status) & others=$$!; \
	signoff run $(CONFIG); status=$$?; \
	wait $$others || status=1; \
	for name in $(OTHERS); do \
	  echo "---- signoff run signoff/$$name.toml ----"; cat $(BUILD)/$${name}_signoff.log; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf $(BUILD)

# Each block's shortest bench at the crossing corners, outside CI
crossings: setup $(TOP_GDS)
	$(PYTHON) crossings/run.py

# The analog top and its blocks drawn with klayout.db, and their pictures for the documents.
# Every script draws with the core script's functions, which take R from the design
# constants, and the top places the other three.
layout: $(TOP_GDS)

$(BUILD)/layout/%.gds: layout/%.py $(LAYOUT_PY) model/design.py
	$(PYTHON_EXE) $<

$(TOP_GDS): $(CORE_GDS) $(BLOCK_GDS)

layout-png: $(TOP_GDS)
	$(PYTHON_EXE) layout/render.py $(CORE_GDS) doc/therm_core_layout.png
	$(PYTHON_EXE) layout/render.py $(TOP_GDS) doc/therm_analog_layout.png

# Place and route the conversion control, then time it at the slow and fast corners
flow:
	SIGNOFF_DIR=$(BUILD)/flow $(PYTHON) benches/flow.py

# Datasheet curves from the last whole sign-off run
plots: setup
	$(PYTHON) doc/plots.py $(BUILD)/signoff/therm

# Trim temperatures at tt at the bench's time step and at half of it, outside CI.
# The trim run's own verdict is not the check here, so an open trim_error row
# does not stop it; the script fails on a missing run or a moved frequency.
step-check: setup $(TOP_GDS)
	rm -rf $(BUILD)/step_check
	-signoff sim $(CONFIG) trim --corner tt --out $(BUILD)/step_check
	$(PYTHON) benches/step_check.py $(BUILD)/step_check/spec/trim/tt

# Split of the untrimmed spread by device: 100 mismatch samples of the ramp current
# and the comparator threshold at tt on the extracted core and comparator, then a
# fit of the readings on every device's draws, outside CI
mismatch-split: setup $(TOP_GDS)
	signoff sim split/therm_split.toml mismatch_split --corner tt --samples 100 -j 5 --out $(BUILD)/mismatch_split
	$(PYTHON) benches/split_fit.py $(BUILD)/mismatch_split --samples 100
