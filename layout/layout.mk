# Layouts of the Miller OTA and the brown-out comparator, drawn by KLayout from the kit's SG13_dev PCells
KLAYOUT ?= klayout
SG13_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes modules under TMPDIR by fixed names, so each build gets its own
# folder. Builds that share /tmp, such as two fault copies at once, otherwise delete each other's.
build/gds/miller_ota.gds: layout/miller_ota.py layout/placement.py sizing/miller_ota.toml
	mkdir -p build/klayout_tmp
	TMPDIR=$(abspath build/klayout_tmp) KLAYOUT_PATH=$(SG13_KLAYOUT) $(KLAYOUT) -zz -r layout/miller_ota.py

# The comparator's bias cell is the OTA's, drawn with the sizes of the OTA's record.
build/gds/brownout_comp.gds: layout/brownout_comp.py layout/placement.py sizing/brownout_comp.toml sizing/miller_ota.toml
	mkdir -p build/klayout_tmp_comparator
	TMPDIR=$(abspath build/klayout_tmp_comparator) KLAYOUT_PATH=$(SG13_KLAYOUT) $(KLAYOUT) -zz -r layout/brownout_comp.py

# Our own layout rules (guard rings, LU.b, wide-line spacing) on the drawn GDS of each block.
rules: build/gds/miller_ota.gds build/gds/brownout_comp.gds naspole/rules/check.py
	$(KLAYOUT) -zz -rd gds=build/gds/miller_ota.gds -r naspole/rules/check.py
	$(KLAYOUT) -zz -rd gds=build/gds/brownout_comp.gds -r naspole/rules/check.py

# The LEF abstract: each label's metal shape is its pin, in the symbol's order, and all other metal is obstruction.
LEF := build/lef/miller_ota.lef
$(LEF): build/gds/miller_ota.gds layout/lef.py layout/placement.py naspole/pins.py xschem/miller_ota.sym
	mkdir -p $(@D) build/klayout_tmp
	TMPDIR=$(abspath build/klayout_tmp) $(KLAYOUT) -zz -rd gds=build/gds/miller_ota.gds -rd lef=$@ \
		-rd symbol=xschem/miller_ota.sym -r layout/lef.py
