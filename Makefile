# jolly-pair build targets

CARGO ?= cargo
TOOL := target/debug/jolly-pair
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)

.PHONY: design views fit signoff test lock clean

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

test: $(TOOL)
	$(CARGO) test --locked

lock:
	signoff lock

clean:
	rm -rf build spec
