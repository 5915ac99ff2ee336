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

.PHONY: all cells views check test marker signoff drives drives-built picture characterise profile-characterise venv clean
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
CHARACTERISER := $(filter-out characterise/profile.tcl,$(wildcard characterise/*.tcl)) signoff/hcg.limits.toml
EXTRACTED := $(foreach c,$(LOGIC_CELLS),$(BUILD)/extracted/$(c).spice)
LIBERTY := $(foreach corner,$(CORNERS),$(BUILD)/lib/hcg15t__$(corner).lib)

VERILOG := $(foreach c,$(LOGIC_CELLS) hcg_tap_1,$(BUILD)/verilog/$(c).v)
DATASHEETS := $(foreach c,$(LOGIC_CELLS),$(BUILD)/datasheets/$(c).md)

# The latch's job at each corner runs as parts, each a process with its own
# run folder, merged into one result. make starts the jobs longest first,
# so that the short ones fill the cores at the end.
LATCH_PARTS := arcs rise fall
LATCH_RESULTS := $(foreach corner,$(CORNERS),$(BUILD)/char/$(corner)/hcg_dlxtp_1.tcl)
latch_part = $(BUILD)/char/$(1)/hcg_dlxtp_1.$(2)/part.tcl
logic_job = $(BUILD)/char/$(1)/$(2).tcl
JOBS_BY_LENGTH := \
  $(foreach corner,$(CORNERS),$(call latch_part,$(corner),arcs)) \
  $(foreach corner,$(CORNERS),$(call latch_part,$(corner),fall) $(call latch_part,$(corner),rise)) \
  $(foreach corner,$(CORNERS),$(call logic_job,$(corner),hcg_maj3_4) $(call logic_job,$(corner),hcg_maj3_1)) \
  $(foreach corner,$(CORNERS),$(call logic_job,$(corner),hcg_buf_8) $(call logic_job,$(corner),hcg_inv_1))

characterise: $(JOBS_BY_LENGTH) $(LATCH_RESULTS) $(LIBERTY) $(VERILOG) $(DATASHEETS)

# Every result is kept, and none is intermediate: make -j defers an
# intermediate target to the rule that needs it, out of the order above.
.NOTINTERMEDIATE: $(foreach corner,$(CORNERS),$(foreach c,$(LOGIC_CELLS),$(call logic_job,$(corner),$(c))) \
  $(foreach part,$(LATCH_PARTS),$(call latch_part,$(corner),$(part))))

$(BUILD)/extracted/stamp: $(foreach c,$(CELL_NAMES),$(BUILD)/mag/$(c).mag)
	signoff extract signoff/hcg.toml $(LOGIC_CELLS) --out $(BUILD)/extract > /dev/null
	@touch $@

$(EXTRACTED): $(BUILD)/extracted/stamp

$(BUILD)/char/%/hcg_dlxtp_1.tcl: $(foreach part,$(LATCH_PARTS),$(BUILD)/char/%/hcg_dlxtp_1.$(part)/part.tcl)
	tclsh characterise/latch.tcl merge $@ $^

define latch_part_rule
$(BUILD)/char/%/hcg_dlxtp_1.$(1)/part.tcl: $(CHARACTERISER) $(BUILD)/extracted/stamp
	tclsh characterise/latch.tcl hcg_dlxtp_1 $$* $(BUILD)/extracted/hcg_dlxtp_1.spice $$@ $(1)
endef
$(foreach part,$(LATCH_PARTS),$(eval $(call latch_part_rule,$(part))))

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

# The characterisation's profile: one latch job and one MAJ3 job at tt, each
# in one process, on the library's extraction and on an RC extraction
# (signoff/hcg_rc.toml), then the RC runs' figures against the C runs'. A
# benchmark for doc/budget.rst, run by hand; no test times it.
PROFILE := $(BUILD)/profile/now
PROFILE_CELLS := hcg_dlxtp_1 hcg_maj3_1
profile_kind = $(if $(filter hcg_dlxtp_1,$(1)),latch,cell)

profile-characterise: $(foreach x,c rc,$(foreach c,$(PROFILE_CELLS),$(PROFILE)/$(x)/$(c)/result.tcl))
	@for x in c rc; do for c in $(PROFILE_CELLS); do echo; cat $(PROFILE)/$$x/$$c/result.profile; done; done
	@for c in $(PROFILE_CELLS); do echo; echo "$$c at tt, the RC extraction's figures less the C extraction's"; \
	  tclsh characterise/profile.tcl compare $(PROFILE)/c/$$c/result.tcl $(PROFILE)/rc/$$c/result.tcl || exit 1; done

$(PROFILE)/rc/extracted/stamp: $(foreach c,$(CELL_NAMES),$(BUILD)/mag/$(c).mag) signoff/hcg_rc.toml
	signoff extract signoff/hcg_rc.toml $(PROFILE_CELLS) --out $(PROFILE)/rc/extract --to $(PROFILE)/rc/extracted > /dev/null
	@touch $@

$(PROFILE)/c/%/result.tcl: $(CHARACTERISER) characterise/profile.tcl $(BUILD)/extracted/stamp
	tclsh characterise/profile.tcl $(call profile_kind,$*) $* tt_025C_1v80 $(BUILD)/extracted/$*.spice $@ > /dev/null

$(PROFILE)/rc/%/result.tcl: $(CHARACTERISER) characterise/profile.tcl $(PROFILE)/rc/extracted/stamp
	tclsh characterise/profile.tcl $(call profile_kind,$*) $* tt_025C_1v80 $(PROFILE)/rc/extracted/$*.spice $@ > /dev/null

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
