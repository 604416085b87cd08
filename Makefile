# sram16x16: build and check.
#   make netlist   leaf schematics (cells/*.sch) to SPICE in build/, with the kit's xschemrc
#   make generated retype the generated sources: schematics (scripts/sch/), array, top, wire loads, benches
#   make layout    the drawn array (layout/array.tcl, Magic) to build/layout/array.gds, and its LVS schematic
#   make main      the whole macro at typical: checkerboard bench, prints bits_ok
#   make rules     the own LU.b and wide-metal spacing check (meas/rules.py) on the drawn array; fails on a violation
#   make timing    the datasheet's timing (benches/timing.sp) at ss and ff, into build/timing (not part of make test)
#   make codes     the SVL bands at every corner and the margins and t_access at ss and fs, at codes 0, 4, 8, 12, 15,
#                  into build/codes; writes docs/codes.md (not part of make test)
#   make test      netlists, own tests, the own layout rule check, signoff run on every configuration, prints signoff/pending
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))
# one ngspice thread a run; signoff runs as many at once as the machine has cores
JOBS ?= $(shell nproc)

.PHONY: netlist main test pytest signoff clean generated layout rules timing codes
netlist: $(NETLISTS)

# One xschem run a cell; --tcl 'set undo_type memory' lets runs start together.
# A kit symbol that xschem cannot find leaves 'IS MISSING' in the netlist: that fails the build.
build/%.spice: cells/%.sch
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem/$* \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $< > build/xschem/$*/log 2>&1 || { cat build/xschem/$*/log; exit 1; }
	@test -s build/xschem/$*/$*.spice || { echo "no netlist for $*"; cat build/xschem/$*/log; exit 1; }
	@if grep -q 'IS MISSING' build/xschem/$*/$*.spice; then echo "$*: a symbol IS MISSING"; exit 1; fi
	cp build/xschem/$*/$*.spice $@

# the bitcell with its loop opened (butterfly curves from one instance, one mismatch draw)
build/bitcell_ol.spice: build/bitcell.spice scripts/open_loop.py
	python3 scripts/open_loop.py build/bitcell.spice build/bitcell_ol.spice

netlist: build/bitcell_ol.spice

main: netlist
	signoff sim signoff/sram16x16.toml checkerboard --corner tt -j 1

timing: netlist layout
	signoff sim signoff/sram16x16.toml timing --corner ss,ff -j 2 --out build/timing

CODES := 0,4,8,12,15
# signoff sim exits 1 when a figure misses its row's limit at some code, which is a result to record here, so its
# exit status is ignored ('-'); scripts/codes_table.py fails if any figure it tabulates is missing.
codes: netlist layout
	-signoff sim signoff/sram16x16.toml svl_levels --corner tt,ss,ff,sf,fs --at trim=$(CODES) -j $(JOBS) --out build/codes/svl
	-signoff sim signoff/sram16x16.toml read_margin write_margin access --corner ss,fs --at trim=$(CODES) -j $(JOBS) \
	  --out build/codes/margins
	python3 scripts/codes_table.py build/codes > build/codes/codes.md
	cp build/codes/codes.md docs/codes.md

pytest:
	python3 -m pytest -q tests

signoff: netlist layout
	@rc=0; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c -j $(JOBS) || rc=1; done; \
	echo "--- signoff/pending (open items, printed by CI)"; cat signoff/pending; exit $$rc

# signoff's command benches must read $$SIGNOFF_NETLIST, which a geometric check of the GDS has none of (signoff/pending,
# tool: row), so the check runs here and fails the build on any violation or on a figure it does not print.
rules: build/layout/array.gds
	@python3 -m meas.rules build/layout/array.gds --top array > build/layout/rules.txt || { cat build/layout/rules.txt; exit 1; }
	@cat build/layout/rules.txt
	@for f in lub_violations wide_space_violations; do \
	  grep -Eq "^$$f = 0$$" build/layout/rules.txt || { echo "rules: $$f not 0 (or not printed)"; exit 1; }; done
	@awk '/^lub_max_distance_um = /{found=1; if ($$3+0 > 20) bad=1} END{exit !(found && !bad)}' build/layout/rules.txt \
	  || { echo "rules: lub_max_distance_um over 20 um or not printed"; exit 1; }

test: netlist pytest rules signoff

generated:
	python3 scripts/sch/all.py
	python3 scripts/gen_array.py > spice/array.spice
	python3 scripts/gen_top.py
	python3 scripts/gen_benches.py
	python3 tests/cases/gen_access_cases.py
	python3 tests/cases/gen_butterfly_cases.py
	python3 tests/cases/gen_hold_cases.py
	python3 tests/cases/gen_codes_cases.py

clean:
	rm -rf build

# The drawn array: Magic, batch, writes build/layout/array.gds (and the .mag cells beside it).
# Its LVS schematic is spice/array.spice followed by the leaves it instantiates: signoff/array.toml reads one file.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ARRAY_LEAVES := build/bitcell.spice build/rcell.spice build/msvl.spice build/lsvl.spice
layout: build/layout/array.gds build/layout/array_sch.spice

build/layout/array.gds: layout/array.tcl layout/bitcell.tcl layout/svl.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "no GDS written"; tail -20 build/layout/magic.log; exit 1; }

build/layout/array_sch.spice: spice/array.spice $(ARRAY_LEAVES)
	@mkdir -p build/layout
	cat $^ > $@
