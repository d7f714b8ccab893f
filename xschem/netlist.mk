# Netlisting of the blocks' schematics, included by the main Makefile.

XSCHEM ?= xschem
XSCHEM_HOME := build/xschem_home
NETLIST_SOURCES := xschem/miller_ota.sch xschem/beta_bias.sch xschem/miller_ota.sym xschem/beta_bias.sym xschem/xschemrc
COMPARATOR_SOURCES := xschem/brownout_comp.sch xschem/beta_bias.sch xschem/brownout_comp.sym xschem/beta_bias.sym \
	xschem/xschemrc

# xschem runs with an empty HOME and the kit named in PDK, since the kit's xschemrc reads both.
# The netlist is written under a temporary name and checked before it replaces the target.
# $(1) is the block, whose ports are vdd vss inp inn out.
define netlist
	test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/xschem"
	mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	rm -f $@ $@.tmp
	HOME=$(abspath $(XSCHEM_HOME)) PDK=ihp-sg13g2 $(XSCHEM) --rcfile xschem/xschemrc -n -s -q -x \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F).tmp xschem/$(1).sch
	grep -q '^\.subckt $(1) vdd vss inp inn out$$' $@.tmp
	grep -q '^\.subckt beta_bias vdd vss pbias$$' $@.tmp
	! grep -q 'IS MISSING' $@.tmp
	mv $@.tmp $@
endef

build/netlist/miller_ota.spice: $(NETLIST_SOURCES)
	$(call netlist,miller_ota)

build/netlist/brownout_comp.spice: $(COMPARATOR_SOURCES)
	$(call netlist,brownout_comp)
