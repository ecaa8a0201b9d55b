# hesfuse: benches, tests and sign-off

CONFIG := signoff/hesfuse.toml
CORE := signoff/hesfuse_core.toml
CORNER ?= tt
BENCHES := macro trip access fusepeak program power startup

.PHONY: macro test pytest signoff decks cases layout $(filter-out macro,$(BENCHES))

# program 0xA5 bit by bit and read it back at the typical corner
macro: benches/macro.sp
	mkdir -p build
	signoff sim $(CONFIG) macro --corner tt | tee build/macro.log
	@grep -h "^byte" build/signoff/hesfuse.sim.macro/spec/macro/*/run.log | \
		awk '{ printf "read %2d: 0x%02X, expected 0x%02X\n", $$2, $$4, $$6 }' | grep . || \
		{ echo "macro: no bytes were printed"; exit 1; }

# what CI runs
test: pytest signoff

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
$(filter-out macro,$(BENCHES)):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# generated decks and test cases
decks:
	python3 benches/make_macro.py
	python3 benches/make_program.py

cases:
	python3 tests/cases/make_trip_cases.py

# the drawn core, build/gds/hesfuse_colpair.gds (KLayout's Python module)
layout:
	$${PYTHON_EXE:-python3} layout/hesfuse_colpair.py
