# hesfuse: benches, tests and sign-off

CONFIG := signoff/hesfuse.toml
CORE := signoff/hesfuse_core.toml
CORNER ?= tt
BENCHES := macro trip access fusepeak program power startup

.PHONY: macro test pytest model-test signoff decks cases layout mismatch crossings bias-range schematic recovery yield yield-plot \
	sequencer flow noise plots $(filter-out macro,$(BENCHES))

# program 0xA5 bit by bit and read it back at the typical corner
macro: benches/macro.sp layout
	mkdir -p build
	signoff sim $(CONFIG) macro --corner tt | tee build/macro.log
	@grep -h "^byte" build/signoff/hesfuse.sim.macro/spec/macro/*/run.log | \
		awk '{ printf "read %2d: 0x%02X, expected 0x%02X\n", $$2, $$4, $$6 }' | grep . || \
		{ echo "macro: no bytes were printed"; exit 1; }

# what CI runs
test: pytest model-test signoff

# the model's own testbenches: every timing rule, program and read, trips against reads
model-test:
	$(MAKE) -C model test

pytest:
	python3 -m pytest -q tests

# the drawn core's own configuration first, then the macro's, which simulates its extraction
signoff: layout
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@status=0; for config in $(CORE) $(CONFIG); do start=$$(date +%s); \
		signoff run $$config || status=$$?; \
		echo "signoff run $$config wall time: $$(( $$(date +%s) - start )) s"; done; exit $$status

# one bench at one corner while designing: make trip CORNER=ss
$(filter-out macro,$(BENCHES)): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the sequencer's testbench around the model and its reset test, in Icarus
sequencer:
	sh tests/sequencer/run.sh seq_bench
	sh tests/sequencer/run.sh seq_reset
	@grep -qx 'failures = 0' build/sequencer/seq_bench.log && \
		grep -qx 'reset_misses = 0' build/sequencer/seq_reset.log && \
		grep -qx 'unknown_outputs = 0' build/sequencer/seq_reset.log || \
		{ echo "sequencer: a check failed"; exit 1; }

# the sequencer placed and routed in the stock OpenROAD flow, in build/flow
flow:
	sh flow/run_flow.sh

# generated decks and test cases
decks:
	python3 benches/make_macro.py
	python3 benches/make_program.py
	python3 benches/make_timing.py

cases:
	python3 tests/cases/make_trip_cases.py

# the drawn core, build/gds/hesfuse_colpair.gds (KLayout's Python module)
layout:
	$${PYTHON_EXE:-python3} layout/hesfuse_colpair.py

# records made outside CI, each written to build/ and copied into doc/ by hand
# 48 mismatch samples of the trip bench at ff and sf, another seed than CI's
mismatch: layout
	mkdir -p build
	signoff sim $(CONFIG) trip --corner ff,sf --samples 48 --seed 7 --out build/mismatch \
		| tee build/mismatch.log

# every bench once at each crossing of the ranges that no locked corner covers
CROSSINGS := ss_hot:105 ff_low_supply:105 ff_cold:-40 sf_hot:105 fs_cold:-40 \
	ff_rc_high:105 ss_rc_low:-40
crossings: layout
	mkdir -p build/crossings
	sed 's#^include = .*#include = "$(CORE)"#; 0,/^name = .*/s//name = "hesfuse_core_crossings"/' \
		benches/crossings.toml > build/crossings/core.toml
	@for item in $(CROSSINGS); do corner=$${item%%:*}; temp=$${item##*:}; \
		signoff sim benches/crossings.toml macro trip access fusepeak program power startup \
			--corner $$corner --at temp=$$temp --samples 0 --out build/crossings/$$corner \
			> build/crossings/$$corner.log 2>&1; \
		signoff sim build/crossings/core.toml core --corner $$corner \
			--out build/crossings/core_$$corner > build/crossings/core_$$corner.log 2>&1; \
		grep -h "^[a-z]* $$corner" build/crossings/$$corner.log build/crossings/core_$$corner.log; \
	done

# fusepeak and trip at both ends of the IBIAS range, and the trip's spread at the low end
bias-range: layout
	mkdir -p build
	signoff sim $(CONFIG) fusepeak trip --corner ff,ss --at ibias_ref=0.8u,1.2u --samples 0 \
		--out build/bias_range | tee build/bias_range.log
	signoff sim $(CONFIG) trip --corner ff --at ibias_ref=0.8u --samples 16 \
		--out build/bias_range_mismatch | tee build/bias_range_mismatch.log

# how long the read path takes after RD falls to be back at idle, at the slow corners and
# the low end of IBIAS, for t_RD,low
recovery: layout
	mkdir -p build
	signoff sim benches/recovery.toml recovery --corner ss,fs --at temp=-40,105 --out build/recovery \
		| tee build/recovery.log
	signoff sim benches/recovery.toml recovery --corner ss --at temp=-40,105 --at ibias_ref=0.8u \
		--out build/recovery_low_bias | tee build/recovery_low_bias.log

# every bench of the macro at every corner on the schematic, beside the extracted run in
# build/signoff/hesfuse. The decks probe the core by its extracted net names (xcp0.xsaa_q),
# which the schematic calls xcp0.xsaa.q, so they are rewritten into build/schematic first.
SCHEMATIC_BENCHES := macro trip access fusepeak program power startup
schematic:
	rm -rf build/schematic && mkdir -p build/schematic/benches
	for file in benches/*.sp benches/*.inc; do \
		sed 's/\(xcp[0-9]\.x\(sa\|load\)[ab]\)_/\1./g' $$file > build/schematic/$$file; done
	sed 's#^deck = "benches/#deck = "build/schematic/benches/#' $(CONFIG) \
		> build/schematic/hesfuse.toml
	sed -i 's#\.\./cells/#../../../cells/#; s#\.\./models/#../../../models/#' build/schematic/benches/*
	signoff sim build/schematic/hesfuse.toml $(SCHEMATIC_BENCHES) --schematic --corner tt,ss,ff,sf,fs \
		--out build/schematic/run > build/schematic/run.log 2>&1 || { tail -20 build/schematic/run.log; exit 1; }
	python3 measure/compare.py build/schematic/run/spec/values.csv $(RUN)/spec/values.csv \
		> build/schematic/compare.md
	cat build/schematic/compare.md

# the model's trip yield over 10,000 draws a corner, with the offset and ratio sigma of the trip
# samples of one CI run: make yield RUN=path, PARAMS for model parameter files held elsewhere
RUN ?= build/signoff/hesfuse
YIELD_CORNERS := tt ss ff sf fs
PARAMS ?= $(foreach corner,$(YIELD_CORNERS),$(RUN)/spec/model/$(corner)/hesfuse_params.txt)
SAMPLES ?= 16
yield:
	mkdir -p build/yield
	iverilog -g2012 -I benches -o build/yield/yield_tb.vvp model/hesfuse_model.sv model/hesfuse_yield_tb.sv
	@for params in $(PARAMS); do corner=$$(basename $$(dirname $$params)); \
		python3 measure/spread.py $(RUN)/spec/trip $$corner --params $$params --samples $(SAMPLES) \
			> build/yield/spread_$$corner.txt || exit 1; done
	python3 measure/yield_report.py --vvp build/yield/yield_tb.vvp --out build/yield $(PARAMS)

# the datasheet's histogram of the last make yield: make yield-plot LABEL="run G, commit 84b7f3f"
yield-plot:
	python3 measure/yield_plot.py build/yield --run "$(or $(LABEL),$(RUN))" --out doc/trip_yield.png

# sense amplifier noise at tt from .noise, an estimate (benches/noise.toml)
noise:
	mkdir -p build
	signoff sim benches/noise.toml noise --corner tt > build/noise.log 2>&1 || { cat build/noise.log; exit 1; }
	@grep -h "^[a-z_]* = " build/signoff/hesfuse_noise.sim.noise/spec/noise/tt/run.log | grep . || \
		{ echo "noise: no figures were printed"; exit 1; }
	@grep -q "^vn_in_uv = [0-9]" build/signoff/hesfuse_noise.sim.noise/spec/noise/tt/run.log || \
		{ echo "noise: vn_in_uv is missing"; exit 1; }

# datasheet plots from a sign-off run: make plots VALUES=path/to/values.csv LABEL="run F, commit eb6e2bf"
plots:
	@test -n "$(VALUES)" || { echo "plots: give VALUES=path/to/values.csv"; exit 1; }
	python3 measure/plots.py $(VALUES) --run "$(or $(LABEL),$(VALUES))" --out doc
