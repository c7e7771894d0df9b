# divotpa

PYTHON ?= python3
CONFIG := signoff/divotpa.toml
CONFIGS := signoff/pa_core.toml $(CONFIG)
BENCHES := gain sparam sweep wake idle biastau cmstep clamp cmstab dmkick cmring overstress outloss biasstep model

# Runs outside CI, recorded in doc/crossings.rst
OUTSIDE := crossings/divotpa-crossings.toml
JOBS := 3
CROSSING_CORNERS := ff_1v08_hot,ss_bcs_1v08_hot,ss_bcs_1v08_cold,ff_wcs_1v08_hot,ff_wcs_1v08_cold
CROSSING_BENCHES := gain sparam dmkick idle wake clamp cmstab outloss
VSWR_CORNERS := ss_hot,ff_cold
VSWR_PHASES := 0,45,90,135,180,225,270,315
MISMATCH_CASES := sparam:ff_cold cmstab:ss_hot
MISMATCH_SAMPLES := 30

# Behavioural model, loaded by every run of the configuration
MODEL := build/models/divotpa.osdi
RECORD_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

.PHONY: deps model typical test check plots layout extract layout-plot gate-resistance crossings vswr mismatch \
	junctions model-records ratio-mismatch current-density

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# Compiled for a generic CPU: OpenVAF's default is the host's own
model: $(MODEL)

$(MODEL): models/divotpa.va
	mkdir -p $(@D)
	openvaf --target_cpu generic -o $@ $<

# Whole circuit at typical, every bench
typical: deps model extract
	@for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Unit tests, then the whole sign-off
test: deps
	$(PYTHON) -m pytest -q tests

# Every sign-off configuration, each run to its end
check: model extract test
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# Datasheet plots from a sign-off run, the last one unless PLOT_RUN names another
PLOT_RUN ?= build/signoff/divotpa
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py --run $(PLOT_RUN)

# Layout of pa_core from the kit's PCells, into build/layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pa_core.py

# Extracted core, and the same with its parallel fingers merged for simulation
extract: layout
	signoff extract signoff/pa_core.toml pa_core
	$(PYTHON) layout/merge_fingers.py build/extracted/pa_core.spice build/extracted/pa_core.merged.spice

# Picture of the drawn core for the docs
layout-plot: layout
	klayout -zz -r layout/plot.py

# Shortest bench of each block at the crossings beyond the locked corners
# Each target writes its table even when a run or a row fails, then fails.
crossings: deps model extract
	@start=$$(date +%s); status=0; \
	signoff sim $(OUTSIDE) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	    -j $(JOBS) --out build/crossings || status=1; \
	$(PYTHON) -m divotpa.crossings crossings --config $(OUTSIDE) --build build/crossings \
	    --corners $(CROSSING_CORNERS) --benches "$(CROSSING_BENCHES)" \
	    --seconds $$(( $$(date +%s) - start )) || status=1; \
	exit $$status

# Differential kick into VSWR 2 loads at eight phases, and into 50 ohm
vswr: deps model extract
	@start=$$(date +%s); status=0; \
	signoff sim $(OUTSIDE) dmkick_vswr --corner $(VSWR_CORNERS) --at phase=$(VSWR_PHASES) \
	    -j $(JOBS) --out build/vswr/loads || status=1; \
	signoff sim $(OUTSIDE) dmkick --corner $(VSWR_CORNERS) -j $(JOBS) \
	    --out build/vswr/matched || status=1; \
	$(PYTHON) -m divotpa.crossings vswr --config $(OUTSIDE) --build build/vswr \
	    --corners $(VSWR_CORNERS) --phases $(VSWR_PHASES) \
	    --seconds $$(( $$(date +%s) - start )) || status=1; \
	exit $$status

# Fixed-seed mismatch samples
mismatch: deps model extract
	@start=$$(date +%s); status=0; \
	for case in $(MISMATCH_CASES); do \
	    bench=$${case%%:*}; corner=$${case#*:}; \
	    echo "== $$bench at $$corner, $(MISMATCH_SAMPLES) samples"; \
	    signoff sim $(OUTSIDE) $$bench --corner $$corner --samples $(MISMATCH_SAMPLES) \
	        -j $(JOBS) --out build/mismatch/$$bench || status=1; \
	done; \
	$(PYTHON) -m divotpa.crossings mismatch --config $(OUTSIDE) --build build/mismatch \
	    --cases "$(MISMATCH_CASES)" --samples $(MISMATCH_SAMPLES) \
	    --seconds $$(( $$(date +%s) - start )) || status=1; \
	exit $$status

# Gain and match with the neutralisers' junctions at their drawn values, beside the
# extracted ones that the sign-off simulates
JUNCTION_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold
junctions: deps model extract
	@start=$$(date +%s); status=0; \
	$(PYTHON) layout/drawn_junctions.py build/extracted/pa_core.merged.spice \
	    build/extracted/pa_core.drawn.spice || status=1; \
	signoff sim $(CONFIG) gain sparam --corner $(JUNCTION_CORNERS) -j $(JOBS) \
	    --out build/junctions/extracted || status=1; \
	signoff sim $(CONFIG) gain sparam --corner $(JUNCTION_CORNERS) -D core=drawn -j $(JOBS) \
	    --out build/junctions/drawn || status=1; \
	$(PYTHON) -m divotpa.crossings junctions --config $(CONFIG) --build build/junctions \
	    --corners $(JUNCTION_CORNERS) --seconds $$(( $$(date +%s) - start )) || status=1; \
	exit $$status

# Pair ratio over fixed-seed mismatch samples, recorded in doc/layout.rst
RATIO_CONFIG := crossings/pa_core-mismatch.toml
RATIO_SAMPLES := 30
ratio-mismatch: deps model extract
	@start=$$(date +%s); status=0; rm -rf build/ratio-mismatch; \
	signoff sim $(RATIO_CONFIG) core --corner tt --samples $(RATIO_SAMPLES) -j 2 \
	    --out build/ratio-mismatch || status=1; \
	$(PYTHON) -m divotpa.crossings ratio-mismatch --config $(RATIO_CONFIG) --build build/ratio-mismatch \
	    --corners tt --samples $(RATIO_SAMPLES) --page doc/layout.rst \
	    --seconds $$(( $$(date +%s) - start )) || status=1; \
	exit $$status

# Current density table of the drawn supply paths, recorded in doc/layout.rst
current-density: layout
	$(PYTHON) layout/current_density.py build/layout/current_density.rst doc/layout.rst

# Gate resistance of the pair, extracted against schematic (doc/layout.rst)
gate-resistance: extract
	signoff sim crossings/pa_core-gate.toml core_gate --corner tt --out build/gate/extracted
	signoff sim crossings/pa_core-gate.toml core_gate --corner tt --schematic --out build/gate/schematic

# Model AM-AM, AM-PM and wake-up at every corner, from a run of the model bench
model-records: deps model extract
	@status=0; \
	signoff sim $(CONFIG) model --corner $(RECORD_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/model || status=1; \
	$(PYTHON) -m divotpa.model records build/model || status=1; \
	exit $$status
