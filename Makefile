# hoard-bias flows. Targets name artefacts; `make` builds every block's views.
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
# The virtual environment that `bash .ci/setup` makes: every python3 in a recipe, and in the post scripts that
# signoff starts from here, is .venv's. Without it, the targets that run the package stop with one line.
VENV := $(CURDIR)/.venv
ifneq ($(wildcard $(VENV)/bin/python3),)
export VIRTUAL_ENV := $(VENV)
ifeq ($(filter $(VENV)/bin,$(subst :, ,$(PATH))),)
export PATH := $(VENV)/bin:$(PATH)
endif
endif
.DEFAULT_GOAL := all
# (the sizing rule's outputs, SIZE_OUT below, are named here as they are not yet defined)
test signoff-si_cell gmid gmid-ci perf-gmid estimates datasheet mc mc-report: | $(VENV)/bin/python3
build/si_cell.sch build/si_cell.spice build/si_cell.yaml build/si_cell.estimates.json: | $(VENV)/bin/python3
$(VENV)/bin/python3:
	$(error no virtual environment $(VENV): run `bash .ci/setup` first)
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all si_cell signoff-si_cell test prelayout gmid gmid-ci perf-gmid
all: si_cell

si_cell: build/si_cell.spice build/gds/si_cell.gds

# --- sizing (hoard-bias size si-cell): the sized schematic, its netlist, the CACE datasheet and the hand
# estimates, from the template schematic and the gm/ID tables (the command runs `hoard-bias gmid` first when the
# full tables at -40, 27 and 85 C are missing). xschem netlists the sized schematic as design review DR7 says
# (top cell as .subckt, private HOME, clean log, no sch_path line: hoard_bias/xschem.py), so the same bytes
# come from any folder and from an empty HOME. The command writes all four files or none. The four are made
# again when the tables change (build/gmid/*.csv, once they exist).
SIZE_SI_CELL := python3 -m hoard_bias size si-cell --range 10u --clock 1M --settle 0.1%
SIZE_OUT := build/si_cell.sch build/si_cell.spice build/si_cell.yaml build/si_cell.estimates.json
$(SIZE_OUT) &: blocks/si_cell/template/si_cell.sch signoff/si_cell.limits.toml $(wildcard hoard_bias/*.py) $(wildcard build/gmid/*.csv)
	$(SIZE_SI_CELL) --out build
# The committed schematic and netlist are what the tool makes: `make netlist` renews them; signoff's [[rebuilt]]
# holds them equal to build/si_cell.sch and build/si_cell.spice, which every CI run rebuilds. No file rule
# writes the committed copies, so a build never silently replaces them.
.PHONY: netlist
netlist: build/si_cell.sch build/si_cell.spice
	cp build/si_cell.sch blocks/si_cell/si_cell.sch
	cp build/si_cell.spice blocks/si_cell/si_cell.spice

# --- hand estimates against ngspice: the sign-off run's figures (build/signoff/si_cell) and operating points
# of the sized netlist. `make estimates RUN_COMMIT=abc1234` names the commit of the sign-off run.
.PHONY: estimates
estimates: build/si_cell.estimates.json
	RUN_COMMIT=$(RUN_COMMIT) sh blocks/si_cell/estimates_md.sh > docs/si_cell/estimates.md.tmp && mv docs/si_cell/estimates.md.tmp docs/si_cell/estimates.md

# --- layout (klayout.db) -- rule owned by the layout work
# The kit's PCell library writes a preprocessed module under a fixed name in the temporary folder
# ($TMPDIR/via_stack_code_pre.py) each time it loads, and deletes it; two KLayout runs at once (signoff
# builds its faults' layouts side by side) then read each other's half-written or deleted file. Each
# run gets its own TMPDIR.
KLAYOUT_RUN = t=$$(mktemp -d) && trap 'rm -rf "$$t"' EXIT && TMPDIR="$$t" klayout -zz -r
build/gds/si_cell.gds: blocks/si_cell/layout.py blocks/si_cell/si_cell.spice
	mkdir -p build/gds
	$(KLAYOUT_RUN) blocks/si_cell/layout.py -rd out=$@
docs/si_cell/layout.png: blocks/si_cell/layout_png.py build/gds/si_cell.gds
	mkdir -p docs/si_cell
	$(KLAYOUT_RUN) blocks/si_cell/layout_png.py
# the picture of the committed sized schematic for the README: xschem without a display (private HOME, the
# kit's xschemrc), light colours, cut to the drawing; a caption names the schematic's git blob and xschem
docs/si_cell/schematic.svg: blocks/si_cell/schematic_svg.sh blocks/si_cell/si_cell.sch
	sh blocks/si_cell/schematic_svg.sh blocks/si_cell/si_cell.sch $@

signoff-si_cell: si_cell
	signoff run signoff/si_cell.toml -v

# The README's test command: pytest, the gm/ID tables that sizing reads (the full grid at -40, 27 and 85 C),
# every block's views (si_cell sized by hoard-bias size, then its layout), every block's sign-off.
test:
	python3 -m pytest -q
	$(MAKE) gmid
	$(MAKE) si_cell
	signoff run signoff/si_cell.toml -v

# --- gm/ID tables (hoard-bias gmid): build/gmid/DEVICE_CORNER.csv and .png. `make gmid` is the full grid at
# -40, 27 and 85 C, which sizing reads and CI runs; `make gmid-ci` the coarse grid at 27 C (not enough for size); `make perf-gmid` the benchmark,
# docs/perf/gmid.md, which also runs the full grid (pin it with taskset to time it on fewer cores).
GMID := python3 -m hoard_bias gmid --dev sg13_lv_nmos,sg13_lv_pmos --corners typ,slow,fast
gmid:
	$(GMID) --temps -40,27,85 --grid full
gmid-ci:
	$(GMID) --temps 27 --grid ci
perf-gmid:
	mkdir -p docs/perf
	python3 -m hoard_bias.perf_gmid --grid full --temps -40,27,85 $(if $(JOBS),-j $(JOBS)) > docs/perf/gmid.md.tmp
	mv docs/perf/gmid.md.tmp docs/perf/gmid.md

# --- pre-layout proof (DR1, DR3): the benches on the schematic at every corner and temperature of the
# limits, for the design and for each layout fault drawn into the schematic, then docs/si_cell/prelayout.md.
# A fault's variant runs the benches of the rows it is aimed at, without mismatch samples (--samples 0).
# signoff sim exits non-zero when a row is missed; that is a result here (a fault's run is meant to miss),
# so only a run that printed no verdict line for a missed row fails the target.
PRE := build/prelayout
PRE_BENCHES_design := offset offset_skew droop supply supply_step transfer settle pattern
PRE_BENCHES_nodummy := offset droop supply
PRE_BENCHES_m1_short_l := transfer
PRE_BENCHES_a1_to_gate := offset transfer
PRE_FAULTS := nodummy m1_short_l a1_to_gate
# the faults in the schematic netlist: S1d removed; M1 at the kit's minimum length, 0.13 um; the
# regulating amplifier's output ncg joined to the memory gate g (XM2's gate, XMA's and XMAL's drains)
$(PRE)/nodummy/si_cell.spice: blocks/si_cell/si_cell.spice
	mkdir -p $(@D)
	grep -v '^XS1D ' $< > $@.tmp && mv $@.tmp $@
$(PRE)/m1_short_l/si_cell.spice: blocks/si_cell/si_cell.spice
	mkdir -p $(@D)
	sed 's/^\(XM1 .*\) l=[^ ]* /\1 l=0.13u /' $< > $@.tmp && grep -q '^XM1 .* l=0.13u ' $@.tmp && mv $@.tmp $@
$(PRE)/a1_to_gate/si_cell.spice: blocks/si_cell/si_cell.spice
	mkdir -p $(@D)
	sed '/^X\(M2\|MA\|MAL\) /s/ ncg / g /' $< > $@.tmp && ! grep -q ncg $@.tmp && mv $@.tmp $@
$(PRE)/%/si_cell.toml: signoff/si_cell.toml
	mkdir -p $(@D)
	sed 's#^schematic = .*#schematic = "$(PRE)/$*/{cell}.spice"#' $< > $@.tmp && mv $@.tmp $@
$(PRE)/design/%.csv: blocks/si_cell/benches/%.sp $(wildcard blocks/si_cell/benches/*.inc) blocks/si_cell/si_cell.spice signoff/si_cell.toml hoard_bias/measure.py
	mkdir -p $(@D)
	signoff sim signoff/si_cell.toml $* --schematic > $(@:.csv=.out) || grep -q '^row .*missed' $(@:.csv=.out)
	cp build/signoff/si_cell.sim.$*/spec/values.csv $@
define PRE_FAULT
$(PRE)/$(1)/%.csv: blocks/si_cell/benches/%.sp $(wildcard blocks/si_cell/benches/*.inc) $(PRE)/$(1)/si_cell.spice $(PRE)/$(1)/si_cell.toml hoard_bias/measure.py
	signoff sim $(PRE)/$(1)/si_cell.toml $$* --schematic --samples 0 > $$(@:.csv=.out) || grep -q '^row .*missed' $$(@:.csv=.out)
	cp build/signoff/si_cell.sim.$$*/spec/values.csv $$@
endef
$(foreach f,$(PRE_FAULTS),$(eval $(call PRE_FAULT,$(f))))
PRE_CSV := $(foreach v,design $(PRE_FAULTS),$(PRE_BENCHES_$(v):%=$(PRE)/$(v)/%.csv))
.NOTPARALLEL: $(PRE_CSV)
prelayout: docs/si_cell/prelayout.md
comma := ,
space := $(subst ,, )
docs/si_cell/prelayout.md: $(PRE_CSV) blocks/si_cell/prelayout_md.sh
	sh blocks/si_cell/prelayout_md.sh $(foreach v,design $(PRE_FAULTS),$(v):$(subst $(space),$(comma),$(strip $(PRE_BENCHES_$(v))))) > $@.tmp && mv $@.tmp $@

# --- mismatch: the offset bench with 300 fixed-seed samples at every point, on the extracted netlist,
# then docs/si_cell/mc.md (mean, sigma, mean +- 3 sigma). Outside CI: 2,700 runs. `make mc-report
# RUN_COMMIT=abc1234` rewrites the file from runs made at that commit.
.PHONY: mc mc-report
mc: build/gds/si_cell.gds
	mkdir -p build/mc
	signoff sim signoff/si_cell.toml offset --samples 300 > build/mc/offset.out || grep -q '^row .*missed' build/mc/offset.out
	$(MAKE) mc-report
mc-report:
	RUN_COMMIT=$(RUN_COMMIT) sh blocks/si_cell/mc_md.sh > docs/si_cell/mc.md.tmp && mv docs/si_cell/mc.md.tmp docs/si_cell/mc.md

# --- datasheet: the figures of the last `signoff run signoff/si_cell.toml`, beside the limits
# (RUN_COMMIT=abc1234 names the run's commit when it is not the checkout's)
.PHONY: datasheet
datasheet:
	RUN_COMMIT=$(RUN_COMMIT) sh blocks/si_cell/datasheet_md.sh > docs/si_cell/datasheet.md.tmp && mv docs/si_cell/datasheet.md.tmp docs/si_cell/datasheet.md

# --- the write-and-read pattern test at all nine points (outside CI; the sign-off holds its three rows at the
# three corners at 27 C), on the extracted netlist, then docs/si_cell/pattern.md
.PHONY: pattern
pattern: build/gds/si_cell.gds | $(VENV)/bin/python3
	mkdir -p build/pattern
	signoff sim signoff/si_cell.toml pattern --at temp=-40,27,85 > build/pattern/pattern.out || grep -q '^row .*missed' build/pattern/pattern.out
	cp build/signoff/si_cell.sim.pattern/spec/values.csv build/pattern/values.csv
	sh blocks/si_cell/pattern_md.sh > docs/si_cell/pattern.md.tmp && mv docs/si_cell/pattern.md.tmp docs/si_cell/pattern.md

# --- the crossings that the specification's ranges allow ("hoard-bias: architecture", section 2.1), once, outside
# CI: the offset and settle benches on the extracted netlist at each, then docs/si_cell/crossings.md. The corners are
# written into a copy of the configuration (build/crossings/si_cell.toml), named crossings; each is
# CORNER:PROCESS:RES:CAP:HBT:TEMP. No mismatch samples (--samples 0): the offset_mc row stays at its own corners.
CROSSINGS := ss_capbcs:ss:wcs:bcs:wcs:-40 ff_capwcs:ff:bcs:wcs:bcs:85 sf:sf:typ:typ:typ:-40 sf:sf:typ:typ:typ:85 \
             fs:fs:typ:typ:typ:-40 fs:fs:typ:typ:typ:85
CROSS_BENCHES := offset settle
build/crossings/si_cell.toml: signoff/si_cell.toml Makefile
	mkdir -p $(@D)
	sed 's/^include = /name = "crossings"\ninclude = /' $< > $@.tmp
	set -e; for x in $(CROSSINGS); do set -- $$(echo $$x | tr ':' ' '); \
	  grep -q "^name = \"$$1\"" $@.tmp && continue; \
	  printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\n' $$1 $$2 >> $@.tmp; \
	  [ $$3 = typ ] || printf 'res = "%s"\n' $$3 >> $@.tmp; [ $$4 = typ ] || printf 'cap = "%s"\n' $$4 >> $@.tmp; \
	  [ $$5 = typ ] || printf 'hbt = "%s"\n' $$5 >> $@.tmp; printf 'vdd = 1.2\ntemp = 27\n' >> $@.tmp; done
	mv $@.tmp $@
.PHONY: crossings
crossings: build/crossings/si_cell.toml build/gds/si_cell.gds | $(VENV)/bin/python3
	set -e; for x in $(CROSSINGS); do c=$${x%%:*}; t=$${x##*:}; for b in $(CROSS_BENCHES); do \
	  signoff sim build/crossings/si_cell.toml $$b --corner $$c --at temp=$$t --samples 0 > build/crossings/$${b}_$${c}_$$t.out \
	    || grep -q '^row .*missed' build/crossings/$${b}_$${c}_$$t.out; \
	  cp build/signoff/crossings.sim.$$b/spec/values.csv build/crossings/$${b}_$${c}_$$t.csv; done; done
	sh blocks/si_cell/crossings_md.sh $(CROSSINGS) > docs/si_cell/crossings.md.tmp && mv docs/si_cell/crossings.md.tmp docs/si_cell/crossings.md
