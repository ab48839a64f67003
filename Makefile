PYTHON ?= python3
RAIGM = $(PYTHON) -m raigm
CELL = rectifier

.PHONY: all rectifier netlist layout test check signoff clean

all: rectifier

rectifier: netlist layout

netlist: build/$(CELL)/$(CELL).spice

build/$(CELL)/$(CELL).spice: cells/$(CELL)/$(CELL).sch cells/$(CELL)/sizing.toml
	$(RAIGM) netlist $(CELL)

layout: build/$(CELL)/$(CELL).gds

build/$(CELL)/$(CELL).gds: build/$(CELL)/$(CELL).spice cells/$(CELL)/sizing.toml $(wildcard raigm/layout/*)
	$(RAIGM) layout $(CELL)

test:
	$(PYTHON) -m pytest -q

signoff: rectifier
	signoff run signoff/$(CELL).toml

check: rectifier test
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
