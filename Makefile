# hoard-bias flows. Targets name artefacts; `make` builds every block's views.
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
KIT_XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all si_cell signoff-si_cell test
all: si_cell

si_cell: blocks/si_cell/si_cell.spice build/gds/si_cell.gds

# --- netlist from the schematic (xschem) -- DR7: the same bytes from any folder and from an empty HOME.
# xschem runs in a private HOME that already holds .xschem, with undo in memory (parallel runs: see the
# known trap), top cell as .subckt with the symbol's pin order; its log must be clean; the absolute
# sch_path line is dropped; the result is written to a temporary file and renamed.
blocks/si_cell/si_cell.spice: blocks/si_cell/si_cell.sch blocks/si_cell/si_cell.sym
	@t=$$(mktemp -d) && trap 'rm -rf "$$t" $@.tmp' EXIT && mkdir -p "$$t/home/.xschem" && \
	HOME="$$t/home" xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -l "$$t/xschem.log" -o "$$t" -N si_cell.spice $< && \
	if grep -Ei 'error|warning|not found' "$$t/xschem.log" >&2; then \
	  echo "$@: xschem reported problems netlisting $<" >&2; exit 1; fi && \
	test -s "$$t/si_cell.spice" && grep -q '^\.subckt si_cell ' "$$t/si_cell.spice" && \
	{ echo "* GENERATED -- do not edit. Netlist of the schematic blocks/si_cell/si_cell.sch,"; \
	  echo "* made by: make blocks/si_cell/si_cell.spice, which runs"; \
	  echo "*   xschem -n -s -q -x --rcfile \$$PDK_ROOT/\$$PDK/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' blocks/si_cell/si_cell.sch"; \
	  echo "* and drops xschem's sch_path comment line. Edit the schematic, then re-make."; \
	  sed '/^\*\* sch_path:/d' "$$t/si_cell.spice"; } > $@.tmp && \
	mv -f $@.tmp $@ && echo "netlisted $< -> $@"
# --- layout (klayout.db) -- rule owned by the layout work
build/gds/si_cell.gds: blocks/si_cell/layout.py blocks/si_cell/si_cell.spice
	mkdir -p build/gds
	klayout -zz -r blocks/si_cell/layout.py

signoff-si_cell: si_cell
	signoff run signoff/si_cell.toml
