PYTHON ?= python3
CORNER ?= tt
CONFIG = signoff/pewtank.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = switch final capbank dutygen duty

.PHONY: pa test pytest signoff design $(BENCHES) corners plots clean

# MAIN JOB
pa:
	signoff sim $(CONFIG) pa --corner $(CORNER)

design:
	$(PYTHON) -m pewtank.synthesis --duty 0.40 --vdd 1.8 --load 50 --qp 5

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
		$(PYTHON) -m pewtank.bench_times build/signoff/$$(basename $$config .toml)/report.json || status=1; \
	done; exit $$status

# BLOCK BENCHES
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# LONG RUNS
corners:
	mkdir -p build
	for corner in tt ss_cold ss_hot ff_cold; do signoff sim $(CONFIG) pa --corner $$corner; done | tee build/corners.log

plots:
	$(PYTHON) -m pewtank.plots

clean:
	rm -rf build
