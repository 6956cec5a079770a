# fo16: build every view from source, sign off, test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
JOBS ?= 2
BUILD := build/fo16

CELLS := $(sort $(basename $(notdir $(wildcard fo16/sticks/*.stick))))
CELL ?= $(CELLS)
# The library files (fo16.gds, fo16.lef, fo16.cdl, fo16.v) are written only when every cell is built.
WHOLE := $(if $(filter-out $(CELL),$(CELLS)),,yes)

TOOLS := .venv/tools/bin/python
HDL21 := .venv/hdl21/bin/python
NETLISTER ?= hdl21
MAGIC := timeout 600 magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv gds cdl lef mag maglef verilog extract signoff pytest test clean

all: gds cdl lef maglef verilog

# Python environments
.venv/tools/.installed: requirements.txt
	rm -rf .venv/tools
	$(PYTHON) -m venv .venv/tools
	.venv/tools/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

.venv/hdl21/.installed: fo16/schematics/requirements.txt
	rm -rf .venv/hdl21
	$(PYTHON) -m venv .venv/hdl21
	.venv/hdl21/bin/pip install -q --disable-pip-version-check -r fo16/schematics/requirements.txt
	touch $@

venv: .venv/tools/.installed $(if $(filter hdl21,$(NETLISTER)),.venv/hdl21/.installed)

# Layout, schematics and abstracts
gds: .venv/tools/.installed
	$(TOOLS) -m fo16.layout --out $(BUILD)/gds $(if $(WHOLE),,$(CELL))

ifeq ($(NETLISTER),hdl21)
cdl: .venv/hdl21/.installed
	$(HDL21) -m fo16.schematics --out $(BUILD) --netlister hdl21 $(if $(WHOLE),,$(CELL))
else
cdl:
	$(PYTHON) -m fo16.schematics --out $(BUILD) --netlister plain $(if $(WHOLE),,$(CELL))
endif

lef mag: gds cdl
	mkdir -p build/logs
	FO16_BUILD=$(BUILD) FO16_SITE=fo16site FO16_CELLS="$(CELL)" $(MAGIC) fo16/abstract/views.tcl > build/logs/views.log 2>&1 \
		|| { tail -20 build/logs/views.log; exit 1; }
	grep -q "^views: done" build/logs/views.log
	$(PYTHON) fo16/abstract/library.py --lef $(BUILD)/lef $(if $(WHOLE),--library) $(CELL)

maglef: lef
	mkdir -p build/logs
	FO16_BUILD=$(BUILD) FO16_CELLS="$(CELL)" $(MAGIC) fo16/abstract/maglef.tcl > build/logs/maglef.log 2>&1 \
		|| { tail -20 build/logs/maglef.log; exit 1; }
	grep -q "^maglef: done" build/logs/maglef.log

verilog:
	mkdir -p $(BUILD)/verilog
	cp $(foreach cell,$(CELL),fo16/verilog/$(cell).v) $(BUILD)/verilog/
	$(if $(WHOLE),cat $(foreach cell,$(CELLS),fo16/verilog/$(cell).v) > $(BUILD)/verilog/fo16.v)

# Sign-off
extract:
	timeout 600 signoff extract signoff/fo16.toml

signoff:
	timeout 2400 signoff run signoff/fo16.toml

pytest: .venv/tools/.installed
	timeout 900 $(TOOLS) -m pytest -q tests

# Each stage prints its time, so CI shows where the budget goes.
define stage
	@start=$$(date +%s); $(MAKE) --no-print-directory $(2); status=$$?; \
		echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

test:
	$(call stage,install,venv)
	$(call stage,cells and views,all)
	$(call stage,extraction,extract)
	$(call stage,signoff,signoff)
	$(call stage,pytest,pytest)

clean:
	rm -rf build
