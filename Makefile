# laptanksizer build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CELLS := nfet_finger pfet_finger mim_unit mirror_unit guard_segment guard_corner
MAGS := $(CELLS:%=build/mag/%.mag) build/mag/guard_ring.mag
ENGINE := $(addprefix sizing/,sro.tcl theory.tcl quad.tcl bank.tcl bias.tcl gmid.tcl kit.tcl)

.PHONY: all cells layout ring figures gmid tables sizing netlist test signoff quad clean

all: cells gmid

cells: $(MAGS)

# regenerate the gm/ID tables into build/tables/, which signoff compares with the committed ones
gmid: build/tables/nfet_01v8_lvt.tcl

build/tables/nfet_01v8_lvt.tcl build/tables/pfet_01v8_lvt.tcl &: tables/gmid.tcl sizing/kit.tcl signoff/sro.limits.toml
	@tclsh tables/gmid.tcl -out build/tables

# take a new set of tables and figures into the repository, after a change of kit or generator
tables: gmid
	cp build/tables/nfet_01v8_lvt.tcl build/tables/pfet_01v8_lvt.tcl tables/
	@mkdir -p doc/figures
	cp build/tables/figures/gmid_nfet_01v8_lvt.png build/tables/figures/gmid_pfet_01v8_lvt.png doc/figures/

# draw one leaf cell from its script
build/mag/%.mag: layout/cells/%.tcl layout/cells/leaf.tcl
	@mkdir -p build/log
	@$(MAGIC) $< -out build/mag </dev/null >build/log/$*.log 2>&1 || { tail -5 build/log/$*.log; exit 1; }
	@echo "drew $@"

# the corner draws its cuts with the segment's inset
build/mag/guard_corner.mag: layout/cells/guard_segment.tcl

build/mag/guard_ring.mag: layout/guard_ring.tcl layout/cells/guard_segment.tcl layout/cells/guard_corner.tcl layout/cells/leaf.tcl
	@mkdir -p build/log
	@$(MAGIC) $< -out build/mag </dev/null >build/log/guard_ring.log 2>&1 || { tail -5 build/log/guard_ring.log; exit 1; }
	@echo "drew $@"

# tile the sub-cells of sro_core at the engine's sizes, with a picture of each
layout: build/mag/sro_core_quad.mag build/figures/sro_core_quad.png

build/mag/sro_core_quad.mag: layout/tile.tcl layout/quad_plan.tcl layout/guard_ring.tcl layout/cells/leaf.tcl \
		layout/cells/guard_segment.tcl layout/cells/guard_corner.tcl build/sizing/sro.dict
	@mkdir -p build/log
	@$(MAGIC) $< -out build/mag </dev/null >build/log/tile.log 2>&1 || { tail -5 build/log/tile.log; exit 1; }
	@tail -1 build/log/tile.log

build/figures/%.png: build/mag/%.mag layout/gds.tcl layout/figure.py
	@mkdir -p build/figures build/log
	@$(MAGIC) layout/gds.tcl $* build/mag build/figures/$*.gds </dev/null >build/log/figure_$*.log 2>&1 || { tail -3 build/log/figure_$*.log; exit 1; }
	@$(PYTHON) layout/figure.py build/figures/$*.gds $* $@ 1200

# take the pictures of the drawn sub-cells into doc/figures
figures: build/figures/sro_core_quad.png
	@mkdir -p doc/figures
	cp $^ doc/figures/

# write the drawn quad as GDS and check its guard ring, without redrawing the quad
ring:
	@test -f build/mag/sro_core_quad.mag || { echo "ring: build/mag/sro_core_quad.mag is missing, run make layout first"; exit 1; }
	@mkdir -p build/gds build/log
	@rm -f build/gds/sro_core_quad.gds
	@$(MAGIC) layout/gds.tcl sro_core_quad build/mag build/gds/sro_core_quad.gds </dev/null >build/log/gds.log 2>&1 || { tail -3 build/log/gds.log; exit 1; }
	@$(PYTHON) layout/ring_check.py build/gds/sro_core_quad.gds sro_core_quad

# extract the drawn quad with its parasitics
build/extracted/sro_core_quad.spice: build/mag/sro_core_quad.mag
	signoff extract signoff/sro.toml sro_core_quad

# hold the extracted quad's pin capacitances and Gnet against the schematic
quad: build/extracted/sro_core_quad.spice
	@tclsh bench/quad.tcl

# size sro_core and take the generated tables into doc/sizing.rst
sizing: build/sizing/sro.dict
	cp build/sizing/sizing.rst doc/sizing.rst

# run the sizing study into build/sizing, which signoff compares with doc/sizing.rst
build/sizing/sro.dict build/sizing/sizing.rst &: $(ENGINE) layout/quad_plan.tcl layout/cells/leaf.tcl tables/nfet_01v8_lvt.tcl tables/pfet_01v8_lvt.tcl \
		layout/cells/mim_unit.spice layout/cells/mirror_unit.spice signoff/sro.limits.toml doc/sizing.rst $(MAGS)
	@tclsh sizing/sro.tcl

# write the sro_core netlist and the benches' points, and take them into netlist/ to commit
netlist: build/netlist/sro_core.spice
	cp build/netlist/sro_core.spice build/netlist/sro_core.points netlist/

# write them into build/netlist only, which signoff compares with the committed ones
build/netlist/sro_core.spice build/netlist/sro_core.points &: sizing/netlist.tcl sizing/bias.tcl sizing/kit.tcl layout/quad_plan.tcl \
		build/sizing/sro.dict layout/cells/*.spice
	@tclsh sizing/netlist.tcl

# the tests read the drawn cells and sub-cells, the sizing study and the netlist
test: cells build/sizing/sro.dict build/netlist/sro_core.spice layout
	@tclsh tests/run.tcl

signoff: cells gmid build/sizing/sro.dict build/netlist/sro_core.spice layout
	signoff run signoff/sro.toml

clean:
	rm -rf build
