# laptanksizer build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := nfet_finger pfet_finger mim_unit mirror_unit guard_segment guard_corner
MAGS := $(CELLS:%=build/mag/%.mag) build/mag/guard_ring.mag

.PHONY: all cells test signoff clean

all: cells

cells: $(MAGS)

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

test:
	@tclsh tests/run.tcl

signoff: cells
	signoff run signoff/sro.toml

clean:
	rm -rf build
