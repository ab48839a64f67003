PYTHON ?= python3
RAIGM = $(PYTHON) -m raigm
CELL = rectifier

TABLE_CORNERS = tt ss ff
TABLE_DEVICES = nfet_01v8_lvt pfet_01v8_lvt
TABLES = $(foreach c,$(TABLE_CORNERS),$(foreach d,$(TABLE_DEVICES),build/tables/$(c)/$(d).npz))
# ngspice processes at once in the mismatch fit (default: every core this process may use)
JOBS ?=

.PHONY: all rectifier netlist layout lef rules picture tables models test check signoff clean

all: rectifier tables

rectifier: netlist layout lef

netlist: build/$(CELL)/$(CELL).spice

build/$(CELL)/$(CELL).spice: cells/$(CELL)/$(CELL).sch cells/$(CELL)/$(CELL).sym cells/$(CELL)/sizing.toml
	$(RAIGM) netlist $(CELL)

layout: build/$(CELL)/$(CELL).gds

build/$(CELL)/$(CELL).gds: build/$(CELL)/$(CELL).spice cells/$(CELL)/sizing.toml $(wildcard raigm/layout/*)
	$(RAIGM) layout $(CELL)

# Abstract for the level above; lef/CELL.lef is a committed copy that the sign-off holds to it
lef: build/lef/$(CELL).lef

build/lef/$(CELL).lef: build/$(CELL)/$(CELL).gds raigm/layout/lef.tcl
	CELL=$(CELL) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc raigm/layout/lef.tcl > build/lef.log 2>&1 || { tail -20 build/lef.log; exit 1; }
	test -s $@

# Committed picture of the layout for the notes
picture: doc/$(CELL)/layout.png

doc/$(CELL)/layout.png: build/$(CELL)/$(CELL).gds raigm/layout/picture.py
	$(PYTHON) -m raigm.layout.picture $< $@

# Guard rings of the matched pairs
rules: build/$(CELL)/$(CELL).gds
	$(PYTHON) rules/guard_ring.py build/$(CELL)/$(CELL).gds cells/$(CELL)/sizing.toml

# gm/ID tables: one ngspice process a corner and device; mismatch fit: one process a sample
tables: $(TABLES) build/tables/tt/pelgrom.json

build/tables/%.npz: raigm/table.py raigm/spice.py raigm/kit.py
	$(RAIGM) table --device $(notdir $*) --corner $(patsubst %/,%,$(dir $*))

build/tables/tt/pelgrom.json: raigm/pelgrom.py raigm/table.py raigm/spice.py raigm/kit.py
	$(RAIGM) pelgrom --corner tt $(if $(JOBS),-j $(JOBS))

# Behavioural view, loaded by ngspice through OSDI. OpenVAF tunes for the build machine's own CPU
# unless told otherwise, so the target is generic.
OPENVAF ?= openvaf

models: build/models/$(CELL).osdi

build/models/%.osdi: models/%.va
	@mkdir -p $(@D)
	$(OPENVAF) --target_cpu generic $< -o $@

# The tests read the tables, the cell's netlist and layout, and the compiled view
test: tables rectifier models
	$(PYTHON) -m pytest -q

signoff:
	$(RAIGM) signoff $(CELL)

# The datasheet of this run goes to build/, because the committed one names the run it came from
check: test rules
	$(RAIGM) signoff $(CELL)
	$(RAIGM) datasheet $(CELL) --name "this sign-off run" --out build/$(CELL)/datasheet

clean:
	rm -rf build
