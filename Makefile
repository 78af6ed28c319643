# labrum-therm build

IVERILOG  ?= iverilog
IVFLAGS   := -g2012
PYTHON    ?= python3

BUILD     := build
RTL_SRC   := rtl/therm_ctrl.sv
COSIM_TOP := rtl/therm_ctrl_cosim.sv
COSIM_VVP := $(BUILD)/rtl/therm_ctrl_cosim.vvp
CONFIG    := signoff/therm.toml

.PHONY: all rtl setup convert test pytest signoff clean

all: rtl

# Conversion control compiled for ngspice's d_cosim (simulation="ivlng")
rtl: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_TOP) $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s therm_ctrl_cosim -o $@ $(COSIM_TOP) $(RTL_SRC)

# Python packages that the model, benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# One fast conversion at tt, 1.8 V, 27 C
convert: setup rtl
	signoff sim $(CONFIG) convert --corner tt

pytest: setup rtl
	$(PYTHON) -m pytest -v tests

# Whole sign-off, then the list of open items
signoff: setup rtl
	signoff run $(CONFIG); status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf $(BUILD)
