PYTHON ?= python3
CONFIG := signoff/agrrx.toml
CORNER ?= tt_0p700v_25c
SETUP := build/.setup

.PHONY: lane channel clock unit signoff test plots lock clean

$(SETUP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

lane: $(SETUP)
	signoff sim $(CONFIG) lane --corner $(CORNER)

channel: $(SETUP)
	signoff sim $(CONFIG) channel --corner tt_0p700v_25c

clock: $(SETUP)
	signoff sim $(CONFIG) clock --corner $(CORNER)

unit: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

plots: $(SETUP)
	$(PYTHON) doc/plots/channel_plot.py
	$(PYTHON) doc/plots/eye_plot.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
