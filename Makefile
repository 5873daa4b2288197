COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/letvo_cal_cosim.so
COSIM_SOURCES := rtl/letvo_cal_cosim.v rtl/letvo_cal.sv
SEARCH_DIR := build/search
SEARCH_LIB := $(SEARCH_DIR)/offset_search_cosim.so
SEARCH_SOURCES := benches/offset_search_cosim.v benches/offset_search.sv

.PHONY: cosim search clean

cosim: $(COSIM_LIB)

search: $(SEARCH_LIB)

# vlnggen names the library after the first .v file and builds in the current
# folder. It exits with status 0 even when Verilator fails, so the library is
# removed first and checked after.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(addprefix ../../,$(COSIM_SOURCES))
	test -f $@

# The calibration bench loads this library beside the logic's, and d_cosim
# opens both with RTLD_GLOBAL. Both hold a Verilator model named Vlng, so the
# search is relinked to export Cosim_setup alone and to bind to its own code;
# otherwise one model runs the other's code without any error.
SEARCH_OBJECTS := $(addprefix offset_search_cosim_obj_dir/,verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a)

$(SEARCH_LIB): $(SEARCH_SOURCES)
	rm -rf $(SEARCH_DIR)
	mkdir -p $(SEARCH_DIR)
	cd $(SEARCH_DIR) && ngspice vlnggen $(addprefix ../../,$(SEARCH_SOURCES))
	test -f $@
	printf '{\n  global: Cosim_setup;\n  local: *;\n};\n' > $(SEARCH_DIR)/exports.map
	cd $(SEARCH_DIR) && g++ --shared -Wl,-Bsymbolic -Wl,--version-script=exports.map \
		$(SEARCH_OBJECTS) -pthread -lpthread -o offset_search_cosim.so
	test "$$(nm -D --defined-only $@ | awk '{print $$3}')" = Cosim_setup

clean:
	rm -rf build

.PHONY: setup build column test flow

PYTHON ?= python3
PYTHON_PACKAGES := numpy scipy pytest spicelib matplotlib

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)

build: cosim search
	$(PYTHON) benches/column_stimulus.py

column: setup build layout flow
	signoff sim signoff/letvo.toml column --corner tt

# The column's sign-off takes most of the run, so it starts first and the tests and the drawn blocks' sign-off run
# beside it. Its report is printed last, and the target fails if any part does.
COLUMN_LOG := build/signoff/letvo.log
COLUMN_STATUS := build/signoff/letvo.status

# The co-simulation libraries, the drawn blocks and the flow do not depend on each other, so they are built side by side.
test: setup
	@$(MAKE) --no-print-directory -j4 build layout flow
	@mkdir -p build/signoff
	@rm -f $(COLUMN_LOG) $(COLUMN_STATUS)
	@( signoff run signoff/letvo.toml > $(COLUMN_LOG) 2>&1; echo $$? > $(COLUMN_STATUS) ) & \
	failed=0; \
	$(PYTHON) -m pytest -q tests || failed=1; \
	$(MAKE) kit-rules || failed=1; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending || failed=1; \
	signoff run signoff/sense_amp.toml || failed=1; \
	signoff run signoff/precharge.toml || failed=1; \
	wait; \
	echo "signoff run signoff/letvo.toml"; \
	cat $(COLUMN_LOG); \
	test "$$(cat $(COLUMN_STATUS))" = 0 && test $$failed = 0

.PHONY: layout

# the calibration logic through the kit's OpenROAD flow, with its power reports, in build/flow
FLOW_REPORT := build/flow/power_typ.rpt

flow: $(FLOW_REPORT)

# The kit's flow is a make of its own that fails in parallel, so it does not join this make's job server.
$(FLOW_REPORT): rtl/letvo_cal.sv $(wildcard flow/*) letvo/flow.py
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(PYTHON) -m letvo.flow run

# the drawn core, from the kit's PCells and cells; the GDS stays in build/
# The kit's PCell library writes its preprocessed modules into the temporary folder under fixed names and deletes
# them, so two KLayout runs at once (signoff's fault builds) can remove each other's files; each run gets its own.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
klayout = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) $(1); status=$$?; rm -rf $$tmp; exit $$status
GDS := build/gds/sense_amp.gds build/gds/precharge.gds

# Magic lumps a shared diffusion on one finger and PSP subtracts every finger's gate edge from its perimeter, so
# the benches simulate Magic's netlist with its parallel fingers merged into one device of ng fingers
EXTRACTED := build/extracted/sense_amp_merged.spice

layout: $(GDS) $(EXTRACTED)

build/magic/sense_amp.spice: build/gds/sense_amp.gds spice/sense_amp.spice
	signoff extract -D extracted= --to build/magic signoff/sense_amp.toml sense_amp

build/extracted/sense_amp_merged.spice: build/magic/sense_amp.spice layout/merge_fingers.py
	mkdir -p build/extracted
	$(PYTHON) layout/merge_fingers.py $< $@

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	rm -f $@
	$(call klayout,-r $< -rd out=$@)
	test -f $@

.PHONY: layout-plots

# pictures of the drawn blocks in doc/, generated from build/gds and committed
LAYOUT_PLOTS := doc/precharge_layout.png doc/sense_amp_layout.png

layout-plots: $(LAYOUT_PLOTS)

doc/%_layout.png: build/gds/%.gds layout/render.py
	$(call klayout,-r layout/render.py -rd gds=$< -rd png=$@)
	test -f $@

.PHONY: plots

# the datasheet's figures, from the last whole signoff run
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/letvo

.PHONY: crossings

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI;
# it rewrites the results table in doc/crossings.rst
crossings: setup build layout
	$(PYTHON) -m letvo.crossings

.PHONY: kit-rules

# LU.b and wide-line spacing, which the sign-off's DRC run does not judge
PYTHON_EXE ?= /opt/eda/bin/python3

kit-rules: $(GDS)
	@status=0; for gds in $(GDS); do \
		echo "$$gds"; $(PYTHON_EXE) layout/kit_rules.py $$gds || status=1; \
	done; exit $$status
