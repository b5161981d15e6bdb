# ============================================================================
# Makefile : SICMO-TANDEM build, simulation and tests
# ============================================================================
SHELL      := /bin/bash
RTL        := rtl/sequencer.sv rtl/sequencer_cosim.sv
COSIM      := build/cosim/sequencer.so
MODEL_VVP  := build/model/tandem_tb.vvp
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim model layout layout-png sim unit signoff test model-sweep model-parameters model-curve trim clean

all: cosim model layout

# ----------------------------------------------------------------------------
# Sequencer library for d_cosim
# ----------------------------------------------------------------------------
# Verilator builds the model archive and the project's own glue links it into
# the library that d_cosim loads. The glue compiles against the co_info
# interface that ngspice installs beside its scripts.
NGSPICE_SRC   := $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)
VERILATOR_INC := $(shell verilator --getenv VERILATOR_ROOT)/include
COSIM_FLAGS   := -fPIC -O2

$(COSIM): $(RTL) rtl/cosim_glue.cpp
	rm -rf build/cosim/obj $(COSIM) && mkdir -p build/cosim
	test -f $(NGSPICE_SRC)/ngspice/cosim.h || { echo "no ngspice/cosim.h under $(NGSPICE_SRC)"; exit 1; }
	verilator --cc --build -j 1 -Wno-fatal --Mdir build/cosim/obj --prefix Vsequencer \
	    --top-module sequencer_cosim -CFLAGS "$(COSIM_FLAGS)" $(RTL) > build/cosim/verilator.log 2>&1 \
	    || { tail -20 build/cosim/verilator.log; exit 1; }
	g++ $(COSIM_FLAGS) -shared -I build/cosim/obj -I $(VERILATOR_INC) -I $(NGSPICE_SRC) \
	    rtl/cosim_glue.cpp build/cosim/obj/Vsequencer__ALL.a build/cosim/obj/libverilated.a \
	    -pthread -o $(COSIM)

# The glue that ngspice ships, built by its own script, serves only the glue's
# regression test, which must lose outputs with it.
COSIM_STOCK := build/cosim/stock/sequencer_stock.so

$(COSIM_STOCK): $(RTL)
	rm -rf build/cosim/stock && mkdir -p build/cosim/stock
	cp $(RTL) build/cosim/stock/
	cd build/cosim/stock && ngspice vlnggen -- --top-module sequencer_cosim -Wno-fatal \
	    sequencer.sv sequencer_cosim.sv > vlnggen.log 2>&1
	test -f build/cosim/stock/.so || { tail -20 build/cosim/stock/vlnggen.log; exit 1; }
	mv build/cosim/stock/.so $(COSIM_STOCK)

cosim: $(COSIM)

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
$(MODEL_VVP): rtl/sequencer.sv model/tandem_model.sv model/tandem_tb.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

model: $(MODEL_VVP)

model-sweep: $(MODEL_VVP)
	model/sweep.sh $(MODEL_VVP) 15e-3 | tee build/model/sweep_15.txt
	model/sweep.sh $(MODEL_VVP) 5e-3 | tee build/model/sweep_5.txt
	python3 model/sweep_table.py build/model/sweep_15.txt > doc/model_sweep.rst

# The efficiency curve runs the model with the block figures at tt, which
# model-parameters takes from one run of the model_loss bench into a
# committed file.
MODEL_PARAMETERS := model/parameters_tt.txt
MODEL_LOSS_RUN   := build/signoff/tandem.sim.model_loss/spec/model_loss/tt

model-parameters:
	rm -f $(MODEL_PARAMETERS)
	$(MAKE) $(MODEL_PARAMETERS)

$(MODEL_PARAMETERS):
	mkdir -p build/model
	set -o pipefail; signoff sim signoff/tandem.toml model_loss --corner tt | tee build/model/model_loss_tt.txt
	cp $(MODEL_LOSS_RUN)/parameters_tt.txt $(MODEL_PARAMETERS)

model-curve: $(MODEL_PARAMETERS)
	mkdir -p build/model
	python3 benches/model_runs.py curve $(MODEL_PARAMETERS) build/model/curve.txt --jobs $(or $(MODEL_JOBS),4)
	python3 model/curve_table.py build/model/curve.txt > doc/model_curve.rst

# ----------------------------------------------------------------------------
# Layout of the drawn core
# ----------------------------------------------------------------------------
LAYOUT    := build/layout/fw_core.gds
EXTRACTED := build/layout/fw_core.pex.spice

$(LAYOUT): layout/fw_core.py
	rm -f $(LAYOUT) && mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/fw_core.py \
	    > build/layout/fw_core.log 2>&1 || { tail -20 build/layout/fw_core.log; exit 1; }
	test -f $(LAYOUT) || { tail -20 build/layout/fw_core.log; exit 1; }

# Magic's extraction with each drawn finger as a device, then the fingers
# merged into the netlist that the sign-off simulates (its 'extracted').
# Emptying the variable makes signoff extract with Magic.
$(EXTRACTED): $(LAYOUT) layout/fw_core_merge.py netlist/fw_core.spice
	rm -f $(EXTRACTED) build/layout/magic/fw_core.spice
	signoff extract -D extracted= signoff/fw_core.toml fw_core --to build/layout/magic \
	    --out build/layout/extract > build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }
	python3 layout/fw_core_merge.py build/layout/magic/fw_core.spice $(EXTRACTED)

layout: $(EXTRACTED)

# The layout picture in doc/ is committed; this remakes it.
layout-png: $(LAYOUT)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/fw_core_png.py

# ----------------------------------------------------------------------------
# Simulation and tests
# ----------------------------------------------------------------------------
sim: $(COSIM) layout
	scripts/sim.sh

unit: $(COSIM) $(COSIM_STOCK)
	python3 -m unittest discover -s tests -p "test_*.py" -v

# The configurations run side by side, because the drawn core's checks run
# mostly on one core each and fill the cores that the converter benches leave
# idle. Each log is printed whole once its run has ended.
signoff: all
	@for config in $(CONFIGS); do \
	    signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait; status=0; for config in $(CONFIGS); do \
	    log=build/signoff-$$(basename $$config .toml).log; cat $$log; \
	    tail -1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

test: unit signoff

# The trim bench runs at code 4 and prints the codes that it finds.
trim: $(COSIM)
	signoff sim signoff/tandem.toml trim --corner tt | tee build/trim.out
	python3 benches/converter_runs.py write-trim \
	    $$(sed -n 's/.*code_a=\([0-9]\).*/\1/p' build/trim.out) \
	    $$(sed -n 's/.*code_b=\([0-9]\).*/\1/p' build/trim.out)

clean:
	rm -rf build
