# jolly-pair build targets

CARGO ?= cargo
TOOL := target/debug/jolly-pair
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)

.PHONY: design views fit signoff mc500 test lock clean

$(TOOL): $(SOURCES)
	$(CARGO) build --locked --bin jolly-pair

# rewrite the design value from its generator
design: $(TOOL)
	$(TOOL) design --out design/comparator.toml

# Views come from the design value alone, because every planted fault rebuilds them in a copy.
views: $(TOOL)
	$(TOOL) views --design design/comparator.toml --netlist cells/comparator.spice \
		--gds build/gds/comparator.gds --lef build/lef/comparator.lef

# Fitting writes build/fit and the committed summaries in fit/; views never read them.
fit: $(TOOL)
	$(TOOL) fit --tables build/fit --summary fit/summary.csv --mismatch fit/mismatch.csv --runs build/fit/runs

signoff: views
	signoff run signoff/comparator.toml

# The long Monte Carlo runs outside CI; its report names the run.
mc500: views
	mkdir -p build/mc500
	signoff sim signoff/comparator.toml offset cmrr --samples 500 --out build/mc500 > build/mc500.log
	mv build/mc500.log build/mc500/mc500.log
	scripts/mc500_report.sh build/mc500 doc/mc500.md

test: $(TOOL)
	$(CARGO) test --locked

lock:
	signoff lock

clean:
	rm -rf build spec
