PEX_CELLS := ngc_unit ngc_array ngc_bias
# labels that name inner nets in the extraction without being ports: the unit's coupled
# gates, whose wiring make wiring reads
PEX_KEEP_ngc_unit := gp gn
# the nets that bbtia's transients guard, labelled in its top cell
PEX_KEEP_bbtia := $(shell tail -n +2 design/bbtia/guard.csv | cut -d, -f1)

.PHONY: pex
pex: $(PEX_CELLS:%=build/pex/%.spice)

# magic runs in the cell's own folder so that what it leaves stays there
$(PEX_CELLS:%=build/pex/%.spice): build/pex/%.spice: build/gds/%.gds build/netlist/%.spice \
    layout/extract.tcl wangle/pex.py mk/pex.mk | setup
	rm -rf $@ build/pex/$*
	mkdir -p build/pex/$*
	cd build/pex/$* && PEX_CELL=$* PEX_GDS=$(CURDIR)/build/gds/$*.gds PEX_KEEP="$(PEX_KEEP_$*)" \
	    PEX_PORTS="$$(awk '$$1 == ".subckt" && $$2 == "$*" {$$1 = $$2 = ""; print; exit}' $(CURDIR)/build/netlist/$*.spice)" \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl </dev/null >magic.log 2>&1 \
	    || { tail -n 20 magic.log; echo "make pex: magic failed on $*, see build/pex/$*/magic.log"; exit 1; }
	$(PYTHON) -m wangle.pex $* --merged build/pex/$*/merged.spice --each build/pex/$*/each.spice \
	    --schematic build/netlist/$*.spice --keep "$(PEX_KEEP_$*)" --out $@
