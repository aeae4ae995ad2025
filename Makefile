# Talbit: build, benches and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/talbit.toml
PYTHON ?= python3
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
RUNS := build/runs
JOBS ?= 4
comma := ,
space := $(subst ,, )

.PHONY: all decoder decoder_cells test stage corners mc stage_reverse stage_cm stage_skew crossed th th_step noise startup amp_dc cmp signoff ci pending \
	layout extract layout_png plots logic model enob clean

all: decoder

# decoder for d_cosim
decoder: build/decoder/talbit_decoder.so

# vlnggen names its output after a .v file, and these are .sv. It works in a folder of its own, since
# build/decoder also holds the decoder's cells.
build/decoder/talbit_decoder.so: rtl/talbit_decoder.sv rtl/talbit_decoder_cosim.sv
	rm -rf build/decoder/vlnggen $@ && mkdir -p build/decoder/vlnggen
	cd build/decoder/vlnggen && ngspice vlnggen -- --top-module talbit_decoder_cosim \
		../../../rtl/talbit_decoder_cosim.sv ../../../rtl/talbit_decoder.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	mv build/decoder/vlnggen/.so $@

# decoder as the kit's cells with its wire capacitance, from its own run of the flow
# The flow works in a folder of its own, because the flow bench rewrites build/flow while other benches run. Its
# script exits 0 with negative slack, and the netlist is wanted then too.
decoder_cells: build/decoder/talbit_decoder_cells.spice

DECODER_FLOW := $(CURDIR)/build/decoder_flow
DECODER_ROUTED := $(DECODER_FLOW)/results/ihp-sg13g2/talbit_decoder/base
DECODER_PORTS := ck_trk rst_n thermometer[2:0] sel_a[7:0] sel_b[7:0] sel_d[7:0] code[2:0]
FLOW_CORES ?= 2

$(DECODER_ROUTED)/6_final.v: rtl/talbit_decoder.sv $(wildcard flow/*) scripts/talbit_flow.py
	$(PYTHON) scripts/talbit_flow.py --work $(DECODER_FLOW) --cores $(FLOW_CORES) || { rm -f $@; exit 1; }

build/decoder/talbit_decoder_cells.spice: $(DECODER_ROUTED)/6_final.v scripts/decoder_netlist.py
	$(PYTHON) scripts/decoder_netlist.py $< $(DECODER_ROUTED)/6_final.spef --ports "$(DECODER_PORTS)" --out $@

test: decoder
	$(PYTHON) -m pytest -q tests

# every bench that holds the core or the bias generator simulates their extractions, and the stage's decoder is its
# routed cells
stage corners mc stage_reverse stage_cm stage_skew crossed noise startup amp_dc: extract
stage corners stage_reverse stage_cm stage_skew: decoder_cells

# one bench at typical, with its CPU time
stage th th_step noise startup amp_dc cmp: decoder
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

# the stage at tt with the levels in reverse order
stage_reverse: decoder
	mkdir -p $(RUNS)
	$(SIGNOFF) sim $(CONFIG) stage --corner tt --at level_sign=-1 --out $(RUNS)/stage_reverse \
		| tee $(RUNS)/stage_reverse.log

# the stage at tt with the input driver's common mode 30 mV below and above vcm
stage_cm: decoder
	mkdir -p $(RUNS)
	$(SIGNOFF) sim $(CONFIG) stage --corner tt --at drive_cm_mv=-30,30 -j 2 --out $(RUNS)/stage_cm \
		| tee $(RUNS)/stage_cm.log

# the stage at tt with each clock phase moved 50 ps early and late, both its edges together
PHASES := trk top cmp bot
stage_skew: decoder
	mkdir -p $(RUNS)
	for phase in $(PHASES); do \
		$(SIGNOFF) sim $(CONFIG) stage --corner tt --at $${phase}_shift_ps=-50,50 -j 2 --out $(RUNS)/stage_skew_$$phase \
			> $(RUNS)/stage_skew_$$phase.log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	grep -H "^stage\|^row" $(RUNS)/stage_skew_*.log; exit $$status

# block benches at the crossed corners of benches/crossed.toml, outside CI
CROSSED := ff_hot_low ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs ss_cold_high
crossed: decoder
	mkdir -p $(RUNS)
	$(SIGNOFF) sim benches/crossed.toml amp_dc noise th cmp startup bias_loop mc --samples 0 \
		--corner $(subst $(space),$(comma),$(CROSSED)) -j $(JOBS) --out $(RUNS)/crossed | tee $(RUNS)/crossed.log

# input levels of the stage, mc and core benches
benches/levels.inc: scripts/make_levels.py
	$(PYTHON) scripts/make_levels.py $@

signoff: decoder decoder_cells extract
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# what CI runs: the whole sign-off of each configuration, then the open items, whatever the verdicts
CONFIGS := $(CONFIG) signoff/talbit_core.toml
ci: test extract decoder_cells
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

# decoder: the self-checking bench and the reset test in Icarus, then the flow (build/flow)
logic:
	mkdir -p $(RUNS)
	/usr/bin/time -f "$@: %U s user, %S s system, %e s wall" \
		$(SIGNOFF) sim $(CONFIG) logic flow --corner tt --out $(RUNS)/$@

# the stage model at tt, after the block runs that give its parameters
model: extract
	mkdir -p $(RUNS)
	/usr/bin/time -f "$@ at tt: %U s user, %S s system, %e s wall" \
		$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(RUNS)/model

# ENOB over the first Nyquist zone with the parameters of the block runs at tt
# The model bench's verdict is ignored here, since the sweep needs only the parameters it leaves.
enob: extract
	mkdir -p $(RUNS)
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(RUNS)/enob
	$(PYTHON) scripts/talbit_model.py enob --params $(RUNS)/enob/spec/model/tt/model_params.json \
		--folder $(RUNS)/enob/spec/model/tt --note notes/model-enob.md \
		--run "the run of make enob on commit $$(git rev-parse --short HEAD)"

# core and bias layouts from the kit's PCells, their extraction and a picture of the core
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/talbit_core.gds build/layout/talbit_bias.gds

build/layout/talbit_core.gds: layout/talbit_core.py layout/talbit_rows.py circuits/talbit_core.spice \
		circuits/talbit_amp.spice circuits/talbit_cdac.spice
	mkdir -p build/layout
	klayout -zz -r layout/talbit_core.py

build/layout/talbit_bias.gds: layout/talbit_bias.py layout/talbit_rows.py circuits/talbit_bias.spice
	mkdir -p build/layout
	klayout -zz -r layout/talbit_bias.py

# Magic's netlist (the configuration's own extraction set empty for this one run), then its equal parallel fingers
# written once with m, which both configurations simulate
extract: build/extracted/talbit_core.m.spice build/extracted/talbit_bias.m.spice

build/extracted/talbit_core.m.spice: build/layout/talbit_core.gds scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/talbit_core.toml talbit_core -D core_extracted=
	$(PYTHON) scripts/merge_fingers.py build/extracted/talbit_core.spice $@

build/extracted/talbit_bias.m.spice: build/layout/talbit_bias.gds scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/talbit_core.toml talbit_bias -D bias_extracted=
	$(PYTHON) scripts/merge_fingers.py build/extracted/talbit_bias.spice $@

# datasheet plots from the spec folder of the last whole sign-off run, named after that run
# (make plots PLOT_RUN="CI run of commit abc1234"); the layouts' pictures are layout_png
PLOT_RUN ?= the last whole sign-off run
plots:
	$(PYTHON) scripts/talbit_plots.py build/signoff/talbit/spec --out doc --run "$(PLOT_RUN)"

layout_png: layout
	klayout -zz -rd png=doc/talbit_core_layout.png -r layout/talbit_core.py
	klayout -zz -rd png=doc/talbit_bias_layout.png -r layout/talbit_bias.py

clean:
	rm -rf build
