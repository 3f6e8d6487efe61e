# cinder-carry: `make` builds every cell and view; `make test` runs every check (CI calls it).
# Build outputs live under build/ (ignored); nothing built is committed.
BUILD   ?= build
TECH    ?= tech/sg13g2.tech
JOBS    ?= $(shell nproc)
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: all cells views views-update tools test unit bad drc lvs xor sim method ring gates targets unmet-update release sim-ff die-quick majn datasheet drafts damage report png clean install

all: cells views

$(BUILD)/Makefile: src/CMakeLists.txt
	cmake -S src -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null

tools: $(BUILD)/Makefile
	$(MAKE) -C $(BUILD) --no-print-directory -j$(JOBS)

# Every cell's GDS and LEF, the library GDS/LEF, and the check assemblies; rebuilt only when the
# generator (which holds the cell descriptions) or the technology file changed.
cells: tools
	@$(MAKE) --no-print-directory $(BUILD)/cells/cc_cells.gds

$(BUILD)/cells/cc_cells.gds: $(BUILD)/cinder-gen $(TECH)
	$(BUILD)/cinder-gen --tech $(TECH) --out $(BUILD)/cells

# Liberty at typ/slow/fast from the extracted cells (char/characterise.py). It skips the run when
# the hash of its inputs (cell layouts, CDL, models, char code, tech file) matches the last run's.
CORNERS ?= tt,ss,ff
views: cells
	$(PYTHON_EXE) -m char.characterise --corners $(CORNERS) --jobs $(JOBS) --out $(BUILD)/views --reuse

# After a deliberate change: copy the regenerated LEF and Liberty over the committed ones.
views-update: views
	cp $(BUILD)/cells/cc_cells.lef $(BUILD)/views/*.lib views/

test: cells views
	$(PYTHON_EXE) tests/run_tests.py --jobs $(JOBS)

unit bad drc lvs xor sim method damage ring gates targets: cells views
	$(PYTHON_EXE) tests/run_tests.py --jobs $(JOBS) --only $@

# UNMET.md's what, measured, report and target columns from the last run of group targets (rows are
# added or removed only by an edit; tests/lib/unmet.py).
unmet-update:
	$(PYTHON_EXE) tests/lib/unmet.py --update

# Tags VERSION; refused while UNMET.md holds a row or the tree has uncommitted changes (tools/release.py).
release:
	$(PYTHON_EXE) tools/release.py $(VERSION)

# The fast part of the test die (group die: netlist, pre-check, gate-level simulation, bad inputs);
# it reads the committed views/ Liberty, so it needs only the cells.
die-quick: cells
	$(PYTHON_EXE) tests/run_tests.py --jobs 1 --only die

# The fast corner too (outside CI): extraction and every transition at tt, ss and ff.
sim-ff: cells
	$(PYTHON_EXE) tests/run_tests.py --jobs $(JOBS) --only sim --corners tt,ss,ff

# MAJ-not on its extracted netlist: majority-node levels at tt/ss/ff x 0/25/125 C, sizing rule,
# hold time after reset, 200-sample Monte Carlo, reset timing (outside CI; writes build/reports/majn.md);
# the levels of the MAJ-not carry inside cc_fa_maj16_1 and cc_fa_mxc_1 (build/reports/majn_<cell>.md).
majn: cells
	$(PYTHON_EXE) char/majnot/extracted.py --jobs $(JOBS)
	$(PYTHON_EXE) char/majnot/extracted.py --jobs $(JOBS) --cell cc_fa_maj16_1 --levels-only
	$(PYTHON_EXE) char/majnot/extracted.py --jobs $(JOBS) --cell cc_fa_mxc_1 --levels-only

# Adders, XOR2/XNOR2/INV/BUF against the kit's cells in the same bench at every corner: delay,
# power, PDP, area (build/reports/datasheet.md).
datasheet: cells
	$(PYTHON_EXE) -m char.datasheet

# Adders drawn but kept out of the library (the bare 10T): DRC, LVS, every transition at tt and
# ss with measured swing and the wrong transitions (outside CI; build/reports/drafts.md).
drafts: tools
	$(PYTHON_EXE) -m char.drafts

# Copies the reports written by the last test runs into docs/reports/.
report:
	@test -f $(BUILD)/reports/cells.md || { echo "no $(BUILD)/reports/cells.md: run make test first"; exit 1; }
	cp $(BUILD)/reports/*.md docs/reports/

# PNG of every cell between taps and of the abutment array, for a look.
png: cells
	mkdir -p $(BUILD)/png
	for g in $(BUILD)/cells/checks/*.gds; do \
	  klayout -zz -r tools/render_png.py -rd gds=$$g -rd out=$(BUILD)/png/$$(basename $$g .gds).png; done

install:
	bash tools/install.sh

clean:
	rm -rf $(BUILD)
include flow/Makefile.inc
