# Wisla: build, test and sign-off steps. `make check` is the test command that CI runs.
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
BENCHES := dc codes function kick noise_shares startup rf iip3 model
CORNER ?= typical

.PHONY: all setup build layout test signoff check typical headers blocks clean crossings li-study model-maps route-costs tank-budget

all: check

# Python packages that the code imports.
setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

# Everything here is source: netlists, benches, Python and the layout script. The build draws the
# core (build/gds/wisla_core.gds) and checks that the tools that the benches call are present and
# that each configuration reads.
build: layout
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	@for c in $(CONFIGS); do signoff validate $$c || exit 1; done

# The drawn core: the kit's PCells placed by layout/wisla_core.py (KLayout, batch).
# The kit's PCell library writes each preprocessed module to one fixed name in the temp folder and
# deletes it after the import, so two builds at once (the fault copies) race for the file: each
# checkout's build gets a temp folder of its own (build/tmp).
layout:
	@command -v klayout >/dev/null || { echo "klayout is not on PATH"; exit 1; }
	mkdir -p build/gds build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/wisla_core.py

# The layout's picture for the docs (committed; made from the GDS, which is not).
doc/layout.png: layout layout/plot.py
	$(PYTHON) layout/plot.py

# The measurement and trim code's own tests.
test:
	$(PYTHON) -m pytest -q tests

# The sign-off command on every configuration; only SIGNOFF PASS is signed off.
signoff: build
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# The test command: the code's tests, then signoff on every configuration.
check: test signoff

# The main job: every bench at one corner (default typical), side by side, one a core (JOBS, the
# machine's cores by default), each in its own run folder build/typical/BENCH with its log
# build/typical/BENCH.txt, on the core extracted with resistance at the corner's wire scale
# (signoff/wisla.toml), nominal (no mismatch samples: the dc bench's 30 seeds are CI's, at the slow
# and fast corners). Prints each bench's figures; a failed bench fails the target.
JOBS ?= $(shell nproc)
typical: build
	@rm -rf build/typical && mkdir -p build/typical
	@for b in $(BENCHES); do echo $$b; done | \
	  xargs -P $(JOBS) -I{} sh -c 'signoff sim signoff/wisla.toml {} --corner $(CORNER) -j 1 --samples 0 --out build/typical/{} \
	    > build/typical/{}.txt 2>&1 || { echo "{} at $(CORNER) failed (build/typical/{}.txt)"; exit 255; }'
	@for b in $(BENCHES); do echo "== $$b at $(CORNER)"; grep -v '^row ' build/typical/$$b.txt; done

# Corner headers for the block benches, and the two block benches at typical (outside CI).
headers:
	$(PYTHON) benches/blocks/headers.py

blocks: headers
	cd benches/blocks && SPICE_USERINIT_DIR=$(CURDIR)/build/hdr ngspice -b bias_dac_tb.sp
	cd benches/blocks && SPICE_USERINIT_DIR=$(CURDIR)/build/hdr ngspice -b cap_bank_tb.sp

clean:
	rm -rf build/signoff .pytest_cache

# The crossings (outside CI): each block's shortest bench once, nominal (no mismatch samples), at
# each crossing corner of benches/crossings/crossings.toml (ss_bcs_hot is the one kept in
# signoff/wisla.toml), on the core extracted with resistance at the crossing's wire scale, JOBS runs at a
# time, each in its own folder. Every bench's figures,
# failures included, are collected in build/crossings/results.txt, with a line a crossing of the dc
# bench's replica figures (the M2 copy's margin over its Vdsat, M1's Vds, the core current after trim).
CROSSINGS := x_ss_cold_typ x_ff_hot_lowv ss_bcs_hot x_ss_bcs_cold x_ff_wcs_hot x_ff_wcs_cold
CROSSING_BENCHES := dc codes rf
crossings: build
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do echo "$$b $$c"; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim benches/crossings/crossings.toml $$0 --corner $$1 -j 1 --samples 0 --out build/crossings/$$0_$$1 \
	    > build/crossings/$$0_$$1.txt 2>&1 || echo "exit $$?" >> build/crossings/$$0_$$1.txt'
	@cat build/crossings/*.txt | grep -v '^row ' | tee build/crossings/results.txt
	@echo "== the replica's M2 copy (Vds - Vdsat, least finger), M1's Vds and the core current after trim"
	@for c in $(CROSSINGS); do printf '%s: ' $$c; grep -h "^dc $$c:" build/crossings/dc_$$c.txt | \
	  grep -o 'm2copy_margin_v=[^,]*\|m1_vds_v=[^,]*\|icore_error_pct=[^,]*' | tr '\n' ' '; echo; done | tee -a build/crossings/results.txt

# What each route over its budget costs (outside CI): the rf bench at ss_bcs_hot, where S21 is
# lowest, on scratch copies of the extraction with each such route's own resistors at 0.1%
# (benches/route_costs.py); the table in build/route_costs/spec/route_costs/ss_bcs_hot/route_costs.md.
route-costs: build
	signoff sim benches/route_costs/route_costs.toml route_costs --corner ss_bcs_hot -j 1 --samples 0 \
	  --out build/route_costs > build/route_costs.txt 2>&1 || { cat build/route_costs.txt; exit 1; }
	@grep -v '^row ' build/route_costs.txt; cat build/route_costs/spec/route_costs/ss_bcs_hot/route_costs.md

# The drain tank's budget (outside CI): its capacitance and resistance at dl part by part
# (benches/tank.py) at typical and at ss_bcs_hot, where S21 is lowest, each in its own folder;
# the tables in build/tank/CORNER/spec/tank/CORNER/tank_CORNER.md.
TANK_CORNERS := typical ss_bcs_hot
tank-budget: build
	@mkdir -p build/tank
	@for c in $(TANK_CORNERS); do \
	  signoff sim benches/tank/tank.toml tank --corner $$c -j 1 --samples 0 --out build/tank/$$c > build/tank/$$c.txt 2>&1 \
	    || { cat build/tank/$$c.txt; exit 1; }; \
	  grep -v '^row ' build/tank/$$c.txt; cat build/tank/$$c/spec/tank/$$c/tank_$$c.md; done

# The interstage inductor study (outside CI): NF, S21, S11, |Z_d1|, Re(Zin) and K for Li short,
# 1 nH, resonating the cascode node and resonating M1's drain node, each re-matched and re-trimmed,
# on the core extracted with resistance at each corner's wire scale (benches/li_study/li_study.toml
# adds the bench to signoff/wisla.toml). One corner after the other (the bench runs two ngspice
# at once); each corner's table is printed, and doc/li_study.png drawn from both.
LI_STUDY_CORNERS := typical slow_hot
li-study: build
	@mkdir -p build/li_study
	@for c in $(LI_STUDY_CORNERS); do \
	  signoff sim benches/li_study/li_study.toml li_study --corner $$c -j 1 --samples 0 --out build/li_study/run_$$c \
	    > build/li_study/$$c.txt 2>&1 || { cat build/li_study/$$c.txt; exit 1; }; \
	  cat build/li_study/run_$$c/spec/li_study/$$c/li_study_$$c.md || exit 1; echo; done
	$(PYTHON) benches/li_study.py --plot doc/li_study.png "make li-study at $$(git describe --always --dirty), core extracted with R and C at each corner's wire scale." \
	  $(foreach c,$(LI_STUDY_CORNERS),build/li_study/run_$(c)/spec/li_study/$(c)/li_study_$(c).csv)

# The model's trim maps and noise parameters (outside CI): benches/model_maps.py at every corner
# of signoff/wisla.toml, two at a time, each in its own folder. The full maps (NF and S21 over 4.5
# to 6.5 GHz for all 128 code pairs) stay in build/maps/; the per-pair summaries and the noise
# parameters are recorded in doc/records/, and doc/trim_maps.png is drawn from them.
MODEL_CORNERS := typical slow_hot slow_cold fast_cold ss_bcs_hot
model-maps: build
	@mkdir -p build/maps doc/records
	@for c in $(MODEL_CORNERS); do echo $$c; done | \
	  xargs -P 2 -I{} sh -c 'signoff sim benches/maps/maps.toml model_maps --corner {} -j 1 --samples 0 --out build/maps/run_{} \
	    > build/maps/{}.txt 2>&1 || { echo "model_maps failed at {} (build/maps/{}.txt)"; exit 255; }'
	@for c in $(MODEL_CORNERS); do \
	  for f in maps summary noise_parameters; do \
	    src=$$(find build/maps/run_$$c -name "$${f}_$$c.csv" | head -1); \
	    test -n "$$src" || { echo "no $${f}_$$c.csv in build/maps/run_$$c"; exit 1; }; cp "$$src" build/maps/; \
	  done; cp build/maps/summary_$$c.csv build/maps/noise_parameters_$$c.csv doc/records/; done
	@cat build/maps/*.txt | grep -v '^row ' | tee build/maps/results.txt
	$(PYTHON) benches/maps/plot_maps.py

# ---- Datasheet curves (outside CI) ----
# touchstone: the rf bench at every corner of signoff/wisla.toml (the core extracted with resistance;
# benches/datasheet_plots.py --corners reads its corners), two runs at a time, one core each, each in
# build/touchstone/run_CORNER with its log in build/touchstone/run_CORNER.txt. Each corner's
# wisla_CORNER.s2p and nf_CORNER.csv are copied into build/touchstone/, beside the commit they were
# made at (build/touchstone/commit). A failed run or a missing file fails the target.
# plots: doc/sparams.png and doc/nf.png (committed) from build/touchstone/ (not committed).
.PHONY: touchstone plots
touchstone: layout
	@corners="$$($(PYTHON) benches/datasheet_plots.py --corners)" || exit 1; \
	rm -rf build/touchstone && mkdir -p build/touchstone && \
	$(PYTHON) benches/datasheet_plots.py --commit > build/touchstone/commit || exit 1; \
	printf '%s\n' $$corners | xargs -P 2 -n 1 sh -c \
	  'signoff sim signoff/wisla.toml rf --corner "$$0" --out "build/touchstone/run_$$0" -j 1 \
	     > "build/touchstone/run_$$0.txt" 2>&1 || { echo "rf at $$0 failed: see build/touchstone/run_$$0.txt"; exit 1; }; \
	   grep "^rf $$0:" "build/touchstone/run_$$0.txt"' || { echo "touchstone: a run failed"; exit 1; }; \
	for c in $$corners; do for f in wisla_$$c.s2p nf_$$c.csv; do \
	  found="$$(find build/touchstone/run_$$c -name $$f)"; \
	  test "$$(printf '%s' "$$found" | grep -c .)" = 1 || { echo "build/touchstone/run_$$c holds $$f not exactly once"; exit 1; }; \
	  cp "$$found" build/touchstone/ || exit 1; \
	done; done; \
	ls -l build/touchstone/*.s2p build/touchstone/*.csv

plots:
	$(PYTHON) benches/datasheet_plots.py
