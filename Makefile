# hcg15t: build the library with `make`, test and sign it off with `make check`

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
PDK := sky130A

# the tests' Python: a virtual environment made from requirements.txt on the
# Python of $PYTHON_EXE, which has the klayout module, again whenever
# requirements.txt is newer than it
PYTHON_EXE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# cells of the library, as FAMILY_DRIVE
CELLS := inv_1 tap_1 buf_8 maj3_1 maj3_4 dlxtp_1

# drives drawn by the same procedure and checked as drawings only, until the
# characteriser covers them; limits_1 (two fingers at both finger limits) is
# a test table
DRIVES := inv_4 buf_2 maj3_8 limits_1

BUILD := build
DRIVE_BUILD := $(BUILD)/drives
CELL_NAMES := $(addprefix hcg_,$(CELLS))

# the drives are built in a folder of their own, beside a tap, so that the
# library's views stay exactly the listed cells
DRIVE_NAMES := $(addprefix hcg_,$(DRIVES) tap_1)

.PHONY: all cells views check test marker signoff drives drives-built picture characterise venv clean
.DELETE_ON_ERROR:

all: cells $(BUILD)/lef/hcg15t_site.lef characterise

cells: $(foreach c,$(CELL_NAMES),$(BUILD)/mag/$(c).mag)

drives-built: $(foreach c,$(DRIVE_NAMES),$(DRIVE_BUILD)/mag/$(c).mag)

GENERATOR := $(wildcard generator/*.tcl)

# a family with no table of its own is a test table in tests/cases/topology
family = $(firstword $(subst _, ,$(1)))
topology = $(if $(wildcard generator/topology/$(call family,$(1)).tcl),,HCG_TOPOLOGY=$(CURDIR)/tests/cases/topology/$(call family,$(1)).tcl)

# one Magic process for each cell, in its own run folder: $(call generate,CELL,BUILD)
define generate
	@mkdir -p $(2)/run/hcg_$(1)
	cd $(2)/run/hcg_$(1) && \
	  HCG_FAMILY=$(call family,$(1)) HCG_DRIVE=$(lastword $(subst _, ,$(1))) $(call topology,$(1)) \
	  HCG_BUILD=$(CURDIR)/$(2) $(MAGIC) $(CURDIR)/generator/build_cell.tcl > magic.log 2>&1 || \
	  { tail -20 magic.log; exit 1; }
	@grep -q "^hcg: built hcg_$(1)" $(2)/run/hcg_$(1)/magic.log
endef

$(BUILD)/mag/hcg_%.mag: $(GENERATOR) generator/topology/*.tcl
	$(call generate,$*,$(BUILD))

$(DRIVE_BUILD)/mag/hcg_%.mag: $(GENERATOR) generator/topology/*.tcl tests/cases/topology/*.tcl
	$(call generate,$*,$(DRIVE_BUILD))

$(BUILD)/lef/hcg15t_site.lef: $(GENERATOR)
	@mkdir -p $(BUILD)/lef
	tclsh generator/write_site.tcl $@

# copies the rebuilt views over the committed ones, after a change to the
# generator, a table or the characteriser
views: all
	@mkdir -p views/lib views/verilog views/datasheets
	@for c in $(CELL_NAMES); do \
	  cp $(BUILD)/mag/$$c.mag views/mag/; \
	  cp $(BUILD)/cdl/$$c.cdl views/cdl/; \
	  cp $(BUILD)/lef/$$c.lef views/lef/; \
	done
	cp $(VERILOG) views/verilog/
	cp $(BUILD)/lef/hcg15t_site.lef views/lef/
	cp $(LIBERTY) views/lib/
	cp $(DATASHEETS) views/datasheets/

# characterisation: the extraction that sign-off simulates, then one job (one
# ngspice session) for each cell and corner, then one Liberty for each corner
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80
LOGIC_CELLS := $(filter-out hcg_tap_1,$(CELL_NAMES))
CHARACTERISER := $(wildcard characterise/*.tcl) signoff/hcg.limits.toml
EXTRACTED := $(foreach c,$(LOGIC_CELLS),$(BUILD)/extracted/$(c).spice)
LIBERTY := $(foreach corner,$(CORNERS),$(BUILD)/lib/hcg15t__$(corner).lib)

VERILOG := $(foreach c,$(LOGIC_CELLS) hcg_tap_1,$(BUILD)/verilog/$(c).v)
DATASHEETS := $(foreach c,$(LOGIC_CELLS),$(BUILD)/datasheets/$(c).md)

# the latch's jobs take longest, so make starts them first
LATCH_RESULTS := $(foreach corner,$(CORNERS),$(BUILD)/char/$(corner)/hcg_dlxtp_1.tcl)

characterise: $(LATCH_RESULTS) $(LIBERTY) $(VERILOG) $(DATASHEETS)

.SECONDARY: $(foreach corner,$(CORNERS),$(foreach c,$(LOGIC_CELLS),$(BUILD)/char/$(corner)/$(c).tcl))

$(BUILD)/extracted/stamp: $(foreach c,$(CELL_NAMES),$(BUILD)/mag/$(c).mag)
	signoff extract signoff/hcg.toml $(LOGIC_CELLS) --out $(BUILD)/extract > /dev/null
	@touch $@

$(EXTRACTED): $(BUILD)/extracted/stamp

$(BUILD)/char/%/hcg_dlxtp_1.tcl: $(CHARACTERISER) $(BUILD)/extracted/stamp
	tclsh characterise/latch.tcl hcg_dlxtp_1 $* $(BUILD)/extracted/hcg_dlxtp_1.spice $@

$(BUILD)/char/%.tcl: $(CHARACTERISER) $(BUILD)/extracted/stamp
	tclsh characterise/job.tcl $(notdir $*) $(patsubst %/,%,$(dir $*)) $(BUILD)/extracted/$(notdir $*).spice $@

$(BUILD)/lib/hcg15t__%.lib: $(foreach c,$(LOGIC_CELLS),$(BUILD)/char/%/$(c).tcl)
	@mkdir -p $(BUILD)/lib
	tclsh characterise/liberty.tcl $* $@ $^

$(BUILD)/verilog/%.v: $(BUILD)/lib/hcg15t__tt_025C_1v80.lib characterise/views.tcl
	@mkdir -p $(BUILD)/verilog
	tclsh characterise/views.tcl verilog $* $< $@

$(BUILD)/datasheets/%.md: $(BUILD)/lib/hcg15t__tt_025C_1v80.lib $(BUILD)/lib/hcg15t__ss_100C_1v60.lib characterise/views.tcl
	@mkdir -p $(BUILD)/datasheets
	tclsh characterise/views.tcl datasheet $* $(word 1,$^) $(word 2,$^) $@

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# each step of `make check` prints its wall time
TIMED = @begin=$$(date +%s); $(1) || exit 1; echo "=== $(2): $$(( $$(date +%s) - begin )) s"

test: $(VENV)/ready
	$(call TIMED,$(PYTHON) -m pytest -q tests,pytest)

marker: all drives-built $(VENV)/ready
	$(call TIMED,$(PYTHON) checks/standardc.py $(BUILD)/gds/*.gds $(DRIVE_BUILD)/gds/*.gds && $(PYTHON) checks/implants.py $(BUILD)/gds/*.gds $(DRIVE_BUILD)/gds/*.gds,marker)

signoff: all
	$(call TIMED,signoff run signoff/hcg.toml,signoff)

DRAWN_CHECKS := drc,abutment,lvs,pex,lef,original

drives: all drives-built
	$(call TIMED,for c in $(DRIVES); do signoff run signoff/generate.toml --only $(DRAWN_CHECKS) -D cell=hcg_$$c || exit 1; done,drives)

check: test marker signoff drives

# hcg_inv_1 beside a tap for doc/template.rst, hcg_maj3_1 for doc/generator.rst
# and hcg_dlxtp_1, with its storage nodes labelled, for doc/latch.rst
picture: $(BUILD)/doc/hcg_inv_1_tap.png $(BUILD)/doc/hcg_maj3_1.png $(BUILD)/doc/hcg_dlxtp_1.png

$(BUILD)/doc/hcg_inv_1_tap.png: doc/picture.py cells $(VENV)/ready
	@mkdir -p $(BUILD)/doc
	$(PYTHON) doc/picture.py $(BUILD) $@ hcg_tap_1 hcg_inv_1

$(BUILD)/doc/hcg_maj3_1.png: doc/picture.py cells $(VENV)/ready
	@mkdir -p $(BUILD)/doc
	$(PYTHON) doc/picture.py $(BUILD) $@ hcg_maj3_1

$(BUILD)/doc/hcg_dlxtp_1.png: doc/picture.py cells $(VENV)/ready
	@mkdir -p $(BUILD)/doc
	$(PYTHON) doc/picture.py $(BUILD) $@ hcg_dlxtp_1

clean:
	rm -rf $(BUILD)
