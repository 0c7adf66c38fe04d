# ======================================================================
# Makefile
# Tool build, cell views, tests and sign-off
# ======================================================================

# ---- Settings --------------------------------------------------------------

CELLS       := dcs_tap_1 dcs_inv_1 dcs_cdcal_buf_1
CASES       := dcs_case_minimum dcs_case_trial dcs_case_poly4 dcs_case_licon_poly4 \
               dcs_case_met1_inner dcs_case_met1_edge \
               dcs_case_spread_09 dcs_case_spread_12 dcs_case_spread_13 \
               dcs_case_spread_14 dcs_case_spread_16 \
               dcs_case_bridge dcs_case_unique dcs_case_majority dcs_case_buf_two \
               dcs_case_nand2_wide \
               dcs_case_nand3 dcs_case_nor3 dcs_case_aoi21 dcs_case_oai21 \
               dcs_case_aoi22 dcs_case_xor2

BUILD       := build
CMAKE_DIR   := $(BUILD)/cmake
VENV        := $(BUILD)/venv
VENV_PYTHON := $(VENV)/bin/python
VENV_STAMP  := $(VENV)/requirements.installed
TOOL        := $(CMAKE_DIR)/decalsize
CONFIG      := signoff/decalsize.toml
CASE_CONFIG := signoff/cases.toml
CASE_DIR    := $(BUILD)/cases

PYTHON      ?= python3
JOBS        ?= $(shell nproc)

MAGS        := $(CELLS:%=$(BUILD)/layout/%.mag)
LEFS        := $(CELLS:%=$(BUILD)/lef/%.lef)
CASE_MAGS   := $(CASES:%=$(CASE_DIR)/layout/%.mag)
CASE_LEFS   := $(CASES:%=$(CASE_DIR)/lef/%.lef)

BLOCK_DIR   := $(BUILD)/block
BLOCK_TOP   := dcs_block
BLOCK_PORTS := d pc pcbar q VPWR VGND
BLOCK_GDS   := $(BLOCK_DIR)/$(BLOCK_TOP).gds
BLOCK_SPICE := $(BLOCK_DIR)/$(BLOCK_TOP).spice
BLOCK_LOAD  := $(BLOCK_DIR)/load.spice
BLOCK_NETS  := $(BLOCK_DIR)/stage_nets.spice
GDS_DIR     := $(BUILD)/gds
CELL_GDS    := $(CELLS:%=$(GDS_DIR)/%.gds)
TECH_LEF    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
MAGIC_RC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY  ?= $(PYTHON_EXE)

SIZE_CELL   := dcs_cdcal_buf_1
SIZE_DIR    := $(BUILD)/size
SIZE_CI_DIR := $(BUILD)/size-ci
EVALUATIONS ?= 40
# The start's head has three fingers
SIZE_FLAGS  := --most-fingers 3

.PHONY: all test signoff cases clean venv block picture datasheet-picture size size-ci FORCE
.DELETE_ON_ERROR:

# ---- Targets ---------------------------------------------------------------

all: $(MAGS) $(LEFS)

# Cases labelled miss are listed misses (reports/layout.md sections 6 and 7).
# They run and print their verdict, and their failure does not fail the
# run; every other case must pass.
test: all
	ctest --test-dir $(CMAKE_DIR) --output-on-failure --no-tests=error -j $(JOBS) -LE miss
	ctest --test-dir $(CMAKE_DIR) --output-on-failure --no-tests=ignore -j $(JOBS) -L miss || \
	    echo "make test: a listed miss failed, as reports/layout.md section 6 lists" >&2
	if [ -n "$$(find tests -name 'test_*.py' -print 2>/dev/null)" ]; then \
	    $(PYTHON) -m unittest discover -s tests -p 'test_*.py'; \
	fi

block: all $(BLOCK_GDS) $(BLOCK_SPICE) $(BLOCK_LOAD) $(BLOCK_NETS)

# The picture in doc/block.md, made again when the block changes
picture: $(BLOCK_GDS) block/picture.py
	$(KLAYOUT_PY) block/picture.py $(BLOCK_GDS) doc/block.png

# The layout picture of doc/datasheets, from the GDS that signoff extract
# writes of the generated view
datasheet-picture: all block/picture.py
	signoff extract $(CONFIG) $(SIZE_CELL)
	mkdir -p doc/datasheets
	$(KLAYOUT_PY) block/picture.py $(BUILD)/extracted/$(SIZE_CELL).gds doc/datasheets/$(SIZE_CELL).png $(SIZE_CELL)

signoff: all
	signoff run $(CONFIG)

# The sizing run of reports/size-dcs_cdcal_buf_1.md, and the short one of CI.
# Both write under build/ only.
size: all
	$(TOOL) size $(SIZE_CELL) $(SIZE_FLAGS) --out $(SIZE_DIR) --evaluations $(EVALUATIONS)

size-ci: all
	$(TOOL) size $(SIZE_CELL) $(SIZE_FLAGS) --out $(SIZE_CI_DIR) --evaluations 2

# A case whose views fail to generate is left without them, and signoff
# judges it missing, so that every other case is still judged
cases: all
	$(MAKE) --keep-going $(CASE_MAGS) $(CASE_LEFS) || \
	    echo "make cases: some case views were not generated; signoff judges them missing" >&2
	signoff run $(CASE_CONFIG) --only drc,lvs

clean:
	rm -rf $(BUILD)

venv: $(VENV_STAMP)

# ---- Python environment ----------------------------------------------------

$(VENV_STAMP): requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --disable-pip-version-check -r requirements.txt
	touch $@

# ---- Tool ------------------------------------------------------------------

# Pass the interpreter as an absolute path. FindPython ignores a relative
# one and silently takes the first python3 on PATH instead.
$(CMAKE_DIR)/CMakeCache.txt: CMakeLists.txt $(VENV_STAMP)
	cmake -S . -B $(CMAKE_DIR) -DPython3_EXECUTABLE=$(abspath $(VENV_PYTHON))

# Clear MAKEFLAGS for the inner build so that it keeps its own job count.
# Under the parent's jobserver it would run one job when make has no -j.
$(TOOL): $(CMAKE_DIR)/CMakeCache.txt FORCE
	MAKEFLAGS= cmake --build $(CMAKE_DIR) --parallel $(JOBS)

FORCE:

# ---- Cell views ------------------------------------------------------------

$(BUILD)/layout/%.mag $(BUILD)/lef/%.lef: cells/%.cdl $(TOOL) | $(BUILD)/layout $(BUILD)/lef
	$(TOOL) layout $*

$(BUILD)/layout $(BUILD)/lef:
	mkdir -p $@

# ---- Layout test cases -----------------------------------------------------

# Remove the old views first, so that a failed run leaves none to judge
$(CASE_DIR)/layout/%.mag $(CASE_DIR)/lef/%.lef: tests/cases/%.cdl $(TOOL)
	rm -f $(CASE_DIR)/layout/$*.mag $(CASE_DIR)/lef/$*.lef
	$(TOOL) layout $* --cells tests/cases --out $(CASE_DIR)

# ---- Routed block ----------------------------------------------------------

$(GDS_DIR)/%.gds: $(BUILD)/layout/%.mag block/cell_gds.tcl
	DCS_CELLS="$*" DCS_LAYOUT_DIR=$(BUILD)/layout DCS_GDS_DIR=$(GDS_DIR) \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) block/cell_gds.tcl

$(BLOCK_DIR)/$(BLOCK_TOP).def $(BLOCK_DIR)/$(BLOCK_TOP).odb &: block/flow.tcl block/$(BLOCK_TOP).v $(LEFS)
	mkdir -p $(BLOCK_DIR)
	DCS_LEF_DIR=$(BUILD)/lef DCS_OUT_DIR=$(BLOCK_DIR) \
	    openroad -exit -no_init -log $(BLOCK_DIR)/flow.log block/flow.tcl

$(BLOCK_GDS): $(BLOCK_DIR)/$(BLOCK_TOP).def $(CELL_GDS) block/merge_gds.py
	$(KLAYOUT_PY) block/merge_gds.py --def $(BLOCK_DIR)/$(BLOCK_TOP).def \
	    --lef $(TECH_LEF) $(BUILD)/lef/dcs_site.lef $(LEFS) \
	    --gds $(CELL_GDS) --top $(BLOCK_TOP) --out $@ \
	    --pins $(BLOCK_PORTS)

# Magic runs in a work folder of its own, which takes its .ext files
$(BLOCK_SPICE): $(BLOCK_GDS) block/extract.tcl
	rm -rf $(BLOCK_DIR)/extract
	mkdir -p $(BLOCK_DIR)/extract
	cd $(BLOCK_DIR)/extract && \
	    EXTRACT_GDS=$(abspath $(BLOCK_GDS)) EXTRACT_TOP=$(BLOCK_TOP) \
	    EXTRACT_PORTS="$(BLOCK_PORTS)" EXTRACT_SPICE=$(abspath $(BLOCK_SPICE)) \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath block/extract.tcl) \
	    > extract.log 2>&1 || { tail -n 5 extract.log >&2; exit 1; }

# Greatest CDCAL output load of the block, for benches/cdcal_load.sp, and
# the extracted names of the stage outputs, for benches/block_function.sp
$(BLOCK_LOAD) $(BLOCK_NETS) &: $(BLOCK_SPICE) block/$(BLOCK_TOP).v block/load.py
	$(PYTHON) block/load.py --netlist $(BLOCK_SPICE) --verilog block/$(BLOCK_TOP).v \
	    --out $(BLOCK_LOAD) --nets $(BLOCK_NETS)
