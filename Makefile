# pamsize build and checks

KITS := sky130 ihp-sg13g2
# the charge pump is sized on SKY130 only, at netlist level
PUMP_KITS := sky130

# run as many jobs as the machine has cores, unless told otherwise
JOBS ?= $(shell nproc)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(JOBS)
endif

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

.PHONY: all tables sizes netlist layout test check-predict check-newton signoff check pending clean speed \
	$(foreach kit,$(KITS),ldo-$(kit))

all: tables sizes netlist layout

# the sweeps run side by side, one ngspice thread each
tables: $(TABLES)

sizes: $(foreach kit,$(KITS),build/$(kit)/ldo.sizes) $(foreach kit,$(PUMP_KITS),build/$(kit)/pump.sizes)

netlist: $(foreach kit,$(KITS),build/$(kit)/pamsize_ldo.spice) $(foreach kit,$(PUMP_KITS),build/$(kit)/pamsize_pump.spice)

layout: $(foreach kit,$(KITS),build/$(kit)/pamsize_ldo.gds)

# sizes, predictions and netlist of a block on a kit, from its specification and the tables,
# and the LDO's node guesses for the benches
define block_sizes
build/$(2)/$(1).sizes build/$(2)/$(1).predict $(if $(filter ldo,$(1)),build/$(2)/$(1)_guess.spice) &: \
		specs/$(1).tcl kits/$(2).tcl $$(PACKAGE) \
		$$(foreach corner,$$(CORNERS_$(2)),build/$(2)/tables/nmos_$$(corner).tsv build/$(2)/tables/pmos_$$(corner).tsv)
	bin/pamsize size $(1) $(2)

build/$(2)/pamsize_$(1).spice: build/$(2)/$(1).sizes kits/$(2).tcl $$(PACKAGE)
	bin/pamsize netlist $(1) $(2)
endef
$(foreach kit,$(KITS),$(eval $(call block_sizes,ldo,$(kit))))
$(foreach kit,$(PUMP_KITS),$(eval $(call block_sizes,pump,$(kit))))

# the LDO layout of each kit, mended where the kit needs it
define kit_layout
build/$(1)/pamsize_ldo.gds: build/$(1)/ldo.sizes kits/$(1).tcl $$(wildcard kits/$(1)-fix.py) $$(LAYOUT_SOURCES)
	bin/pamsize layout ldo $(1)
endef
$(foreach kit,$(KITS),$(eval $(call kit_layout,$(kit))))

# the netlist and layout of one kit's LDO, which is all that a fault planted in that kit rebuilds
$(foreach kit,$(KITS),$(eval ldo-$(kit): build/$(kit)/pamsize_ldo.spice build/$(kit)/pamsize_ldo.gds))

# the tests read the tables, sizes, predictions and netlists under build/
test: tables sizes netlist
	tclsh tests/all.tcl

# The check predicts again from the sizes on disk and simulates the netlist on
# disk, so it must not rebuild them: a changed sizing step would otherwise be
# compared with itself. KIT, BLOCKS and CORNERS narrow it (CORNERS=tt,fs_hot).
KIT ?= $(KITS)
BLOCKS ?= ldo pump
CHECKED := $(foreach kit,$(KITS),ldo:$(kit)) $(foreach kit,$(PUMP_KITS),pump:$(kit))
check-predict:
	@set -e; for pair in $(filter $(foreach block,$(BLOCKS),$(foreach kit,$(KIT),$(block):$(kit))),$(CHECKED)); do \
		block=$${pair%%:*}; kit=$${pair#*:}; \
		for file in build/$$kit/$$block.sizes build/$$kit/pamsize_$$block.spice \
				$$(test $$block = ldo && echo build/$$kit/ldo_guess.spice); do \
			test -f $$file || { echo "check-predict: $$file is missing, run make first"; exit 1; }; \
		done; \
		bin/pamsize check-predict $$block $$kit $(if $(CORNERS),--corners $(CORNERS)); \
	done

# Only a last line of SIGNOFF PASS is a sign-off, OPEN means every failure is listed in
# signoff/pending. The three configurations start together, the SKY130 LDO first and at
# normal priority, the others at nice 10. They take the cores that the SKY130 faults leave
# idle (each fault runs on one core, and the longest runs alone) and then the rest, so no
# core waits while a configuration is queued.
SIGNOFF_JOBS ?= 3
SIGNOFF_FIRST := ldo_sky130
SIGNOFF_CONFIGS := $(SIGNOFF_FIRST) ldo_ihp pump_sky130
signoff: all
	$(MAKE) --no-print-directory -j$(SIGNOFF_JOBS) --output-sync=target $(addprefix signoff-,$(SIGNOFF_CONFIGS))

signoff-%:
	@start=$$(date +%s); $(if $(filter $*,$(SIGNOFF_FIRST)),,nice -n 10) signoff run signoff/$*.toml; \
		status=$$?; echo "signoff/$*.toml took $$(( $$(date +%s) - start )) s"; exit $$status

# One short run rates the machine: the SKY130 start-up deck at tt and 0.1 mA on the
# schematic, on one core. The stage times are also given in units of this run, so that
# CI runs on different machines can be compared.
SPEED := build/speed
speed: build/sky130/pamsize_ldo.spice build/sky130/ldo_guess.spice
	@rm -rf $(SPEED) $(SPEED).log $(SPEED).seconds; mkdir -p build; \
	start=$$(date +%s.%N); \
	signoff sim signoff/ldo_sky130.toml startup --schematic --corner tt --at iload=0.1m --samples 0 -j 1 \
		--out $(SPEED) > $(SPEED).log 2>&1; status=$$?; \
	end=$$(date +%s.%N); \
	if [ $$status -ne 0 ] || ! grep -Eq '^startup tt cload=100p iload=0.1m: ramp_peak=[-+0-9.e]+, vout=[-+0-9.e]+, startup_peak=[-+0-9.e]+, vout_fast=[-+0-9.e]+$$' $(SPEED).log; then \
		cat $(SPEED).log; echo "speed: the start-up run failed or printed no figures (exit status $$status)"; exit 1; \
	fi; \
	awk -v start=$$start -v end=$$end 'BEGIN {printf "%.1f\n", end - start}' > $(SPEED).seconds; \
	echo "speed: the SKY130 start-up deck at tt and 0.1 mA on the schematic took $$(cat $(SPEED).seconds) s"

# Every operating point that the sign-off and the prediction check solved must have
# been reached by Newton's method alone within ngspice's standard 100 steps. The
# benches that the prediction check leaves out are run on the schematic at tt first.
NEWTON_BENCHES := line psrr step startup
NEWTON_FOLDERS := build/signoff/ldo_sky130/spec build/signoff/ldo_ihp/spec build/signoff/pump_sky130/spec \
	$(foreach kit,$(KITS),build/$(kit)/check_predict build/$(kit)/newton)
check-newton:
	@set -e; for pair in ldo_sky130:sky130 ldo_ihp:ihp-sg13g2; do \
		config=$${pair%%:*}; kit=$${pair#*:}; \
		rm -rf build/$$kit/newton; \
		for bench in $(NEWTON_BENCHES); do \
			echo "check-newton: $$bench on the $$kit schematic at tt"; \
			signoff sim signoff/$$config.toml $$bench --schematic --corner tt --samples 0 -j 1 \
				--out build/$$kit/newton/$$bench > /dev/null; \
		done; \
	done
	@set -e; for folder in $(NEWTON_FOLDERS); do bin/pamsize check-newton $$folder; done

pending:
	@echo "==== signoff/pending"
	@cat signoff/pending

# The stages run in turn, each with every core, and each says how long it took. The
# speed run comes once the sizes exist, because its deck needs the sized netlist, and
# the table at the end gives every stage in units of it. The open items are printed
# whether or not a stage failed.
STAGES := tables sizes speed test all check-predict signoff check-newton
check:
	@times=""; for stage in $(STAGES); do \
		start=$$(date +%s); \
		if ! $(MAKE) --no-print-directory $$stage; then \
			echo "==== stage $$stage failed after $$(( $$(date +%s) - start )) s"; \
			$(MAKE) --no-print-directory pending; \
			exit 1; \
		fi; \
		seconds=$$(( $$(date +%s) - start )); \
		times="$$times $$stage:$$seconds"; \
		echo "==== stage $$stage took $$seconds s"; \
	done; \
	unit=$$(cat $(SPEED).seconds); \
	echo "==== stage times, in seconds and in speed runs of $$unit s"; \
	for pair in $$times; do \
		awk -v stage=$${pair%%:*} -v seconds=$${pair#*:} -v unit=$$unit \
			'BEGIN {printf "%-14s %6d s %8.1f\n", stage, seconds, (unit > 0 ? seconds / unit : 0)}'; \
	done; \
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
