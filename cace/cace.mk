# CACE datasheet of the OTA from our own benches (cace/README.md), included by the main Makefile.

CACE_TEMPLATES := build/cace/templates/.built
CACE_NETLIST := build/cace/netlist/rcx/miller_ota.spice
SIGNOFF_NETLIST := build/signoff/miller_ota/netlists/miller_ota.spice

# CACE runs xschem with the kit's xschemrc, which wants a ~/.xschem folder, and its fit script runs
# numpy in CACE's own process. One parameter at a time, because CACE 2.13 hangs when one parameter
# logs while another one's script runs.
CACE_RUN = mkdir -p $(XSCHEM_HOME)/.xschem && HOME=$(abspath $(XSCHEM_HOME)) OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 \
	$(VENV)/bin/cace --parallel-parameters 1 --no-progress-bar

$(CACE_TEMPLATES): cace/make_templates.py cace/miller_ota.yaml $(wildcard xschem/tb_*.sch) $(INSTALLED)
	$(PY) cace/make_templates.py cace/miller_ota.yaml $(@D)
	touch $@

build/cace/miller_ota.yaml: cace/miller_ota.yaml cace/make_datasheet.py signoff/miller_ota.toml signoff/miller_ota.limits.toml $(INSTALLED)
	$(PY) cace/make_datasheet.py cace/miller_ota.yaml signoff/miller_ota.toml $@

build/cace/miller_ota_tt.yaml: cace/miller_ota.yaml cace/make_datasheet.py signoff/miller_ota.toml signoff/miller_ota.limits.toml $(INSTALLED)
	$(PY) cace/make_datasheet.py --short cace/miller_ota.yaml signoff/miller_ota.toml $@

# CACE extracts the layout again with Magic when this netlist is older than the GDS, so signoff's
# extraction is written after the GDS. Its own --out keeps the report of signoff's last run.
$(CACE_NETLIST): $(GDS)
	signoff extract signoff/miller_ota.toml --out build/cace/extract --to $(@D)

# The full grid on the schematic and on the extracted netlist, each in its own run folder, and then
# doc/miller_ota_datasheet.md from those runs and signoff's last run.
datasheet: $(CACE_TEMPLATES) build/cace/miller_ota.yaml $(CACE_NETLIST)
	rm -rf build/cace/runs/schematic build/cace/runs/rcx
	failed=0; \
	for source in schematic rcx; do \
		$(CACE_RUN) build/cace/miller_ota.yaml -s $$source -j 6 --run-path build/cace/runs/$$source; \
		$(PY) cace/check_run.py --misses-allowed build/cace/miller_ota.yaml build/cace/runs/$$source $$? || failed=1; \
	done; \
	exit $$failed
	$(PY) -m naspole.datasheet

# Every parameter once at tt, 27 degC and 1.2 V, on the netlist of signoff's last run.
datasheet-tt: $(CACE_TEMPLATES) build/cace/miller_ota_tt.yaml $(GDS)
	test $(SIGNOFF_NETLIST) -nt $(GDS) || { echo "datasheet-tt: $(SIGNOFF_NETLIST) is missing or older than $(GDS), run make signoff"; exit 1; }
	mkdir -p $(dir $(CACE_NETLIST))
	cp $(SIGNOFF_NETLIST) $(CACE_NETLIST)
	rm -rf build/cace/runs/tt
	$(CACE_RUN) build/cace/miller_ota_tt.yaml -s rcx -j 4 --run-path build/cace/runs/tt; \
	$(PY) cace/check_run.py build/cace/miller_ota_tt.yaml build/cace/runs/tt $$?
