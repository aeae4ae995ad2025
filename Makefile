# Talbit: build, benches and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/talbit.toml
PYTHON ?= python3
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
RUNS := build/runs

.PHONY: all decoder test stage corners mc th noise startup amp_dc cmp signoff ci pending layout extract logic model enob clean

all: decoder

# decoder for d_cosim
decoder: build/decoder/talbit_decoder.so

# vlnggen names its output after a .v file, and these are .sv
build/decoder/talbit_decoder.so: rtl/talbit_decoder.sv rtl/talbit_decoder_cosim.sv
	rm -rf build/decoder && mkdir -p build/decoder
	cd build/decoder && ngspice vlnggen -- --top-module talbit_decoder_cosim \
		../../rtl/talbit_decoder_cosim.sv ../../rtl/talbit_decoder.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	mv build/decoder/.so $@

test: decoder
	$(PYTHON) -m pytest -q tests

# one bench at typical, with its CPU time
stage th noise startup amp_dc cmp: decoder
	mkdir -p $(RUNS)
	/usr/bin/time -f "$@ at tt: %U s user, %S s system, %e s wall" \
		$(SIGNOFF) sim $(CONFIG) $@ --corner tt --out $(RUNS)/$@

# the stage at every corner, one run a core
corners: decoder
	mkdir -p $(RUNS)
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) stage --corner $$corner --out $(RUNS)/stage_$$corner -j 1 \
			> $(RUNS)/stage_$$corner.log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	cat $(RUNS)/stage_*.log; exit $$status

mc: decoder
	mkdir -p $(RUNS)
	$(SIGNOFF) sim $(CONFIG) mc --corner tt --samples 24 --out $(RUNS)/mc

signoff: decoder
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# what CI runs: the whole sign-off, then the open items, whatever its verdict
ci: test
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

layout extract logic model enob:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
