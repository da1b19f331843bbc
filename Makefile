# pamsize build and checks

KIT_SKY130 := sky130
KITS := sky130 ihp-sg13g2
BUILD := build/$(KIT_SKY130)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ROOT := $(CURDIR)
JOBS ?= $(shell nproc)

TABLE_SOURCES := bin/pamsize lib/pamsize/table.tcl lib/pamsize/limits.tcl lib/pamsize/kit.tcl \
	lib/pamsize/cli.tcl $(wildcard signoff/*.limits.toml)

# one sweep a kit and corner writes both device tables
define kit_tables
CORNERS_$(1) := $$(shell bin/pamsize corners $(1))
$$(if $$(CORNERS_$(1)),,$$(error cannot read the corners of kit $(1) (bin/pamsize corners $(1))))
TABLES += $$(foreach corner,$$(CORNERS_$(1)),build/$(1)/tables/nmos_$$(corner).tsv build/$(1)/tables/pmos_$$(corner).tsv)
build/$(1)/tables/nmos_%.tsv build/$(1)/tables/pmos_%.tsv: kits/$(1).tcl $$(TABLE_SOURCES)
	bin/pamsize tables $(1) --corner $$*
endef
$(foreach kit,$(KITS),$(eval $(call kit_tables,$(kit))))

LAYOUT_SOURCES := $(wildcard lib/pamsize/layout/*.tcl) $(wildcard lib/pamsize/*.tcl) kits/sky130.tcl
TOOL_SOURCES := bin/pamsize $(wildcard lib/pamsize/*.tcl) kits/sky130.tcl

.PHONY: all tables table-files netlist layout test signoff check pending clean

all: tables netlist layout

# the sweeps run side by side, one ngspice thread each
tables:
	$(MAKE) --no-print-directory -j$(JOBS) table-files

table-files: $(TABLES)

netlist: $(BUILD)/pamsize_ldo.spice

layout: $(BUILD)/pamsize_ldo.gds

# hand sizes stand in for the sizing step in this release
$(BUILD)/ldo.sizes: sizes/ldo_sky130.sizes
	mkdir -p $(BUILD)
	cp $< $@

$(BUILD)/pamsize_ldo.spice: $(BUILD)/ldo.sizes $(TOOL_SOURCES)
	bin/pamsize netlist ldo sky130 --sizes $< --out $@

$(BUILD)/pamsize_ldo.gds: $(BUILD)/ldo.sizes $(LAYOUT_SOURCES)
	rm -f $@
	cd $(BUILD) && PAMSIZE_ROOT=$(ROOT) PAMSIZE_SIZES=ldo.sizes \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/lib/pamsize/layout/ldo.tcl </dev/null
	test -s $@

# the table tests read the tables under build/
test: tables
	tclsh tests/all.tcl

# only a last line of SIGNOFF PASS is a sign-off, OPEN means every failure is listed in signoff/pending
signoff: all
	signoff run signoff/ldo_sky130.toml

pending:
	@echo "==== signoff/pending"
	@cat signoff/pending

check: tables test signoff pending

clean:
	rm -rf build
