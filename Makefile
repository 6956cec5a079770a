# fo16: build every view from source, sign off, test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
JOBS ?= 2
BUILD := build/fo16
CORNERS := tt_025C_1v80 ss_100C_1v60
FAST := ff_n40C_1v95

CELLS := $(sort $(basename $(notdir $(wildcard fo16/sticks/*.stick))))
CELL ?= $(CELLS)

TOOLS := .venv/tools/bin/python
HDL21 := .venv/hdl21/bin/python
NETLISTER ?= hdl21
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGE := bin/stage

.PHONY: all venv gds cdl lef mag maglef extract lib lib-ff verilog views datasheet block bank-report vs-hd foqa hd-report signoff corners pytest test clean

all: gds cdl lef maglef extract lib verilog

# Python environments
.venv/tools/.installed: requirements.txt foqa/pyproject.toml
	rm -rf .venv/tools
	$(PYTHON) -m venv .venv/tools
	.venv/tools/bin/pip install -q --disable-pip-version-check -r requirements.txt
	.venv/tools/bin/pip install -q --disable-pip-version-check -e ./foqa
	touch $@

.venv/hdl21/.installed: fo16/schematics/requirements.txt
	rm -rf .venv/hdl21
	$(PYTHON) -m venv .venv/hdl21
	.venv/hdl21/bin/pip install -q --disable-pip-version-check -r fo16/schematics/requirements.txt
	touch $@

venv: .venv/tools/.installed $(if $(filter hdl21,$(NETLISTER)),.venv/hdl21/.installed)

# Layout, schematics and abstracts
# Each build also rewrites the library files (fo16.gds, fo16.cdl, fo16.lef) from the files of every cell in CELLS,
# so a build with CELL= needs the other cells built once.
gds: .venv/tools/.installed
	$(STAGE) gds timeout 300 $(TOOLS) -m fo16.layout --out $(BUILD)/gds --library $(CELL)
	cp fo16/rules.toml $(BUILD)/rules.toml

ifeq ($(NETLISTER),hdl21)
cdl: .venv/hdl21/.installed
	$(STAGE) cdl timeout 300 $(HDL21) -m fo16.schematics --out $(BUILD) --netlister hdl21 --library $(CELL)
else
cdl:
	$(STAGE) cdl timeout 300 $(PYTHON) -m fo16.schematics --out $(BUILD) --netlister plain --library $(CELL)
endif

lef mag: gds cdl
	mkdir -p build/logs
	FO16_BUILD=$(BUILD) FO16_SITE=fo16site FO16_CELLS="$(CELL)" $(STAGE) lef timeout 600 $(MAGIC) fo16/abstract/views.tcl > build/logs/views.log 2>&1 \
		|| { tail -20 build/logs/views.log; exit 1; }
	grep "^stage" build/logs/views.log
	grep -q "^views: done" build/logs/views.log
	$(PYTHON) fo16/abstract/library.py --lef $(BUILD)/lef --library --members "$(CELLS)" $(CELL)

maglef: lef
	FO16_BUILD=$(BUILD) FO16_CELLS="$(CELL)" timeout 600 $(MAGIC) fo16/abstract/maglef.tcl > build/logs/maglef.log 2>&1 \
		|| { tail -20 build/logs/maglef.log; exit 1; }
	grep -q "^maglef: done" build/logs/maglef.log

# Extraction, characterisation and the models read from Liberty
extract: gds cdl
	$(STAGE) extraction timeout 600 signoff extract signoff/fo16.toml

lib: extract lef .venv/tools/.installed
	$(STAGE) characterisation timeout 1200 $(TOOLS) -m fo16.char $(foreach corner,$(CORNERS),--corner $(corner)) --jobs $(JOBS)

# The fast corner, on the same extracted netlists; CI builds tt and ss alone
lib-ff: extract lef .venv/tools/.installed
	$(STAGE) characterisation-ff timeout 1200 $(TOOLS) -m fo16.char --corner $(FAST) --jobs $(JOBS)

verilog: lib
	$(TOOLS) -m fo16.char.verilog --lib $(BUILD)/lib/fo16__tt_025C_1v80.lib --out $(BUILD)/verilog

# Committed copies of the views, which signoff holds equal to the built ones
views:
	mkdir -p lef lib verilog cdl
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/cdl/*.cdl cdl/

# The Schmitt trigger's datasheet, from the last signoff run and the Liberty files
DATASHEET ?= doc/datasheets/fo16_schmitt_2.md
datasheet: .venv/tools/.installed
	$(TOOLS) -m fo16.bench.datasheet --out $(DATASHEET)

# The routed bank, on what make built: OpenROAD-flow-scripts on the netlist, then its instances against the netlist
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/flow/results/fo16/bank/base
# The flow's stages must run one after another: under make -j its Makefile starts them out of order.
block: .venv/tools/.installed
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)/flow build/logs
	$(STAGE) block sh -c 'timeout 480 $(MAKE) -j 1 --no-print-directory -C $(BLOCK)/flow -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk BLOCK_DIR=$(CURDIR)/block NUM_CORES=$(JOBS) > build/logs/block.log 2>&1 \
		|| { tail -30 build/logs/block.log; exit 1; }'
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.spef $(BLOCK)/
	cp $(BLOCK)/flow/logs/fo16/bank/base/5_2_route.log $(BLOCK)/
	$(TOOLS) -m fo16.block.instances --netlist block/bank.v --odb $(BLOCK)/6_final.odb

# reports/bank.md, from the last make block
bank-report: .venv/tools/.installed
	$(TOOLS) -m fo16.block.report

# fo16 beside the kit's hd: pin access by foqa pins on both, and one point of hd's tables simulated again
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
vs-hd: .venv/tools/.installed
	mkdir -p build/versus
	signoff extract signoff/fo16.toml sky130_fd_sc_hd__inv_4
	.venv/tools/bin/foqa pins --lib $(BUILD) -o build/versus/pins_fo16.json > /dev/null
	.venv/tools/bin/foqa pins --lib $(HD) -o build/versus/pins_hd.json > /dev/null || test $$? -eq 1
	$(TOOLS) -m fo16.bench.kit_sim > build/versus/kit_sim.txt || test $$? -eq 1
	$(TOOLS) -m fo16.bench.versus --pins-fo16 build/versus/pins_fo16.json --pins-hd build/versus/pins_hd.json --sim build/versus/kit_sim.txt

# Every foqa check on fo16, abut on all of its junctions; it must find nothing. The kit's hd gets a fixed sample in
# pytest, and its whole run in hd-report.
foqa: .venv/tools/.installed
	rm -rf build/foqa && mkdir -p build/foqa
	$(STAGE) foqa timeout 900 .venv/tools/bin/foqa check --pdk $(PDK_ROOT)/sky130A --lib $(BUILD) -j $(JOBS) --folder build/foqa/abut \
		-o build/foqa/fo16.json

# foqa over the kit's hd, abut on every junction, outside make test: about three hours on 2 cores. A run that stopped
# goes on from its batches with the same command; reports/sky130_fd_sc_hd.md is written from its JSON and the labels
# of the sampled records (python -m foqa.summary ... --list prints the sample to label).
HD_RUN := build/hd
HD_CHECK := .venv/tools/bin/foqa check --lib $(HD) --pairs all -j $(JOBS) -o $(HD_RUN)/hd.json
hd-report: .venv/tools/.installed
	mkdir -p $(HD_RUN)
	if [ -f $(HD_RUN)/abut/plan.json ]; then \
		echo "command: $(HD_CHECK) --resume $(HD_RUN)/abut" >> $(HD_RUN)/run.txt; \
		/usr/bin/time -v -o $(HD_RUN)/time.txt $(HD_CHECK) --resume $(HD_RUN)/abut || test $$? -eq 1; \
	else \
		{ echo "command: $(HD_CHECK) --folder $(HD_RUN)/abut"; echo "commit: $$(git rev-parse HEAD)$$(git status --porcelain foqa | grep -q . && echo ', with foqa changed')"; \
		  echo "machine: $$(nproc) cores, $$(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | xargs), $$(free -g | awk '/Mem/ {print $$2}') GB, $$(uname -sr)"; \
		  echo "started: $$(date -u +%FT%TZ)"; } > $(HD_RUN)/run.txt; \
		/usr/bin/time -v -o $(HD_RUN)/time.txt $(HD_CHECK) --folder $(HD_RUN)/abut || test $$? -eq 1; \
	fi
	$(TOOLS) -m foqa.summary --report $(HD_RUN)/hd.json --run $(HD_RUN)/run.txt --time $(HD_RUN)/time.txt \
		--labels reports/sky130_fd_sc_hd.labels.toml --name sky130_fd_sc_hd -o reports/sky130_fd_sc_hd.md

# Sign-off and tests, on what is built
signoff:
	$(STAGE) signoff timeout 2400 signoff run signoff/fo16.toml

# Sign-off at tt, ss and ff, outside make test; its spec table goes to reports/fo16-ff.md
corners: all block lib-ff
	$(STAGE) signoff-ff timeout 3600 signoff run signoff/fo16-ff.toml
	$(TOOLS) -m fo16.bench.spec_report --name fo16-ff

pytest: .venv/tools/.installed
	$(STAGE) pytest timeout 1500 $(TOOLS) -m pytest -q tests

test:
	$(STAGE) install $(MAKE) --no-print-directory venv
	$(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory block
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory foqa
	$(MAKE) --no-print-directory pytest
	sheet=$$(mktemp --suffix=.md); trap 'rm -f "$$sheet"' EXIT; \
	$(MAKE) --no-print-directory datasheet DATASHEET="$$sheet" || exit 1; \
	diff -u doc/datasheets/fo16_schmitt_2.md "$$sheet" \
		|| { echo "error: doc/datasheets/fo16_schmitt_2.md differs from the datasheet of this build (above); run make datasheet and commit it"; exit 1; }

clean:
	rm -rf build
