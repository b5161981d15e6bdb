# ============================================================================
# Makefile : SICMO-TANDEM build, simulation and tests
# ============================================================================
SHELL      := /bin/bash
RTL        := rtl/sequencer.sv rtl/sequencer_cosim.sv
COSIM      := build/cosim/sequencer.so
MODEL_VVP  := build/model/tandem_tb.vvp
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim model sim unit signoff test model-sweep trim clean

all: cosim model

# ----------------------------------------------------------------------------
# Sequencer library for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its library after the first .v argument, so the .sv sources
# give an unnamed one, which is renamed here.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen -- --top-module sequencer_cosim -Wno-fatal \
	    sequencer.sv sequencer_cosim.sv > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $(COSIM)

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

# ----------------------------------------------------------------------------
# Simulation and tests
# ----------------------------------------------------------------------------
sim: $(COSIM)
	signoff sim signoff/tandem.toml balanced --corner tt

unit:
	python3 -m unittest discover -s tests -p "test_*.py" -v

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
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
