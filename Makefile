# Durac: netlists, the main job (demo) and the tests (check).
# Tools on PATH: xschem, ngspice 45, signoff; the IHP SG13G2 kit under $PDK_ROOT.
# Leaf schematics xschem/CELL.sch/.sym are drawn from xschem/gen/CELL.cell by xschem/gen/draw.py
# (`make schematics`, committed); `make netlists` writes build/xschem/CELL.spice from them.
CELLS := durac_ota durac_miller durac_cores durac_startup durac_cascode_bias \
         durac_slope_mirror durac_level_mirror durac_test_sense
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: netlists schematics layout extracted picture plots demo check test signoff pending clean deps yield

# The drawn macro from its two Magic scripts: the generator core (durac_cores, durac_ota,
# durac_miller: layout/durac_core.tcl) and the leaves around it (durac_startup, durac_cascode_bias,
# durac_slope_mirror, durac_level_mirror, durac_test_sense: layout/durac_mirrors.tcl), both on the
# primitives of layout/draw.tcl: build/layout/*.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE := durac_cores durac_ota durac_miller
MIRRORS := durac_startup durac_cascode_bias durac_slope_mirror durac_level_mirror durac_test_sense
DRAWN := $(CORE) $(MIRRORS)
layout: deps
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/durac_core.tcl > build/layout/magic_core.log 2>&1 \
	  || { tail -20 build/layout/magic_core.log; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/durac_mirrors.tcl > build/layout/magic_mirrors.log 2>&1 \
	  || { tail -20 build/layout/magic_mirrors.log; exit 1; }
	@for c in $(DRAWN); do test -s build/layout/$$c.gds || { echo "no build/layout/$$c.gds"; exit 1; }; done

# The drawn macro's picture in docs/ (committed; layout/layout_png.py writes it)
picture: layout
	klayout -zz -r layout/layout_png.py -rd dir=build/layout -rd out=docs/layout.png

# The datasheet's plots (docs/*.png, committed; docs/plots.py writes them) from the last `make check`
# run of durac.toml: the trim bench's runs and the model bench's per-sample record. Run after make check.
RUN_DIR := build/signoff/durac/spec
PLOT_LABEL ?= sign-off run of make check, every leaf drawn and extracted
plots: deps
	$(PYTHON) docs/plots.py $(RUN_DIR) $(RUN_DIR)/model/tt/yield_samples.csv docs --label "$(PLOT_LABEL)"

schematics:
	$(PYTHON) xschem/gen/draw.py $(CELLS:%=xschem/gen/%.cell)

# Python packages the benches and the procedure import, pinned (the same as .ci/run)
deps: build/.deps
build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy==2.4.6 scipy==1.17.1 pytest==9.2.0 klayout==0.30.12 \
	  matplotlib==3.11.2
	@touch $@

netlists: $(NETLISTS)

# xschem needs a ~/.xschem; each cell in its own call so a failure names its cell
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# The main job: netlists, then the trim bench at tt (codes and figures).
demo: deps netlists layout extracted
	signoff sim signoff/durac.toml trim --corner tt --samples 0

test: deps
	$(PYTHON) -m pytest -q tests

signoff: netlists layout extracted
	signoff run signoff/durac.toml

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

# The README's test command: the tests, every configuration in signoff/ run whole (side by side,
# each logged to build/signoff-NAME.log and printed after), then the open items (printed whatever
# the verdict; the exit status is the verdicts').
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The project's extracted view of the drawn leaves (layout/extracted_view.py): signoff's extraction
# with the schematic's selft=0 on each npn13G2, parallel MOS fingers merged and named as in the schematic
extracted: netlists layout
	signoff extract layout/extract.toml $(CORE)
	signoff extract layout/extract_mirrors.toml $(MIRRORS)
	@mkdir -p build/extracted/view
	for c in $(DRAWN); do $(PYTHON) layout/extracted_view.py build/extracted/$$c.spice build/extracted/view/$$c.spice build/xschem/$$c.spice || exit 1; done

# The model's yield on 60 block-mismatch patterns (outside CI, about 10 minutes on 8 cores): the
# model bench at tt with DURAC_YIELD_PATTERNS=60; its figures are kept in build/yield.log and the
# datasheet records them
YIELD_PATTERNS ?= 60
yield: deps netlists layout extracted
	DURAC_YIELD_PATTERNS=$(YIELD_PATTERNS) DURAC_YIELD_WORKERS=8 signoff sim signoff/durac.toml model --corner tt --samples 0 \
	  | tee build/yield.log

check: deps netlists layout extracted
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@pids=""; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  signoff run $$c > build/signoff-$$n.log 2>&1 & pids="$$pids $$!"; done; \
	  status=0; for p in $$pids; do wait $$p || status=1; done; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c =="; cat build/signoff-$$n.log; done; \
	  echo "== signoff/pending: open items =="; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
