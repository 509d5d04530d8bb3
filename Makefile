PYTHON ?= python3
CORNER ?= tt
CONFIG = signoff/pewtank.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = switch final capbank dutygen duty
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/pt_*.tcl))
NETLISTS = $(LAYOUTS:.gds=.spice)

.PHONY: pa test pytest signoff layout layout-plots design $(BENCHES) corners crossings plots trim-table model-check sweeps duty-curves losses duty-law-plot clean

# MAIN JOB
# pa compiles the switch model into its own run folder, so only the layout is built first
pa: layout
	signoff sim $(CONFIG) pa --corner $(CORNER)

design:
	$(PYTHON) -m pewtank.synthesis --duty 0.40 --vdd 1.8 --load 50 --qp 5

# LAYOUT
# Each drawn block is one Magic script run in batch mode; it writes its GDS into build/layout.
# The whole circuit simulates each drawn block from its own flat extraction, whose parallel
# fingers are merged into one device, next to the GDS.
layout: $(LAYOUTS) $(NETLISTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || (tail -20 $*.log; exit 1)
	test -s $@

build/layout/%.spice: build/layout/%.gds layout/extract.tcl spice/%.spice
	cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl < /dev/null > extract_$*.log 2>&1 || (tail -20 extract_$*.log; exit 1)
	test -s $@

# the datasheet's layout plots, drawn from the built GDS by the Python that has the klayout
# module ($PYTHON_EXE on this machine)
layout-plots: $(LAYOUTS)
	for gds in $(LAYOUTS); do $(PYTHON_EXE) layout/render.py $$gds doc/plots/layout_$$(basename $$gds .gds).png || exit 1; done

# TESTS
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q -rx tests

# The configurations run side by side, each into its own log, which is printed once all
# have ended. A configuration that leaves no status fails.
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/signoff-$$name.status; \
		( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/signoff-$$name.log; \
		test "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config did not pass"; status=1; }; \
		$(PYTHON) -m pewtank.bench_times build/signoff/$$name/report.json || status=1; \
	done; exit $$status

# BLOCK BENCHES
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# LONG RUNS
corners:
	mkdir -p build
	for corner in tt ss_cold ss_hot ff_cold; do signoff sim $(CONFIG) pa --corner $$corner; done | tee build/corners.log

# each block bench at the corners outside the locked set, into doc/crossings.rst
crossings: layout
	$(PYTHON) -m pewtank.crossings --jobs 4

# The plots need matplotlib, which comes from requirements.txt into the project's venv.
# They are drawn from the run folders of make trim-table and make duty-curves; the duty
# law comes from the duty bench of a whole sign-off run (make signoff).
VENV = build/venv

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

plots: $(VENV)/bin/python
	$(VENV)/bin/python -m pewtank.plots --trim build/trim-table --curves build/duty-curves

duty-law-plot: $(VENV)/bin/python
	$(VENV)/bin/python -m pewtank.plots --signoff build/signoff/pewtank

# MODEL AND TRIM TABLES
# Outside CI. The trim table is the pa bench at every corner; its codes feed the event benches.
# signoff sim exits non-zero on a missed row, which the table records, so its status is
# ignored; a corner whose pa run printed no codes or grids fails the generator.
STUDIES = model/studies.toml
JOBS ?= 8

trim-table: layout
	-signoff sim $(CONFIG) pa --corner tt,ss_cold,ss_hot,ff_cold -j $(JOBS) --out build/trim-table
	$(PYTHON) -m pewtank.trimtable build/trim-table --rst doc/trim_table.rst --csv benches/trim_table.csv

model-check: layout
	signoff sim $(STUDIES) modelcheck --corner tt,ss_hot -j $(JOBS) --out build/model-check
	$(PYTHON) -m pewtank.modelcheck --report build/model-check --rst doc/model_check.rst

sweeps: layout
	signoff sim $(STUDIES) sweep --corner tt --at temp=-40,25,85 -j $(JOBS) --out build/sweeps
	$(PYTHON) -m pewtank.sweep --report build/sweeps --rst doc/sweeps.rst

# the power stage's loss account at tt, at the trimmed codes and the design duty
losses: layout
	signoff sim $(STUDIES) losses --corner tt --out build/losses-run
	cp build/losses-run/spec/losses/tt/losses.rst doc/losses.rst

# the datasheet's curves against duty code, read by make plots
duty-curves: layout
	signoff sim $(STUDIES) dutycurve --corner tt,ss_cold,ss_hot,ff_cold -j $(JOBS) --out build/duty-curves

clean:
	rm -rf build
