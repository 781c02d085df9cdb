# mandrel build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := primitives lna bias
STAGE := bash .ci/stage

.NOTPARALLEL:
.PHONY: all test setup sizing sizes views layouts netlists unit signoff clean

all: setup sizing views signoff

test: setup sizing views unit signoff

setup:
	@$(STAGE) setup bash .ci/setup

# Sizing: the device table from the kit's models, then the sizes file and
# the report from the table, each rebuilt under build/sizing and compared
# with the committed copy. A missed bound or a difference fails.
sizing:
	@$(STAGE) sizing bash sizing/rebuild.sh build/sizing compare

# Write the rebuilt table, sizes file and report over the committed ones
sizes:
	@bash sizing/rebuild.sh build/sizing update

views: layouts netlists

# Layouts of the primitives, drawn by Magic through the mandrel package
layouts:
	@rm -rf build/gds && mkdir -p build
	@$(STAGE) layouts $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) primitives/build.tcl < /dev/null

# Netlists written from the sizes file, compared by signoff with the
# committed copies
netlists:
	@$(STAGE) netlists $(TCLSH) primitives/netlist.tcl build/netlists/stage1_pair.spice

unit:
	@$(STAGE) unit $(TCLSH) tests/run.tcl

# Every configuration is run; the target fails if any of them fails
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    $(STAGE) signoff-$$config signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
