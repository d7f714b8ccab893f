# Layout of the Miller OTA, drawn by KLayout from the kit's SG13_dev PCells
KLAYOUT ?= klayout
SG13_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes modules under TMPDIR by fixed names, so each build gets its own
# folder. Builds that share /tmp, such as two fault copies at once, otherwise delete each other's.
build/gds/miller_ota.gds: layout/miller_ota.py layout/placement.py sizing/miller_ota.toml
	mkdir -p build/klayout_tmp
	TMPDIR=$(abspath build/klayout_tmp) KLAYOUT_PATH=$(SG13_KLAYOUT) $(KLAYOUT) -zz -r layout/miller_ota.py

# Our own layout rules (guard rings, LU.b, wide-line spacing) on the drawn GDS.
rules: build/gds/miller_ota.gds naspole/rules/check.py
	$(KLAYOUT) -zz -rd gds=build/gds/miller_ota.gds -r naspole/rules/check.py

# The LEF abstract: each label's metal shape is its pin, in the symbol's order, and all other metal is obstruction.
LEF := build/lef/miller_ota.lef
$(LEF): build/gds/miller_ota.gds layout/lef.py layout/placement.py naspole/pins.py xschem/miller_ota.sym
	mkdir -p $(@D) build/klayout_tmp
	TMPDIR=$(abspath build/klayout_tmp) $(KLAYOUT) -zz -rd gds=build/gds/miller_ota.gds -rd lef=$@ \
		-rd symbol=xschem/miller_ota.sym -r layout/lef.py
