# ----------------------------------------------------------------------------
# Makefile  sneakpulse top level
# ----------------------------------------------------------------------------
CORNER     ?= tt
CELLS      ?= dfxtp_4 dfxtp_1
JOBS       ?= $(shell nproc)
KIND       ?= extracted
CELL_DIR   ?= cells

BUILD      := build
CMAKE_DIR  := $(BUILD)/cmake
SNEAKPULSE := $(CMAKE_DIR)/sneakpulse
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT ?= /opt/pdk

.PHONY: deps build check lib sample unseen netlists results liberty clean

# ----------------------------------------------------------------------------
# Tools and build
# ----------------------------------------------------------------------------
deps:
	bash tools/install-deps.sh

build: deps
	mkdir -p $(BUILD)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=RelWithDebInfo > $(BUILD)/cmake.out 2>&1 \
	  || { cat $(BUILD)/cmake.out; exit 1; }
	cmake --build $(CMAKE_DIR) -j $(JOBS)

# CHECK_EXCLUDE is a ctest -E pattern of tests to skip. JOBS is passed on to
# the fresh-clone test, whose own make runs use it.
CHECK_EXCLUDE ?=

check: build
	cd $(CMAKE_DIR) && JOBS=$(JOBS) ctest --output-on-failure -j $(JOBS) \
	  $(if $(CHECK_EXCLUDE),-E '$(CHECK_EXCLUDE)')

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
netlists: $(CELLS:%=$(BUILD)/netlist/extracted/%.spice) $(CELLS:%=$(BUILD)/netlist/plain/%.spice)

$(BUILD)/netlist/extracted/%.spice: extract/cell.tcl extract/cell.sh
	bash extract/cell.sh $* $@

$(BUILD)/netlist/plain/%.spice: extract/plain.tcl flow/corners.tcl
	tclsh extract/plain.tcl $* $@

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------
$(BUILD)/jobs/$(CORNER)-$(KIND).mk: build FORCE
	$(SNEAKPULSE) flow/jobs.tcl -corner $(CORNER) -kind $(KIND) -cells "$(CELLS)" \
	  -cell_dir $(CELL_DIR) $(if $(JOB_KINDS),-jobs "$(JOB_KINDS)") -out $@

results: $(BUILD)/jobs/$(CORNER)-$(KIND).mk netlists
	$(MAKE) -f $< -j $(JOBS) all

liberty: results
	$(SNEAKPULSE) flow/write_liberty.tcl -corner $(CORNER) -kind $(KIND) -cells "$(CELLS)" \
	  -cell_dir $(CELL_DIR) -out $(BUILD)/liberty/$(KIND)/$(CORNER)

# Whole library of the extracted cells, installed as the committed product.
# Only the cells of cells/ are installed, and those of another CELL_DIR stay
# under build/. A cell is removed only when the run listed it as left out. A
# cell neither written nor listed stops the install, so that no committed
# file is lost.
LIB_INSTALL := $(filter $(abspath $(CELL_DIR)),$(CURDIR)/cells)

# The install folder is checked when make reads this file, so that a folder
# that cannot be written stops make lib before any netlist or job.
ifneq ($(and $(filter lib,$(MAKECMDGOALS)),$(LIB_INSTALL)),)
LIB_FOLDER := $(shell bash tools/writable_folder.sh liberty/$(CORNER) 2>&1)
ifneq ($(LIB_FOLDER),ok)
$(error lib: $(LIB_FOLDER))
endif
endif

lib: liberty
ifeq ($(LIB_INSTALL),)
	@echo "lib: cells from $(CELL_DIR) are not installed, the files stay in $(BUILD)/liberty/$(KIND)/$(CORNER)"
else
	mkdir -p liberty/$(CORNER)
	@written=$(BUILD)/liberty/$(KIND)/$(CORNER); \
	for cell in $(CELLS); do \
	  if [ -f $$written/$$cell.lib ]; then \
	    cp $$written/$$cell.lib liberty/$(CORNER)/$$cell.lib.tmp \
	      && mv liberty/$(CORNER)/$$cell.lib.tmp liberty/$(CORNER)/$$cell.lib \
	      && echo "installed liberty/$(CORNER)/$$cell.lib"; \
	  elif grep -q "^$$cell " $$written/left_out.txt 2> /dev/null; then \
	    rm -f liberty/$(CORNER)/$$cell.lib; echo "left out: $$cell"; \
	  else \
	    echo "lib: $$cell has no $$written/$$cell.lib and is not in $$written/left_out.txt" >&2; \
	    exit 1; \
	  fi || exit 1; \
	done
endif

# Every setup, hold and pulse-width table of the Liberty files in LIBERTY_DIR
# simulated afresh at its unseen points, one job a table. Without CELLS on the command
# line the cells are those whose files the folder holds.
LIBERTY_DIR  ?= liberty/$(CORNER)
UNSEEN_CELLS  = $(if $(filter file,$(origin CELLS)),$(sort $(basename $(notdir \
                $(wildcard $(LIBERTY_DIR)/*.lib)))),$(CELLS))
UNSEEN_DIR    = $(BUILD)/unseen/$(KIND)-$(CORNER)/$(subst /,_,$(patsubst %/,%,$(LIBERTY_DIR)))
UNSEEN_FLAGS  = -corner $(CORNER) -kind $(KIND) -cells "$(UNSEEN_CELLS)" -liberty $(LIBERTY_DIR) \
                -results $(UNSEEN_DIR) -cell_dir $(CELL_DIR) $(if $(JOB_KINDS),-jobs "$(JOB_KINDS)")

unseen: build $(UNSEEN_CELLS:%=$(BUILD)/netlist/$(KIND)/%.spice)
	$(SNEAKPULSE) flow/unseen_jobs.tcl $(UNSEEN_FLAGS) -out $(UNSEEN_DIR).mk
	$(MAKE) -f $(UNSEEN_DIR).mk -j $(JOBS) all
	$(SNEAKPULSE) flow/check_unseen.tcl $(UNSEEN_FLAGS)

# CI sample: every job of dfxtp_4, rebuilt under build/
sample:
	$(MAKE) liberty CELLS=dfxtp_4

clean:
	rm -rf $(BUILD)

FORCE:

# ----------------------------------------------------------------------------
# Plain library and reports
# ----------------------------------------------------------------------------
.PHONY: plain extraction-report article-comparison

# The kit's own SPICE, characterised and judged by signoff/plain.toml at tt.
# CI does not run it.
plain:
	$(MAKE) liberty KIND=plain CORNER=tt
	bash tools/plain_signoff.sh "$(CELLS)"

# Both netlists at the same points, from the results of the two kinds
extraction-report:
	$(MAKE) results KIND=plain CORNER=tt
	$(MAKE) results KIND=extracted CORNER=tt
	$(SNEAKPULSE) flow/extraction_report.tcl -cells "$(CELLS)" -command "make extraction-report" \
	  -commit "$$(git describe --always --dirty --abbrev=7)" -out doc/extraction_change.rst

# The article's dfxtp_1 setup beside the kit's and the committed library's
article-comparison: build
	$(SNEAKPULSE) flow/article_comparison.tcl -lib liberty/tt/dfxtp_1.lib \
	  -commit "$$(git log -1 --format=%h -- liberty/tt/dfxtp_1.lib)$$(git diff --quiet HEAD -- liberty/tt/dfxtp_1.lib || echo ' with uncommitted changes')" \
	  -out doc/article_comparison.rst

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------
.PHONY: nets

FLOW_HOME    ?= /opt/orfs/flow
NETS_WORK    := $(BUILD)/nets
NETS_RESULTS := $(NETS_WORK)/results/sky130hd/block/base
NETS_INPUTS  := Makefile nets/block.v nets/config.mk nets/constraint.sdc nets/io.tcl \
                nets/keep.tcl nets/fastroute.tcl nets/pairs.tcl nets/pairs.txt
NETS_SOURCE   = $(shell git rev-parse --short=7 HEAD)$(shell git diff --quiet HEAD -- \
                $(NETS_INPUTS) || echo " with uncommitted changes")

# Places and routes nets/block.v afresh, installs the routed DEF, netlist and
# OpenRCX SPEF under nets/ and checks the chosen nets in them. The flow's make
# is given an empty MAKEFLAGS so that no variable set on this command line
# reaches it. CI does not run it.
nets:
	rm -rf $(NETS_WORK)
	MAKEFLAGS= $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/nets/config.mk \
	  WORK_HOME=$(CURDIR)/$(NETS_WORK) finish
	{ echo "# generated by make nets (OpenROAD-flow-scripts, nets/config.mk); do not edit"; \
	  echo "# sources at $(NETS_SOURCE), OpenROAD $$(openroad -version | tr -d " ")"; \
	  cat $(NETS_RESULTS)/6_final.def; } > nets/block.def
	{ echo "// generated by make nets (OpenROAD-flow-scripts, nets/config.mk); do not edit"; \
	  echo "// sources at $(NETS_SOURCE)"; \
	  cat $(NETS_RESULTS)/6_final.v; } > nets/block_routed.v
	{ echo "// generated by make nets (OpenROAD-flow-scripts OpenRCX, nets/config.mk); do not edit"; \
	  echo "// sources at $(NETS_SOURCE)"; \
	  cat $(NETS_RESULTS)/6_final.spef; } > nets/block_openrcx.spef
	python3 nets/check_nets.py nets/pairs.txt nets/block.def --spef nets/block_openrcx.spef \
	  > $(NETS_WORK)/check.txt; status=$$?; cat $(NETS_WORK)/check.txt; exit $$status

# ----------------------------------------------------------------------------
# RC nets
# ----------------------------------------------------------------------------
.PHONY: extract-nets rcnets rcnets-reference

# Magic's two passes over the victim and aggressor nets of nets/pairs.txt
# (victim in the first column, aggressor in the third) and the nets of
# nets/branched.txt, into build/rcnets/block
NETS_DEF   ?= nets/block.def
NETS_PAIRS ?= nets/pairs.txt
NETS_BRANCHED ?= nets/branched.txt

extract-nets:
	@for list in $(NETS_PAIRS) $(NETS_BRANCHED); do \
	  test -f $$list || { echo "extract-nets: no $$list" >&2; exit 1; }; done
	mkdir -p $(BUILD)/rcnets
	{ awk '!/^#/ && NF == 4 { print $$1; print $$3 }' $(NETS_PAIRS); \
	  awk '!/^#/ && NF == 1' $(NETS_BRANCHED); } > $(BUILD)/rcnets/chosen.txt
	bash extract/nets.sh $(NETS_DEF) $(BUILD)/rcnets/chosen.txt $(BUILD)/rcnets/block

# The routed block's chosen nets extracted afresh, read, checked, written as
# SPEF, held to the committed SPEF and read by OpenSTA with the routed netlist
rcnets: build extract-nets
	SNEAKPULSE=$(SNEAKPULSE) bash tools/block_nets.sh

# The committed tests/cases/nets/block.spef made again by the same steps,
# every check of rcnets passed but the comparison with it
rcnets-reference: build extract-nets
	SNEAKPULSE=$(SNEAKPULSE) bash tools/block_nets.sh --reference

# ----------------------------------------------------------------------------
# OpenRCX report
# ----------------------------------------------------------------------------
.PHONY: openrcx

# OpenRCX's extractions of the routed block into build/openrcx, with the
# flow's rules and the kit's Calibre rules, and their report beside Magic's
# SPEF in the last section of doc/openrcx.rst. The committed SPEF names its
# view in its comment lines; MAGIC_VIEW is for a SPEF that does not. CI does
# not run it.
MAGIC_VIEW ?=

openrcx:
	MAGIC_VIEW=$(MAGIC_VIEW) bash tools/openrcx.sh
