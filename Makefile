# pamsize build and checks

KITS := sky130 ihp-sg13g2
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

PACKAGE := bin/pamsize $(wildcard lib/pamsize/*.tcl)
LAYOUT_SOURCES := $(wildcard lib/pamsize/layout/*.tcl) $(PACKAGE) specs/ldo.tcl

.PHONY: all tables table-files sizes netlist layout test check-predict signoff check pending clean

all: tables sizes netlist layout

# the sweeps run side by side, one ngspice thread each
tables:
	$(MAKE) --no-print-directory -j$(JOBS) table-files

table-files: $(TABLES)

sizes: $(foreach kit,$(KITS),build/$(kit)/ldo.sizes)

netlist: $(foreach kit,$(KITS),build/$(kit)/pamsize_ldo.spice)

layout: $(foreach kit,$(KITS),build/$(kit)/pamsize_ldo.gds)

# sizes and predictions of each kit from the specification and the tables
define kit_sizes
build/$(1)/ldo.sizes build/$(1)/ldo.predict &: specs/ldo.tcl kits/$(1).tcl $$(PACKAGE) \
		$$(foreach corner,$$(CORNERS_$(1)),build/$(1)/tables/nmos_$$(corner).tsv build/$(1)/tables/pmos_$$(corner).tsv)
	bin/pamsize size ldo $(1)

build/$(1)/pamsize_ldo.spice: build/$(1)/ldo.sizes kits/$(1).tcl $$(PACKAGE)
	bin/pamsize netlist ldo $(1)

build/$(1)/pamsize_ldo.gds: build/$(1)/ldo.sizes kits/$(1).tcl $$(wildcard kits/$(1)-fix.py) $$(LAYOUT_SOURCES)
	bin/pamsize layout ldo $(1)
endef
$(foreach kit,$(KITS),$(eval $(call kit_sizes,$(kit))))

# the table and sizing tests read the tables, sizes and predictions under build/
test: tables sizes
	tclsh tests/all.tcl

# The check predicts again from the sizes on disk and simulates the netlist on
# disk, so it must not rebuild them: a changed sizing step would otherwise be
# compared with itself. KIT and CORNERS narrow it (CORNERS=tt,fs_hot).
KIT ?= $(KITS)
check-predict:
	@set -e; for kit in $(KIT); do \
		for file in build/$$kit/ldo.sizes build/$$kit/pamsize_ldo.spice; do \
			test -f $$file || { echo "check-predict: $$file is missing, run make first"; exit 1; }; \
		done; \
		bin/pamsize check-predict ldo $$kit $(if $(CORNERS),--corners $(CORNERS)); \
	done

# Only a last line of SIGNOFF PASS is a sign-off, OPEN means every failure is listed in
# signoff/pending. The configurations run side by side when the machine has four cores or more.
SIGNOFF_JOBS ?= $(if $(filter 1 2 3,$(JOBS)),1,2)
signoff: all
	$(MAKE) --no-print-directory -j$(SIGNOFF_JOBS) --output-sync=target signoff-ldo_sky130 signoff-ldo_ihp

signoff-%:
	signoff run signoff/$*.toml

pending:
	@echo "==== signoff/pending"
	@cat signoff/pending

check: tables sizes test all check-predict signoff pending

clean:
	rm -rf build
