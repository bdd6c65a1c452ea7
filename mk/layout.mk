# Netlists and layouts of the drawn cells; included by the Makefile.
#
#   make netlists   build/netlist/ngc_unit.spice      LVS netlist, the schematic that signoff reads
#                   build/netlist/ngc_unit.sim.spice  simulation netlist, a .subckt without models
#   make layout     build/gds/ngc_unit.gds
#
# The schematic includes design/ngc_unit/ngc_unit_params.spice; both netlists carry those
# .param lines inside the .subckt instead of the .include: netgen crashes on an .include
# inside a subcircuit, and the sizes stay local to the cell in a bench that holds other
# cells. xschem gets a HOME under build/ (it needs ~/.xschem, and CI's HOME is empty).

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set (the directory that holds sky130A))
endif

NGC_PARAMS := design/ngc_unit/ngc_unit_params.spice
NGC_SCH := design/ngc_unit/ngc_unit.sch design/ngc_unit/ngc_unit.sym
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# $(call xschem_netlist,OUT,EXTRA_TCL): netlist the schematic as a .subckt, then put the
# params file in place of the include block; fails when xschem writes nothing or no include.
define xschem_netlist
	@mkdir -p build/netlist build/xschem/.xschem
	rm -f $(1) $(1).raw
	HOME=$(CURDIR)/build/xschem xschem -n -s -q -x -r --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; $(2)' \
	    -o $(CURDIR)/$(dir $(1)) -N $(notdir $(1)).raw design/ngc_unit/ngc_unit.sch </dev/null
	test -s $(1).raw
	awk -v params=$(NGC_PARAMS) ' \
	    /^\*\*\*\* begin user architecture code/ {skip = 1; next} \
	    /^\*\*\*\* end user architecture code/ {skip = 0; next} \
	    skip {if ($$1 == ".include") found = 1; next} \
	    {print} \
	    /^\.subckt ngc_unit / {subckt = 1; while ((getline line < params) > 0) print line} \
	    END {if (!found || !subckt) {print "no .subckt ngc_unit or no params include" > "/dev/stderr"; exit 1}}' \
	    $(1).raw > $(1).tmp
	mv $(1).tmp $(1)
	rm -f $(1).raw
endef

.PHONY: netlists layout

netlists: build/netlist/ngc_unit.spice build/netlist/ngc_unit.sim.spice

build/netlist/ngc_unit.spice: $(NGC_SCH) $(NGC_PARAMS) mk/layout.mk
	$(call xschem_netlist,$@,set lvs_netlist 1)

build/netlist/ngc_unit.sim.spice: $(NGC_SCH) $(NGC_PARAMS) mk/layout.mk
	$(call xschem_netlist,$@,)

layout: build/gds/ngc_unit.gds

# Magic runs in build/gds so that nothing it leaves lands in the tree; the script writes
# the GDS only when the whole cell is drawn and exits 1 otherwise.
build/gds/ngc_unit.gds: layout/ngc_unit.tcl $(NGC_PARAMS)
	@mkdir -p build/gds
	rm -f $@
	cd build/gds && NGC_PARAMS=$(CURDIR)/$(NGC_PARAMS) NGC_GDS=$(CURDIR)/$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ngc_unit.tcl </dev/null
	test -s $@
