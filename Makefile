PYTHON ?= python3
# the flow's Python, which has the klayout module
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/agrrx.toml
CORNER ?= tt_0p700v_25c
SETUP := build/.setup
RTL := $(wildcard rtl/*.sv)

.PHONY: lane lane-wires2x lane-long model model-params logic lint channel clock unit signoff test plots lock clean \
	wires2x crossed cputime results budget clock-divider mutants flow

$(SETUP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

lane: $(SETUP)
	signoff sim $(CONFIG) lane --corner $(CORNER) --at wirefactor=1.0

lane-wires2x: $(SETUP)
	signoff sim $(CONFIG) lane --corner $(CORNER) --at wirefactor=2.0

# The lane on the 24-section channel, at tt_0p700v_25c only
lane-long: $(SETUP)
	signoff sim $(CONFIG) lane_long

model: $(SETUP)
	signoff sim $(CONFIG) model --corner $(CORNER)

# The logic bench's typical parameters come from a model bench run at typical.
model-params: $(SETUP)
	signoff sim $(CONFIG) model --corner tt_0p700v_25c
	( echo "# copied by make model-params from the model bench at tt_0p700v_25c"; \
	  cat build/signoff/agrrx.sim.model/spec/model/tt_0p700v_25c*/model_params.txt ) > tests/cases/model_tt.txt

logic: $(SETUP)
	signoff sim $(CONFIG) logic

# The stock OpenROAD flow on rx_logic, routed and timed at its slow and fast corners
flow: $(SETUP)
	signoff sim $(CONFIG) flow

lint:
	verilator --lint-only -Wall --quiet-stats --top-module rx_logic $(RTL)
	yosys -q -p "read_slang $(RTL) --top rx_logic; synth -top rx_logic"

channel: $(SETUP)
	signoff sim $(CONFIG) channel --corner tt_0p700v_25c

clock: $(SETUP)
	signoff sim $(CONFIG) clock --corner $(CORNER)

# The doubled-wire report reads the values of the last `make signoff`.
wires2x: $(SETUP)
	$(PYTHON) -m agrrx.wires2x

# Each block's shortest bench at the crossed corners, outside CI, four ngspice
# processes at a time; `$(PYTHON) -m agrrx.crossed --report-only` rewrites the report.
crossed: $(SETUP)
	$(PYTHON) -m agrrx.crossed

# CPU-minutes per bench and every row at every corner, from the last `make signoff`
cputime: $(SETUP)
	$(PYTHON) -m agrrx.cputime

results: $(SETUP)
	$(PYTHON) -m agrrx.results

# Energy and latency from the block benches of the last `make signoff`, beside the lane's
budget: $(SETUP)
	$(PYTHON) model/budget.py --runs build/signoff/agrrx

# Power of a divider chain for the demux and word clocks, an estimate outside sign-off
clock-divider:
	@mkdir -p build/clock_divider
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" \
	  > build/clock_divider/.spiceinit
	cd build/clock_divider && ROOT=$(CURDIR) ngspice -b $(CURDIR)/benches/clock_divider.sp > run.log 2>&1; \
	  status=$$?; grep -E '^(edges_|error|[a-z_]+_uw|energy_pj|failures)' run.log; \
	  test $$status -eq 0 && grep -q '^failures = 0$$' run.log

# The logic bench on a copy with each patch of tests/mutants applied, outside CI
mutants: $(SETUP)
	$(PYTHON) tests/mutants/run.py --jobs 4

unit: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

test: unit lint signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

plots: $(SETUP)
	$(PYTHON) doc/plots/channel_plot.py
	$(PYTHON) doc/plots/eye_plot.py
	$(PYTHON) doc/plots/eye_plot.py build/signoff/agrrx/spec/lane/ss_0p665v_m40c doc/plots/eye_slow.png
	$(PYTHON) doc/plots/training_plot.py
	$(PYTHON) doc/plots/margin_plot.py
	$(PYTHON_EXE) doc/plots/layout_plot.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
