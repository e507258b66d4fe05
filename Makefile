PYTHON ?= python3
VENV := build/venv
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
SEED ?= 7
ROWS ?= 0

.PHONY: die test unit signoff tables generated clean

die: $(VENV)/ready
	$(RUN) python3 tools/read_die.py --seed $(SEED) --rows $(ROWS)

test: unit signoff

unit: $(VENV)/ready
	$(RUN) python3 -m pytest -q tests

signoff: $(VENV)/ready
	$(RUN) signoff run signoff/ferlatch.toml

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

tables: $(VENV)/ready
	$(RUN) python3 tools/gmid.py

generated:
	$(PYTHON) circuits/gen_array.py > circuits/fl_array.sp
	$(PYTHON) benches/gen_read.py > benches/read.sp
	for bench in saresolve sadelay saenergy; do $(PYTHON) benches/gen_sa.py $$bench > benches/$$bench.sp; done

clean:
	rm -rf build spec
