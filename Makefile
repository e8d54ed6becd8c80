# jolly-pair build targets

CARGO ?= cargo
PYTHON_EXE ?= python3
TOOL := target/debug/jolly-pair
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)

.PHONY: hand size views fit calibration delay-levels signoff signoff-comparator signoff-monitor report mc500 crossings \
	ibias-ends test lock clean monitor-size monitor-views monitor-schematic monitor-netlist monitor-symbol \
	monitor-report

$(TOOL): $(SOURCES)
	$(CARGO) build --locked --bin jolly-pair

# The hand-calculated first design is kept beside the sized one for comparison.
hand: $(TOOL)
	$(TOOL) design --out build/hand/comparator.toml
	$(TOOL) views --design build/hand/comparator.toml --netlist build/hand/comparator.spice \
		--symbol build/hand/comparator.sym --gds build/hand/comparator.gds --lef build/hand/comparator.lef

# The fitted tables are fitted once on a fresh clone; make fit fits them again on demand.
FITTED := build/fit/fitted

$(FITTED): | $(TOOL)
	$(TOOL) fit --tables build/fit --summary fit/summary.csv --mismatch fit/mismatch.csv --runs build/fit/runs
	$(TOOL) monitor fit --rhigh fit/rhigh.csv --rhigh-mismatch fit/rhigh_mismatch.csv --switch fit/switch.csv \
		--gate-cap fit/gate_cap.csv --runs build/fit/monitor_runs
	touch $@

# Calibrate the first-stage delay from the o1 levels of one extracted design, both committed in fit/.
calibration: $(TOOL) $(FITTED)
	$(TOOL) calibrate --levels fit/delay_levels.csv --design fit/delay_calibration_design.toml --out fit/delay_calibration.csv

# Measure the o1 levels on the last sign-off run's extraction, to calibrate again from this design.
delay-levels:
	$(PYTHON_EXE) sim/delay_calibration/run.py build/signoff/comparator/netlists/comparator.spice --out build/delay_calibration/levels.csv

# Size the comparator from the limits, the fitted tables and the delay calibration.
size: $(TOOL) $(FITTED)
	$(TOOL) size --limits signoff/comparator.limits.toml --tables build/fit --mismatch fit/mismatch.csv \
		--calibration fit/delay_calibration.csv --out design/comparator.toml --prediction design/prediction.csv
	python3 tests/faults/make_patches.py

# Views come from the design value alone, because every planted fault rebuilds them in a copy.
views: $(TOOL)
	$(TOOL) views --design design/comparator.toml --netlist cells/comparator.spice \
		--symbol cells/comparator.sym --gds build/gds/comparator.gds --lef build/lef/comparator.lef

# Fitting writes build/fit and the committed summaries in fit/; views never read them.
fit: $(TOOL)
	rm -f $(FITTED)
	$(MAKE) $(FITTED)

# The main job signs off both blocks; the monitor runs even when the comparator fails.
signoff: views monitor-views
	status=0; signoff run signoff/comparator.toml || status=1; \
		signoff run signoff/monitor.toml || status=1; exit $$status

signoff-comparator: views
	signoff run signoff/comparator.toml

signoff-monitor: monitor-views
	signoff run signoff/monitor.toml

# Size the monitor from its limits, the committed fit summaries and the comparator's predictions and tables.
monitor-size: $(TOOL) $(FITTED)
	$(TOOL) monitor size --limits signoff/monitor.limits.toml --comparator design/prediction.csv \
		--out design/monitor.toml --prediction design/monitor_prediction.csv

# The schematic comes from the design value, and xschem netlists it with the kit's xschemrc.
monitor-views: monitor-schematic monitor-symbol
	$(MAKE) monitor-netlist

monitor-symbol: $(TOOL)
	$(TOOL) monitor symbol --out cells/monitor.sym

# The monitor's prediction table and datasheet, run after make signoff-monitor.
monitor-report: $(TOOL)
	$(TOOL) monitor report --prediction design/monitor_prediction.csv --run build/signoff/monitor \
		--limits signoff/monitor.limits.toml --out doc/monitor_prediction.md --datasheet doc/monitor_datasheet.md

monitor-schematic: $(TOOL)
	$(TOOL) monitor schematic --design design/monitor.toml --out cells/monitor.sch

# A planted fault edits the schematic, so this step alone rebuilds the netlist.
monitor-netlist:
	scripts/monitor_netlist.sh cells/monitor.sch cells/monitor.spice

# prediction table, datasheet and Verilog model, run after make signoff
report: $(TOOL)
	$(TOOL) report --prediction design/prediction.csv --values build/signoff/comparator/spec/values.csv \
		--run build/signoff/comparator/report.json --pending signoff/pending --out doc/prediction.md \
		--limits signoff/comparator.limits.toml --verilog cells/comparator.v --datasheet doc/datasheet.md

# The model's testbench expects the worst delay of the run, so it runs after make report.
.PHONY: verilog-test
verilog-test:
	scripts/verilog_test.sh cells/comparator.v build/signoff/comparator/spec/values.csv

# The long Monte Carlo runs outside CI; its report names the run.
mc500: views
	signoff sim signoff/comparator.toml offset cmrr --samples 500 --out build/mc500 > build/mc500.log
	mv build/mc500.log build/mc500/sim.log
	scripts/sim_report.sh build/mc500 doc/mc500.md "500-sample Monte Carlo of the comparator" \
		"The offset and CMRR benches ran with 500 mismatch samples at each CI corner on the extracted netlist." \
		"signoff sim signoff/comparator.toml offset cmrr --samples 500 --out build/mc500" "offset cmrr" \
		"Input offset, mean and 3 sigma" "CMRR over vcm 0.9 V to 1.5 V, every mismatch sample"

# The crossing study runs every binding bench at the crossings, outside CI.
CROSSINGS := ff_2v7_125,sf_2v7_m40,sf_2v7_125,sf_3v6_m40,sf_3v6_125,fs_2v7_m40,fs_2v7_125,fs_3v6_m40,fs_3v6_125
crossings: views
	signoff sim signoff/crossings.toml supply gain cmrr offset delay --corner $(CROSSINGS) --out build/crossings > build/crossings.log
	mv build/crossings.log build/crossings/sim.log
	scripts/sim_report.sh build/crossings doc/crossings.md "Crossing study of the comparator" \
		"The supply, gain, CMRR, offset and delay benches ran on the extracted netlist at each crossing of signoff/crossings.toml, with the rows' own conditions and samples. The two stretch rows that these benches measure are judged too; a stretch row does not bind." \
		"signoff sim signoff/crossings.toml supply gain cmrr offset delay --corner CROSSINGS --out build/crossings" "supply gain cmrr offset delay" \
		"Supply current at 3.6 V and 125 C, ibias included" "Open-loop DC gain" "CMRR over vcm 0.9 V to 1.5 V, every mismatch sample" \
		"Input offset, mean and 3 sigma" "Delay at 10 mV overdrive into 1 pF, worse edge" \
		"CMRR, stretch" "Input offset at 3 sigma, stretch"

# The ibias study runs the gain, CMRR and offset benches at each CI corner with 150 nA and 250 nA, outside CI.
IBIAS_ENDS := tt_3v3_27_150n,tt_3v3_27_250n,ss_2v7_m40_150n,ss_2v7_m40_250n,ff_3v6_125_150n,ff_3v6_125_250n
ibias-ends: views
	signoff sim signoff/ibias_ends.toml gain cmrr offset --corner $(IBIAS_ENDS) --out build/ibias_ends > build/ibias_ends.log
	mv build/ibias_ends.log build/ibias_ends/sim.log
	scripts/sim_report.sh build/ibias_ends doc/ibias_ends.md "Comparator at the ends of the ibias range" \
		"The gain, CMRR and offset benches ran on the extracted netlist at each CI corner with ibias at 150 nA and at 250 nA (signoff/ibias_ends.toml), with the rows' own vcm values and samples. The rows are judged at these settings although the specification sets them at 200 nA, so this run shows margin and is not a sign-off." \
		"signoff sim signoff/ibias_ends.toml gain cmrr offset --corner IBIAS_ENDS --out build/ibias_ends" "gain cmrr offset" \
		"Open-loop DC gain" "CMRR over vcm 0.9 V to 1.5 V, every mismatch sample" "Input offset, mean and 3 sigma" \
		"CMRR, stretch" "Input offset at 3 sigma, stretch"

# The monitor's crossing study runs its benches at the resistor and MOS crossings, outside CI.
MONITOR_CROSSINGS := ss_bcs_m40,ss_bcs_125,ff_wcs_m40,ff_wcs_125,sf_m40,sf_125,fs_m40,fs_125
MONITOR_BENCHES := slow supply temperature fast
.PHONY: monitor-crossings monitor-mc500
monitor-crossings: monitor-views
	mkdir -p build
	signoff sim signoff/monitor_crossings.toml $(MONITOR_BENCHES) --schematic --corner $(MONITOR_CROSSINGS) \
		--out build/monitor_crossings > build/monitor_crossings.log
	mv build/monitor_crossings.log build/monitor_crossings/sim.log
	DESIGN=design/monitor.toml scripts/sim_report.sh build/monitor_crossings doc/monitor_crossings.md "Crossing study of the monitor" \
		"The monitor's benches ran on its schematic netlist at each crossing of signoff/monitor_crossings.toml: ss with the bcs resistor and ff with the wcs resistor, each at -40 C and 125 C, and sf and fs with the typical resistor at -40 C and 125 C, with the rows' own samples. The stretch rows are judged too; a stretch row does not bind." \
		"signoff sim signoff/monitor_crossings.toml $(MONITOR_BENCHES) --schematic --corner MONITOR_CROSSINGS --out build/monitor_crossings" "$(MONITOR_BENCHES)" \
		"Falling threshold, 2.90 V within 2%, mean and 3 sigma, on the slow ramp" \
		"Rising threshold, 3.00 V within 2%, mean and 3 sigma, on the slow ramp" \
		"Rising minus falling threshold, every mismatch sample, on the slow ramp" \
		"Supply current at 3.6 V and 125 C with ok high, ibias and divider included" \
		"Falling threshold's greatest minus least value from -40 C to 125 C" \
		"On the fast ramp, time from vdd falling through 2.90 V until ok is below the instantaneous vdd/2" \
		"On the fast ramp, time from vdd rising through 3.00 V until ok is above the instantaneous vdd/2" \
		"On the fast ramp, crossings of ok through the instantaneous vdd/2 while vdd is above 1 V"

# The monitor's long Monte Carlo runs the slow bench with 500 samples at each CI corner, outside CI.
monitor-mc500: monitor-views
	mkdir -p build
	signoff sim signoff/monitor.toml slow --schematic --samples 500 --out build/monitor_mc500 > build/monitor_mc500.log
	mv build/monitor_mc500.log build/monitor_mc500/sim.log
	DESIGN=design/monitor.toml scripts/sim_report.sh build/monitor_mc500 doc/monitor_mc500.md "500-sample Monte Carlo of the monitor" \
		"The slow-ramp bench ran with 500 mismatch samples at each CI corner on the monitor's schematic netlist." \
		"signoff sim signoff/monitor.toml slow --schematic --samples 500 --out build/monitor_mc500" "slow" \
		"Falling threshold, 2.90 V within 2%, mean and 3 sigma, on the slow ramp" \
		"Rising threshold, 3.00 V within 2%, mean and 3 sigma, on the slow ramp" \
		"Rising minus falling threshold, every mismatch sample, on the slow ramp"

# The own layout checks all run, so one failure does not hide the others.
.PHONY: check-layout
check-layout: views
	status=0; for check in guard_ring latchup wide_metal; do \
		$(PYTHON_EXE) rules/$$check.py build/gds/comparator.gds comparator || status=1; done; exit $$status

test: $(TOOL) $(FITTED)
	$(CARGO) test --locked
	$(PYTHON_EXE) -m unittest discover -s rules/tests -v

lock:
	signoff lock

clean:
	rm -rf build spec
