# Naspole: stamp, netlist, draw and sign off the Miller OTA and the brown-out comparator.
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
PYTHON311 ?= python3.11
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

NETLIST := build/netlist/miller_ota.spice
BENCHES := $(patsubst xschem/tb_%.sch,build/benches/%.spice,$(wildcard xschem/tb_*.sch))
GDS := build/gds/miller_ota.gds
COMPARATOR_GDS := build/gds/brownout_comp.gds
TABLES := build/tables/.built
COMPARATOR_NETLIST := build/netlist/brownout_comp.spice
COMPARATOR_BENCHES := $(patsubst xschem/brownout_comp/tb_%.sch,build/benches/brownout_comp/%.spice,\
	$(wildcard xschem/brownout_comp/tb_*.sch))
OSDI := build/veriloga/miller_ota.osdi
EXTRACTED := build/extracted/miller_ota.spice

.PHONY: all test size search measure stamp views ota-views comparator-views rules pytest tables predict signoff report datasheet datasheet-tt crossings clean
.DELETE_ON_ERROR:

all: size
	$(MAKE) stamp
	$(MAKE) signoff
	$(MAKE) report

# The venv's python is a link to the system's interpreter, so the stamp is a file of our own.
INSTALLED := $(VENV)/.installed
$(INSTALLED): pyproject.toml
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test,cace]'
	touch $@

stamp: $(INSTALLED)
	$(PY) -m naspole.cli stamp miller_ota
	$(PY) -m naspole.cli stamp brownout_comp

include xschem/netlist.mk
include xschem/benches.mk
include layout/layout.mk
include cace/cace.mk

# Each block's views, so that a fault's copy builds only the block it tests.
ota-views: $(NETLIST) $(BENCHES) $(GDS) $(LEF)
comparator-views: $(COMPARATOR_NETLIST) $(COMPARATOR_BENCHES) $(COMPARATOR_GDS)
views: ota-views comparator-views

# Each block is signed off whole, the comparator also where the OTA fails.
signoff: views rules
	status=0; \
	signoff run signoff/miller_ota.toml || status=1; \
	signoff run signoff/brownout_comp.toml || status=1; \
	exit $$status

# The crossing study, outside CI (doc/crossings.md). signoff sim extracts the layout itself.
# Another job may be timing CI on this machine, so the study keeps to three cores unless told.
CROSSING_JOBS ?= 3
crossings: views $(INSTALLED)
	$(PY) -m naspole.cli crossings --jobs $(CROSSING_JOBS)

# The predictions beside the figures of the last sign-off, and the layout's own offset beside the schematic's.
report: $(INSTALLED)
	$(PY) -m naspole.cli report
	$(PY) -m naspole.cli layout-offset

# gm/ID tables of the lv devices and the passives at every corner, with every finger width and
# length that a candidate of the sizing can have, swept on all the CPUs we may use. The structure in
# naspole/size.py sets those widths and lengths, but it is no prerequisite, because the offset_mirror
# fault patches that file and its copy would sweep again. Delete build/tables after changing it.
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
$(TABLES): $(INSTALLED) naspole/devices/sweep.py naspole/devices/passives.py naspole/ngspice.py \
		sizing/miller_ota.targets.toml $(MODELS)/cornerMOSlv.lib $(MODELS)/cornerRES.lib $(MODELS)/cornerCAP.lib
	$(PY) -m naspole.cli tables --out build/tables --targets sizing/miller_ota.targets.toml
	touch $@

tables: $(TABLES)

# The sizing record is committed, and `make size` writes it again from its own choices and the tables.
size: $(TABLES)
	$(PY) -m naspole.cli size

# The search of the design choices, outside CI. It writes sizing/miller_ota.candidates.toml.
search: $(TABLES)
	$(PY) -m naspole.cli search

# The search's best candidates through every bench of signoff, each in its own copy, outside CI.
measure: $(TABLES)
	$(PY) -m naspole.measure

predict: $(TABLES)
	$(PY) -m naspole.cli predict

# The Verilog-A model, compiled for ngspice, and the RC-extracted netlist that its test runs beside it.
$(OSDI): veriloga/miller_ota.va
	mkdir -p $(@D)
	openvaf veriloga/miller_ota.va -o $@

$(EXTRACTED): $(GDS) $(NETLIST) signoff/miller_ota.toml
	signoff extract signoff/miller_ota.toml miller_ota

# The tests read the built benches and tables, the LEF, the model's OSDI and the extracted netlist.
pytest: $(INSTALLED) $(NETLIST) $(BENCHES) $(COMPARATOR_BENCHES) $(LEF) $(TABLES) $(OSDI) $(EXTRACTED)
	$(PY) -m pytest -q

# The tests read the committed schematics, so `make test` never stamps first. The report then
# fails where a miss at tt has no row in signoff/pending, layout-offset where a block's layout moves its offset
# at tt, and cace-compare where CACE's short run parts from signoff's figures at tt.
test: pytest
	$(MAKE) signoff
	$(MAKE) datasheet-tt
	$(PY) -m naspole.cli report --pending signoff/pending
	$(PY) -m naspole.cli layout-offset
	$(PY) -m naspole.cli layout-offset --row trip_center --sizes sizing/brownout_comp.toml \
		--schematic tests/fixtures/comparator_center.toml --run build/signoff/brownout_comp
	$(PY) -m naspole.cli cace-compare

clean:
	rm -rf build
