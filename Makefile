# Adpole: spec to signed-off blocks. See README.md.
#   make        the main job: tables, plots, op amp (size, schematic, sim, signoff), brown-out monitor
#   make test   set up and run every test; ends with 'N passed, N failed'
#   make mc     the long Monte Carlo
#   make bench  speed benchmarks
#   make clean  remove build/

SHELL   := /bin/bash
ADPOLE  := tclsh bin/adpole
# Debian packages the project needs that a fresh machine may lack.
DEB_PKGS := gnuplot-nox
# Tools that must already be on the machine (the 'chip' kind has them).
TOOLS   := ngspice magic netgen xschem klayout tclsh
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# A bench-run cache for one 'make' run (bench::run_all): the sign-off's
# pre-layout benches are runs the full form has just made. Empty (no cache)
# outside 'make'; 'make test' keeps its own (tests/all.tcl).
ADPOLE_CACHE ?=
export ADPOLE_CACHE

.PHONY: all main deps check tables plots size schematic sim layout signoff bod test mc bench clean

all: deps
	@c=$(CURDIR)/build/cache/make-$$$$; \
	$(MAKE) --no-print-directory ADPOLE_CACHE=$$c main; rc=$$?; rm -rf $$c; exit $$rc

main: tables plots size schematic sim signoff bod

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

# Only these targets write the committed views and reports (xschem/,
# reports/, design/); the commands alone write under build/.
# Sizes of the op amp; the committed design/opamp/sizes.tcl is rewritten.
size: tables
	$(ADPOLE) size spec/opamp.spec --design

# xschem views of the design and the benches (committed small views).
schematic: size
	$(ADPOLE) schematic opamp --dir xschem

# Every bench over the full operating range: reports/opamp/datasheet.md.
sim: schematic
	$(ADPOLE) bench opamp --form full --out reports/opamp --update-gaps

# The layout in Magic (build/opamp/layout/), then its sign-off: DRC (Magic
# and KLayout), LVS, the layout check, extraction and the benches on the
# extracted netlist; adds the post-layout section to the datasheet and
# reports/opamp/layout.png.
layout: schematic
	$(ADPOLE) layout opamp

signoff: schematic
	$(ADPOLE) signoff opamp --out reports/opamp

# The brown-out monitor: sizes (design/bod/sizes.tcl), xschem views and
# every bench over the full range: reports/bod/datasheet.md.
bod: tables
	$(ADPOLE) size spec/bod.spec --design
	$(ADPOLE) schematic bod --dir xschem
	$(ADPOLE) bench bod --form full --out reports/bod --update-gaps

test: deps
	tclsh tests/all.tcl

# The long Monte Carlo: 500 mismatch copies at each corner of the short form,
# and 500 process samples (the kit's mc library) of every other op amp bench;
# 500 copies for the monitor's trip.
mc: tables
	$(ADPOLE) bench opamp --form short --mc 500 --process 500 --out build/opamp/mc-report --work build/opamp/mc
	$(ADPOLE) bench bod --form short --mc 500 --out build/bod/mc-report --work build/bod/mc

bench: deps
	tclsh bench/benches.tcl
	tclsh bench/lut.tcl
	tclsh bench/size.tcl
	tclsh bench/opamp.tcl
	tclsh bench/layout.tcl

clean:
	rm -rf build
