# -----------------------------------------------------------------------------
# Makefile   NILDA build, simulation and test targets
# -----------------------------------------------------------------------------

CONFIG   = signoff/nilda.toml
BENCHES  = sp noise supply bias wake
SEQ_RTL  = rtl/nilda_seq_clock_gate.sv rtl/nilda_seq.sv
SEQ_VVP  = build/seq/nilda_seq_cosim.vvp
PYTHON  ?= python3

.PHONY: all sim test signoff tables rtl-bench plots clean

all: $(SEQ_VVP)

# sequencer for d_cosim
$(SEQ_VVP): $(SEQ_RTL) bench/nilda_seq_cosim.sv
	mkdir -p build/seq
	iverilog -g2012 -s nilda_seq_cosim -o $@ $(SEQ_RTL) bench/nilda_seq_cosim.sv

# every bench at the typical corner
sim: $(SEQ_VVP)
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# what CI runs
test: $(SEQ_VVP)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

signoff: $(SEQ_VVP)
	signoff run $(CONFIG)

# sizing tables, committed with their generators
tables:
	$(PYTHON) size/devices.py
	$(PYTHON) size/coils.py

rtl-bench:
	rtl/run_bench.sh build/rtl

clean:
	rm -rf build

# datasheet curves from the last sign-off run
plots:
	PYTHONPATH=. $(PYTHON) docs/plots.py build/signoff/nilda tt
