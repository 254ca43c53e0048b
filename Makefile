# hoard-bias flows. Targets name artefacts; `make` builds every block's views.
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
KIT_XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all si_cell signoff-si_cell test prelayout gmid gmid-ci perf-gmid
all: si_cell

si_cell: build/netlist/si_cell.spice build/gds/si_cell.gds

# --- netlist from the schematic (xschem) -- DR7: the same bytes from any folder and from an empty HOME.
# xschem runs in a private HOME that already holds .xschem, with undo in memory (parallel runs: see the
# known trap), top cell as .subckt with the symbol's pin order; its log must be clean; the absolute
# sch_path line is dropped; the result is written to a temporary file and renamed.
build/netlist/si_cell.spice: blocks/si_cell/si_cell.sch blocks/si_cell/si_cell.sym
	@mkdir -p $(@D)
	@t=$$(mktemp -d) && trap 'rm -rf "$$t" $@.tmp' EXIT && mkdir -p "$$t/home/.xschem" && \
	HOME="$$t/home" xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -l "$$t/xschem.log" -o "$$t" -N si_cell.spice $< && \
	if grep -Ei 'error|warning|not found' "$$t/xschem.log" >&2; then \
	  echo "$@: xschem reported problems netlisting $<" >&2; exit 1; fi && \
	test -s "$$t/si_cell.spice" && grep -q '^\.subckt si_cell ' "$$t/si_cell.spice" && \
	{ echo "* GENERATED -- do not edit. Netlist of the schematic blocks/si_cell/si_cell.sch,"; \
	  echo "* made by: make netlist (build/netlist/si_cell.spice, copied here), which runs"; \
	  echo "*   xschem -n -s -q -x --rcfile \$$PDK_ROOT/\$$PDK/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' blocks/si_cell/si_cell.sch"; \
	  echo "* and drops xschem's sch_path comment line. Edit the schematic, then re-make."; \
	  sed '/^\*\* sch_path:/d' "$$t/si_cell.spice"; } > $@.tmp && \
	mv -f $@.tmp $@ && echo "netlisted $< -> $@"
# The committed netlist is what the schematic gives: `make netlist` renews it; signoff's [[rebuilt]]
# holds it equal to build/netlist/si_cell.spice, which every sign-off run rebuilds. No file rule
# writes the committed copy, so a build never silently replaces it.
.PHONY: netlist
netlist: build/netlist/si_cell.spice
	cp $< blocks/si_cell/si_cell.spice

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

signoff-si_cell: si_cell
	signoff run signoff/si_cell.toml -v

# The README's test command: pytest, the CI gm/ID tables, every block's views, every block's sign-off.
test:
	python3 -m pytest -q
	$(MAKE) gmid-ci
	$(MAKE) si_cell
	signoff run signoff/si_cell.toml -v

# --- gm/ID tables (hoard-bias gmid): build/gmid/DEVICE_CORNER.csv and .png. `make gmid` is the full grid at
# -40, 27 and 85 C; `make gmid-ci` the coarse grid at 27 C that CI runs; `make perf-gmid` the benchmark,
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
PRE_BENCHES_design := offset offset_skew droop supply supply_step transfer settle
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
$(PRE)/design/%.csv: blocks/si_cell/benches/%.sp blocks/si_cell/benches/common.inc blocks/si_cell/si_cell.spice signoff/si_cell.toml hoard_bias/measure.py
	mkdir -p $(@D)
	signoff sim signoff/si_cell.toml $* --schematic > $(@:.csv=.out) || grep -q '^row .*missed' $(@:.csv=.out)
	cp build/signoff/si_cell.sim.$*/spec/values.csv $@
define PRE_FAULT
$(PRE)/$(1)/%.csv: blocks/si_cell/benches/%.sp blocks/si_cell/benches/common.inc $(PRE)/$(1)/si_cell.spice $(PRE)/$(1)/si_cell.toml hoard_bias/measure.py
	signoff sim $(PRE)/$(1)/si_cell.toml $$* --schematic --samples 0 > $$(@:.csv=.out) || grep -q '^row .*missed' $$(@:.csv=.out)
	cp build/signoff/si_cell.sim.$$*/spec/values.csv $$@
endef
$(foreach f,$(PRE_FAULTS),$(eval $(call PRE_FAULT,$(f))))
PRE_CSV := $(foreach v,design $(PRE_FAULTS),$(PRE_BENCHES_$(v):%=$(PRE)/$(v)/%.csv))
.NOTPARALLEL: $(PRE_CSV)
prelayout: docs/si_cell/prelayout.md
docs/si_cell/prelayout.md: $(PRE_CSV) blocks/si_cell/prelayout_md.sh
	sh blocks/si_cell/prelayout_md.sh > $@.tmp && mv $@.tmp $@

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
