PYTHON ?= python3
CONFIG := signoff/agrrx.toml
CORNER ?= tt_0p700v_25c

.PHONY: lane channel unit signoff test plots lock clean

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

channel:
	signoff sim $(CONFIG) channel --corner tt_0p700v_25c

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

plots:
	$(PYTHON) doc/plots/channel_plot.py
	$(PYTHON) doc/plots/eye_plot.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
