# -----------------------------------------------------------------------------
# Makefile   NILDA build, simulation and test targets
# -----------------------------------------------------------------------------

CONFIG   = signoff/nilda.toml
CORE_CONFIG = signoff/nilda_core.toml
COILS_CONFIG = signoff/nilda_coils.toml
LG_CONFIG = signoff/nilda_lgs.toml
BENCHES  = sp noise supply bias loops wake
SEQ_RTL  = rtl/nilda_seq_clock_gate.sv rtl/nilda_seq.sv
SEQ_VVP  = build/seq/nilda_seq_cosim.vvp
PRE_CYCLES ?= 8
PYTHON  ?= python3

.PHONY: all sim test signoff tables rtl-bench flow plots clean wake-nopre lowgain-tran

all: $(SEQ_VVP)

# sequencer for d_cosim
$(SEQ_VVP): $(SEQ_RTL) bench/nilda_seq_cosim.sv
	mkdir -p build/seq
	iverilog -g2012 -s nilda_seq_cosim -P nilda_seq_cosim.PRE_CYCLES=$(PRE_CYCLES) \
	    -o $@ $(SEQ_RTL) bench/nilda_seq_cosim.sv

# every bench at the typical corner
sim: $(SEQ_VVP) gds
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# what CI runs: the unit tests, then every configuration whole. The macro's
# configuration runs in front. The drawn core's, the two drawn-coil variants'
# and the Lg cell's start beside it at the lowest priority (nice 19), so that
# they take only the cores that the macro's runs leave idle and never slow its
# wake decks; their logs are printed once all have ended. Then each bench's
# run-minutes against its budget in bench/minutes.toml, then the list of what
# is still open.
MINUTES = bench/minutes.toml
test: $(SEQ_VVP) gds lef coils
	$(PYTHON) -m pytest -q -n 4 tests
	@status=0; rm -f build/background_*; \
	( nice -n 19 signoff run $(CORE_CONFIG) > build/background_core.log 2>&1; \
	  echo $$? > build/background_core.rc ) & \
	( nice -n 19 signoff run $(COILS_CONFIG) > build/background_board.log 2>&1; \
	  echo $$? > build/background_board.rc ) & \
	( nice -n 19 signoff run $(COILS_CONFIG) -D lg=onchip > build/background_onchip.log 2>&1; \
	  echo $$? > build/background_onchip.rc ) & \
	( nice -n 19 signoff run $(LG_CONFIG) > build/background_lg.log 2>&1; \
	  echo $$? > build/background_lg.rc ) & \
	signoff run $(CONFIG) || status=1; \
	wait; \
	for run in core board onchip lg; do \
	    cat build/background_$$run.log; \
	    test "$$(cat build/background_$$run.rc 2>/dev/null)" = 0 || status=1; \
	done; \
	$(PYTHON) meas/cpu_table.py --budget $(MINUTES) build/signoff/nilda build/signoff/nilda_core \
	    build/signoff/nilda_coils-board build/signoff/nilda_coils-onchip || status=1; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# the low-gain mode's transient: a wake with LOWGAIN high, then LOWGAIN low
# and high again, one record a corner on the RC extraction (about 100
# run-minutes over the five corners, beyond CI's budget); its results are
# recorded in README.md, section 3.4
LOWGAIN_CONFIG = signoff/nilda_lowgain.toml
lowgain-tran: $(SEQ_VVP) gds
	signoff run $(LOWGAIN_CONFIG)
	$(PYTHON) meas/cpu_table.py build/signoff/nilda_lowgain

signoff: $(SEQ_VVP) gds lef coils
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)
	signoff run $(COILS_CONFIG)
	signoff run $(COILS_CONFIG) -D lg=onchip
	signoff run $(LG_CONFIG)

# sizing tables, committed with their generators
tables:
	$(PYTHON) size/devices.py
	$(PYTHON) size/coils.py

# drawn core: kit PCells through KLayout's Python, placed and wired by gdstk;
# PYTHON_EXE (KLayout's Python) and PDK_ROOT come from the environment
GDS        = build/gds/nilda_core.gds
.PHONY: gds layout-png layout-env
layout-env:
	@test -n "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE (KLayout's Python) is not set" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT (the folder that holds ihp-sg13g2) is not set" >&2; exit 1; }

gds: layout-env
	$(PYTHON) layout/nilda_core.py

# The drawn-coil variants: the coil cells (layout/coils.py, the kit's
# inductor2 and the dual-layer Lg), the variant's core with its own tank, the
# coils' models and own extractions from their drawn geometry. The models,
# the couplings and the coil table under netlist/coils/ and size/tables/ are
# committed; `make coil-models` writes them again.
COIL_TABLE = layout/coils.toml
.PHONY: coils coil-models coil-decks
coils: layout-env
	$(PYTHON) layout/coils.py --out build/gds/coils
	$(PYTHON) layout/coils.py --out build/gds/coils --check
	$(PYTHON) layout/nilda_core.py --variant netlist/coils
	$(PYTHON) size/coil_netlists.py --extractions build/coils
	$(PYTHON) size/coil_netlists.py --check

coil-models:
	$(PYTHON) size/coil_netlists.py --write

# The board-Lg variant's wake-up, once at tt (about 18 CPU-minutes, outside
# CI): the wake bench in a copy of the tree, around the drawn coils and their
# couplings, added to the variant's configuration there
COILS_WAKE = build/coils_wake
.PHONY: coils-wake
coils-wake: $(SEQ_VVP) coils
	rm -rf $(COILS_WAKE) && mkdir -p $(COILS_WAKE)/build
	git ls-files -z | xargs -0 cp --parents -t $(COILS_WAKE)
	cp -r build/gds build/coils build/seq $(COILS_WAKE)/build/
	sed -i 's#^\.include \.\./netlist/nilda\.sp$$#.include ../netlist/coils/nilda_coils.sp\n.include ../netlist/coils/couplings.inc#' $(COILS_WAKE)/bench/wake.sp
	sed -i 's#^\(Xdut .*\)   nilda$$#\1   nilda_coils#' $(COILS_WAKE)/bench/wake.sp
	grep -q '^Xdut .*nilda_coils$$' $(COILS_WAKE)/bench/wake.sp
	grep -q '^\.include \.\./netlist/coils/couplings\.inc$$' $(COILS_WAKE)/bench/wake.sp
	printf '\n[[bench]]\nname = "wake"\ndeck = "bench/wake.sp"\npost = "python3 -m meas.wake_post"\nminutes = 45\n' \
	    >> $(COILS_WAKE)/signoff/nilda_coils.toml
	@echo "# board-Lg variant, drawn coils, $(RUN_STAMP)" > build/coils_wake.txt
	cd $(COILS_WAKE) && signoff sim signoff/nilda_coils.toml wake --corner tt --samples 0 \
	    --out build/wake > run.txt 2>&1; status=$$?; cat run.txt >> ../coils_wake.txt; \
	    cat ../coils_wake.txt; exit $$status

# picture of the variants' floorplan: the drawn cells placed, the routes as
# modelled (layout/floorplan.py)
.PHONY: coils-png
coils-png: coils
	$(PYTHON) layout/floorplan.py
	$(PYTHON_EXE) layout/plot.py build/gds/coils/nilda_coils_floorplan.gds doc/img/nilda_coils_floorplan.png 1000

# the variant's sp and noise decks: the macro's decks around bench/coils_dut.inc
coil-decks:
	$(PYTHON) -m meas.deck bench/sp.sp bench/coils_dut.inc bench/coils_sp.sp \
	    --title "NILDA drawn-coil variant: S-parameters in band and over the stability sweep"
	$(PYTHON) -m meas.deck bench/noise.sp bench/coils_dut.inc bench/coils_noise.sp \
	    --title "NILDA drawn-coil variant: noise figure at 2.45 GHz"

# LEF abstract of the core from its GDS (Magic's lef write), built, not committed
LEF = build/lef/nilda_core.lef
.PHONY: lef
lef: gds
	rm -rf build/lef && mkdir -p build/lef
	cd build/lef && GDS=$(CURDIR)/$(GDS) LEF=$(CURDIR)/$(LEF) magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    $(CURDIR)/layout/lef.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep -q "^END nilda_core" $(LEF) || { cat build/lef/magic.log; echo "make: no LEF written" >&2; exit 1; }

layout-png: layout-env gds
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/img/nilda_core_layout.png 1000

rtl-bench:
	rtl/run_bench.sh build/rtl

# sequencer through ORFS, slow and fast corners
flow:
	flow/run_flow.sh build/flow

clean:
	rm -rf build

# datasheet curves from the last sign-off run and the last model-curves run
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/nilda tt extraction \
	    build/model_curves/spec/curves/tt/curves.json

# Model against the extracted macro at tt over the band, a fine compression
# sweep and four two-tone levels: 20 to 30 minutes, too long for CI.
CURVES = design/nilda_curves.toml
.PHONY: model-curves touchstone
model-curves: gds
	@mkdir -p build
	@echo "# extraction and model, $(CURVES), $(RUN_STAMP)" > build/model_curves.txt
	signoff sim $(CURVES) curves --corner tt --out build/model_curves > build/model_curves.run 2>&1; \
	    status=$$?; cat build/model_curves.run; cat build/model_curves.run >> build/model_curves.txt; exit $$status

# S-parameters of the extracted macro on its board at each corner, 0.1 to
# 10 GHz, from the sp bench
touchstone: gds
	signoff sim $(CONFIG) sp --samples 0 --out build/touchstone/runs
	@for corner in $(LOCKED); do \
	    cp build/touchstone/runs/spec/sp/$$corner/wide.s2p build/touchstone/nilda_$$corner.s2p || exit 1; \
	done
	@ls build/touchstone/*.s2p

# The wiring resistance's cost at tt: sp and noise on the lock's RC extraction
# and on a capacitance-only one (design/nilda_conly.toml), one configuration
# after the other, then S21, S11 and NF of both and RC minus C-only. Every run
# is made, then any failure or missing figure fails the target.
CONLY  = design/nilda_conly.toml
WIRING = build/wiring
.PHONY: wiring
wiring: gds
	rm -rf $(WIRING) && mkdir -p $(WIRING)
	@failed=0; \
	signoff sim $(CONFIG) sp noise --corner tt --samples 0 --out $(WIRING)/rc \
	    > $(WIRING)/rc.txt 2>&1 || failed=1; \
	cat $(WIRING)/rc.txt; \
	signoff sim $(CONLY) sp noise --corner tt --samples 0 --out $(WIRING)/conly \
	    > $(WIRING)/conly.txt 2>&1 || failed=1; \
	cat $(WIRING)/conly.txt; \
	$(PYTHON) -m meas.wiring $(WIRING)/rc.txt $(WIRING)/conly.txt tt || failed=1; \
	exit $$failed

# design-time runs on the schematic, outside CI
DESIGN        = design/nilda_design.toml
LOCKED        = tt ss_hot ss_cold ff_cold ff_hot
CROSSINGS     = ff_hot_low ss_hot_bcs ss_cold_bcs ff_cold_wcs ff_hot_wcs ss_cold
CROSS_BENCHES = sp noise supply bias ron loops
RUN_STAMP     = $$(date -u +%Y-%m-%dT%H:%MZ), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- netlist || echo ' with netlist/ edited')

.PHONY: crossings ron

# each block's shortest bench at each crossing, one run at a time;
# every run is made, then any failure fails the target
crossings:
	@mkdir -p build
	@echo "# schematic, $(DESIGN), $(RUN_STAMP)" > build/crossings.txt
	@failed=0; \
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSS_BENCHES); do \
	        signoff sim $(DESIGN) $$bench --corner $$corner --samples 0 \
	            > build/crossings.run 2>&1 || failed=1; \
	        cat build/crossings.run; \
	        grep -v '^Not a sign-off' build/crossings.run >> build/crossings.txt; \
	    done; \
	done; \
	rm -f build/crossings.run; \
	exit $$failed

# switch resistances and replica currents at the locked corners
ron:
	@mkdir -p build
	@echo "# schematic, $(DESIGN), $(RUN_STAMP)" > build/ron.txt
	@failed=0; \
	for corner in $(LOCKED); do \
	    signoff sim $(DESIGN) ron --corner $$corner --samples 0 \
	        > build/ron.run 2>&1 || failed=1; \
	    cat build/ron.run; \
	    grep -v '^Not a sign-off' build/ron.run >> build/ron.txt; \
	done; \
	rm -f build/ron.run; \
	exit $$failed

# The precharge path's cost with PRE low: sp and noise on the schematic at the
# locked corners, as drawn and in a copy of the tree without the path (Rp1,
# Rp3 and their switches removed), then the figures of both and the
# difference at each corner. Every run is made, then any failure fails it.
PRENF = build/prenf
.PHONY: pre-nf
pre-nf:
	rm -rf $(PRENF) && mkdir -p $(PRENF)/tree
	git ls-files -z | xargs -0 cp --parents -t $(PRENF)/tree
	sed -i '/^XMs[13][np] \|^XRp[13] /d' $(PRENF)/tree/netlist/nilda_bias.sp
	@! grep -q '^XMs[13][np] \|^XRp[13] ' $(PRENF)/tree/netlist/nilda_bias.sp
	@echo "# schematic, $(DESIGN), with and without the precharge path, $(RUN_STAMP)" > build/pre_nf.txt
	@failed=0; \
	for corner in $(LOCKED); do \
	    signoff sim $(DESIGN) sp noise --corner $$corner --samples 0 --out $(PRENF)/with \
	        >> $(PRENF)/with.txt 2>&1 || failed=1; \
	    (cd $(PRENF)/tree && signoff sim $(DESIGN) sp noise --corner $$corner --samples 0 \
	        --out ../without) >> $(PRENF)/without.txt 2>&1 || failed=1; \
	    $(PYTHON) -m meas.wiring $(PRENF)/with.txt $(PRENF)/without.txt $$corner \
	        "with path" "without" >> build/pre_nf.txt || failed=1; \
	done; \
	cat build/pre_nf.txt; \
	exit $$failed

# Wake with PRE held low, at tt and ss_cold: the wake bench in a copy of the
# tree whose sequencer is built with pre_cycles = 0, so it never pulses PRE,
# and whose record runs to 1.7 us for a wake of up to 1 us.
NOPRE = build/nopre
wake-nopre: $(SEQ_VVP)
	rm -rf $(NOPRE) && mkdir -p $(NOPRE)/build
	git ls-files -z | xargs -0 cp --parents -t $(NOPRE)
	if [ -d build/gds ]; then cp -r build/gds $(NOPRE)/build/; fi
	sed -i 's/^let t_end  = .*/let t_end  = 1.7u/' $(NOPRE)/bench/wake.sp
	# three times the bench's record, so three times its time-out
	sed -i '/^name = "wake"/,/^minutes/s/^minutes = .*/minutes = 150/' $(NOPRE)/signoff/nilda.toml
	grep -q '^minutes = 150' $(NOPRE)/signoff/nilda.toml
	$(MAKE) -C $(NOPRE) PRE_CYCLES=0 all
	@echo "# PRE held low, $(RUN_STAMP)" > build/wake_nopre.txt
	cd $(NOPRE) && for corner in tt ss_cold; do \
	    signoff sim signoff/nilda.toml wake --corner $$corner --samples 0 \
	        --out build/nopre_$$corner > build/wake_nopre_$$corner.txt 2>&1 & \
	done; wait
	cat $(NOPRE)/build/wake_nopre_tt.txt $(NOPRE)/build/wake_nopre_ss_cold.txt >> build/wake_nopre.txt
	cat build/wake_nopre.txt
	grep -q "^wake tt:" build/wake_nopre.txt && grep -q "^wake ss_cold:" build/wake_nopre.txt
