# Netlists of the testbenches, included by the main Makefile. The OTA's are xschem/tb_*.sch and the
# comparator's xschem/brownout_comp/tb_*.sch.

XSCHEM ?= xschem
XSCHEM_HOME ?= build/xschem_home
BENCH_CELLS := xschem/miller_ota.sym xschem/miller_ota.sch xschem/beta_bias.sym xschem/beta_bias.sch xschem/xschemrc
COMPARATOR_BENCH_CELLS := xschem/brownout_comp.sym xschem/brownout_comp.sch xschem/beta_bias.sym \
	xschem/beta_bias.sch xschem/xschemrc

# As for the cell netlist, xschem runs with its own HOME and the kit named in PDK.
# xschem can exit 0 with a symbol missing, so the deck is checked before it replaces the target.
# $(1) is the block that the bench instantiates as xdut.
define bench
	mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	rm -f $@ $@.tmp
	HOME=$(abspath $(XSCHEM_HOME)) PDK=ihp-sg13g2 $(XSCHEM) --rcfile xschem/xschemrc -n -s -q -x \
		--tcl 'set undo_type memory' -o $(@D) -N $(@F).tmp $<
	grep -q '^xdut vdd GND .* $(1)$$' $@.tmp
	grep -q '^\.control$$' $@.tmp
	! grep -q 'IS MISSING' $@.tmp
	mv $@.tmp $@
endef

build/benches/%.spice: xschem/tb_%.sch $(BENCH_CELLS)
	$(call bench,miller_ota)

build/benches/brownout_comp/%.spice: xschem/brownout_comp/tb_%.sch $(COMPARATOR_BENCH_CELLS)
	$(call bench,brownout_comp)
