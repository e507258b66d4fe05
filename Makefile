PYTHON ?= python3
VENV := build/venv
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
SEED ?= 7
# the drawn blocks' own configurations run beside the read path's, whose log comes first
BLOCKS := sa cell ladder
ROWS ?= all
JOBS ?= 3

.PHONY: die test unit signoff gds picture wires crossings longruns saoffset300 trim300 cellpair300 ladder30 stability20 identity20 scurve plots tables generated clean

die: $(VENV)/ready
	$(RUN) python3 tools/read_die.py --seed $(SEED) --rows $(ROWS) --jobs $(JOBS)

test: gds unit signoff

unit: $(VENV)/ready
	$(RUN) python3 -m pytest -q tests

signoff: $(VENV)/ready
	mkdir -p build/logs
	status=0; \
	for block in $(BLOCKS); do \
		($(RUN) signoff run signoff/$$block.toml > build/logs/$$block.log 2>&1; echo $$? > build/logs/$$block.status) & \
	done; \
	$(RUN) signoff run signoff/ferlatch.toml || status=1; \
	wait; \
	for block in $(BLOCKS); do \
		cat build/logs/$$block.log; [ "$$(cat build/logs/$$block.status)" = 0 ] || status=1; \
	done; \
	exit $$status

gds: $(VENV)/ready
	$(RUN) python3 layout/fl_sa.py build/gds/fl_sa.gds
	$(RUN) python3 layout/fl_cell.py build/gds/fl_cell.gds build/gds/fl_array.gds
	$(RUN) python3 layout/fl_ladder.py build/gds/fl_ladder.gds
	mkdir -p build/lvs
	$(RUN) python3 circuits/gen_array.py --bare > build/lvs/fl_array.sp

picture: gds
	$(RUN) python3 layout/picture.py build/gds/fl_sa.gds doc/fl_sa_layout.png
	$(RUN) python3 layout/picture.py build/gds/fl_cell.gds doc/fl_cell_layout.png --size 960x200
	$(RUN) python3 layout/picture.py build/gds/fl_array.gds doc/fl_array_layout.png --size 960x480
	$(RUN) python3 layout/picture.py build/gds/fl_ladder.gds doc/fl_ladder_layout.png --size 900x520

# the drawn array's line loads for the schematic fl_array, then fl_array itself
wires: gds
	$(RUN) signoff extract signoff/cell.toml fl_array fl_cell
	$(RUN) python3 tools/array_wires.py build/extracted/fl_array.spice build/extracted/fl_cell.spice > circuits/fl_array_wires.csv
	$(PYTHON) circuits/gen_array.py > circuits/fl_array.sp

crossings: $(VENV)/ready
	$(RUN) python3 tools/crossings.py

longruns: $(VENV)/ready
	$(RUN) python3 tools/longruns.py

saoffset300 trim300 cellpair300 ladder30: $(VENV)/ready
	$(RUN) python3 tools/longruns.py $@

stability20: $(VENV)/ready
	$(RUN) python3 tools/stability_seeds.py --seeds 20 --jobs $(JOBS)

identity20: $(VENV)/ready
	$(RUN) python3 tools/identity_seeds.py --seeds 20 --jobs $(JOBS)

scurve: $(VENV)/ready
	mkdir -p build/scurve
	printf '%s\n' tt ss_cold ff_hot fs_cold sf_hot | SCURVE_DECISIONS=252 SCURVE_LEVELS=-1,-0.5,0.5,1 \
		xargs -P $(JOBS) -I{} sh -c '$(RUN) signoff sim signoff/ferlatch.toml scurve --corner {} \
		--out build/scurve/{} > build/scurve/{}.txt 2>&1 && cp build/scurve/{}/spec/scurve/{}/command.log build/scurve/{}.figures'

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

plots: $(VENV)/ready
	$(RUN) python3 tools/plots.py build/signoff/ferlatch doc/plots --seeds build/identity/stability.csv

tables: $(VENV)/ready
	$(RUN) python3 tools/gmid.py

generated:
	$(PYTHON) circuits/gen_array.py > circuits/fl_array.sp
	$(PYTHON) benches/gen_read.py > benches/read.sp
	for bench in saresolve sadelay saenergy; do $(PYTHON) benches/gen_sa.py $$bench > benches/$$bench.sp; done
	for bench in cellpair ladder ladderstep; do $(PYTHON) benches/gen_path.py $$bench > benches/$$bench.sp; done

clean:
	rm -rf build
