# Adpole: spec to signed-off blocks. See README.md.
#   make        the main job: tables and plots, then for every block (blocks/):
#               size, schematic, sim over the full range, and the layout
#               sign-off of the blocks that have a layout
#   make test   set up and run every test; ends with 'N passed, N failed'
#   make mc     the long Monte Carlo
#   make bench  speed benchmarks
#   make regress  size every spec of tests/cases/specs and the blocks' own (--verify: the
#               loop-gain, noise, slew and step benches at tt and at each of their
#               rows' predicted worst conditions), then bench each design over its full form
#   make clean  remove build/
# The flow's steps, each a call of bin/adpole per block: tables size
# schematic sim layout drc lvs pex signoff.

SHELL   := /bin/bash
ADPOLE  := tclsh bin/adpole
# Debian packages the project needs that a fresh machine may lack.
DEB_PKGS := gnuplot-nox
# Tools that must already be on the machine (the 'chip' kind has them).
TOOLS   := ngspice magic netgen xschem klayout tclsh gnuplot timeout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# A bench-run cache for one 'make' run (bench::run_all): the sign-off's
# pre-layout benches are runs the full form has just made. Empty (no cache)
# outside 'make'; 'make test' keeps its own (tests/all.tcl).
ADPOLE_CACHE ?=
export ADPOLE_CACHE

# The blocks (folders of blocks/), and those with a layout generator.
BLOCKS        = $(shell tclsh bin/adpole blocks)
LAYOUT_BLOCKS = $(shell tclsh bin/adpole blocks --layout)

.PHONY: all main deps check tables plots size schematic sim layout drc lvs pex signoff test mc bench regress clean

all: deps
	@c=$(CURDIR)/build/cache/make-$$$$; \
	$(MAKE) --no-print-directory ADPOLE_CACHE=$$c main; rc=$$?; rm -rf $$c; exit $$rc

main: tables plots size schematic sim signoff

# Install missing Debian packages, then check the tools and the PDK.
deps:
	@missing=""; for p in $(DEB_PKGS); do \
	  dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; \
	  SUDO=""; [ "$$(id -u)" = 0 ] || SUDO=sudo; \
	  ( $$SUDO apt-get install -y $$missing >/dev/null 2>&1 || \
	    { $$SUDO apt-get update >/dev/null 2>&1 && $$SUDO apt-get install -y $$missing >/dev/null 2>&1; } ) || \
	  { echo "make: cannot install Debian packages:$$missing" >&2; exit 1; }; \
	fi
	@$(MAKE) --no-print-directory check

check:
	@for t in $(TOOLS); do command -v $$t >/dev/null 2>&1 || \
	  { echo "make: $$t not found on PATH" >&2; exit 1; }; done
	@[ -d "$(PDK_ROOT)/sky130A" ] || { echo "make: PDK not found: $(PDK_ROOT)/sky130A" >&2; exit 1; }

tables: deps
	$(ADPOLE) characterize

plots: tables
	$(ADPOLE) plot-lut --out reports/lut

# Only these targets write the committed views and reports (blocks/<block>/
# sizes.tcl, xschem/, reports/); the commands alone write under build/.
# size: each block sized from its spec over the whole operating range into
# build/<block>/sizes.tcl (--listed: exits 1 if the committed design misses,
# by the model, where KNOWN_GAPS.md does not list it). The committed
# blocks/<block>/sizes.tcl is the signed-off design the later steps use;
# 'adpole size BLOCK --design' replaces it (a designer's act: the views,
# layout and reports follow on the next make).
size: tables
	@for b in $(BLOCKS); do echo "$(ADPOLE) size $$b --listed"; $(ADPOLE) size $$b --listed || exit 1; done

schematic: size
	@for b in $(BLOCKS); do echo "$(ADPOLE) schematic $$b --dir blocks/$$b/xschem"; \
	  $(ADPOLE) schematic $$b --dir blocks/$$b/xschem || exit 1; done

# Every bench over the full operating range: blocks/<block>/reports/datasheet.md;
# the measured ranges of the known gaps into KNOWN_GAPS.md.
sim: schematic
	@for b in $(BLOCKS); do echo "$(ADPOLE) bench $$b --form full --out blocks/$$b/reports --update-gaps"; \
	  $(ADPOLE) bench $$b --form full --out blocks/$$b/reports --update-gaps || exit 1; done

# The layout steps (build/<block>/layout/), one at a time.
layout: schematic
	@for b in $(LAYOUT_BLOCKS); do echo "$(ADPOLE) layout $$b"; $(ADPOLE) layout $$b || exit 1; done

drc: layout
	@for b in $(LAYOUT_BLOCKS); do echo "$(ADPOLE) drc $$b"; $(ADPOLE) drc $$b || exit 1; done

lvs: layout
	@for b in $(LAYOUT_BLOCKS); do echo "$(ADPOLE) lvs $$b"; $(ADPOLE) lvs $$b || exit 1; done

pex: lvs
	@for b in $(LAYOUT_BLOCKS); do echo "$(ADPOLE) pex $$b"; $(ADPOLE) pex $$b || exit 1; done

# All the layout steps, then the post-layout section of the datasheet and
# blocks/<block>/reports/layout.png.
signoff: schematic
	@for b in $(LAYOUT_BLOCKS); do echo "$(ADPOLE) signoff $$b --out blocks/$$b/reports"; \
	  $(ADPOLE) signoff $$b --out blocks/$$b/reports || exit 1; done

test: deps
	tclsh tests/all.tcl

# The long Monte Carlo: 500 mismatch copies at each corner of the short form,
# and 500 process samples (the kit's mc library) of every other bench.
mc: tables
	@for b in $(BLOCKS); do echo "$(ADPOLE) bench $$b --form short --mc 500 --process 500"; \
	  $(ADPOLE) bench $$b --form short --mc 500 --process 500 --out build/$$b/mc-report --work build/$$b/mc || exit 1; done

bench: deps
	tclsh bench/benches.tcl
	tclsh bench/lut.tcl
	tclsh bench/profile.tcl
	tclsh bench/size.tcl
	tclsh bench/designs.tcl this
	tclsh bench/forms.tcl
	tclsh bench/layout.tcl
	tclsh bench/ssm.tcl

# The long regression: every spec of tests/cases/specs and each block's
# own, sized with --verify (four benches at tt and at their rows' predicted
# worst conditions, not a full check) and benched at every condition (full
# form); writes reports/regress.md.
regress: tables
	$(ADPOLE) regress

clean:
	rm -rf build
