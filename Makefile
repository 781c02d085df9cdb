# mandrel build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := primitives coupling lna bias
COILS := spiral_small spiral_lg transformer concentric
STAGE := bash .ci/stage
PYTHON_EXE ?= $(shell bash .ci/python)

.NOTPARALLEL:
.PHONY: all test setup sizing sizes views layouts bias-layout checks bias-checks netlists bias-netlist lna-netlist models extract unit signoff clean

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

views: layouts checks netlists models extract

# Layouts of the primitives and the bias block, drawn by Magic through
# the mandrel package; the coils are written as GDS and placed in their
# ring cells
layouts:
	@rm -rf build/gds && mkdir -p build
	@$(STAGE) layouts bash -c '$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) primitives/build.tcl < /dev/null && \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) blocks/bias/build.tcl < /dev/null'

# The bias block alone, with its mirror cell
bias-layout:
	@mkdir -p build
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) blocks/bias/build.tcl < /dev/null

# Own guard-ring and centroid checks of the drawn cells against the
# statements in primitives/cells.tcl and blocks/bias/array.tcl; every
# check runs, and any one fails it
CHECK = python="$(PYTHON_EXE)"; \
	[ -n "$$python" ] || { echo "checks: no Python with klayout and tkinter; run bash .ci/setup"; exit 1; }; \
	status=0; \
	run() { $$python checks/$$1.py --gds build/gds --source $$2 --variable $$3 || status=1; }
checks:
	@$(STAGE) checks bash -c '$(CHECK); \
	    run guard_ring primitives/cells.tcl guard_rings; \
	    run centroid primitives/cells.tcl centroid_samples; \
	    run guard_ring blocks/bias/array.tcl guard_rings; \
	    run centroid blocks/bias/array.tcl centroid_cells; \
	    exit $$status'

# The bias block's checks alone, which its layout faults run
bias-checks:
	@bash -c '$(CHECK); \
	    run guard_ring blocks/bias/array.tcl guard_rings; \
	    run centroid blocks/bias/array.tcl centroid_cells; \
	    exit $$status'

# Netlists written from the sizes file and by xschem from the blocks'
# schematics, the LNA's schematic and coupling card from the sizes file,
# and the bias block's stage bench; signoff compares them with the
# committed copies
netlists:
	@$(STAGE) netlists bash -c '$(TCLSH) primitives/netlist.tcl build/netlists && \
	    bash blocks/netlist.sh blocks/bias/bias.sch build/netlists && \
	    $(TCLSH) blocks/bias/bench/stages.tcl build/netlists/stages.sp && \
	    $(TCLSH) blocks/lna/schematic.tcl build/netlists && \
	    bash blocks/netlist.sh build/netlists/lna.sch build/netlists'

# Write the bias block's netlist and stage bench over the committed ones
bias-netlist:
	@bash blocks/netlist.sh blocks/bias/bias.sch blocks/bias && $(TCLSH) blocks/bias/bench/stages.tcl

# Write the LNA's schematic, coupling card and netlist over the committed ones
lna-netlist:
	@$(TCLSH) blocks/lna/schematic.tcl && bash blocks/netlist.sh blocks/lna/lna.sch blocks/lna

# Inductor models from the coil model and the kit table, compared here
# with the committed copies: signoff's rebuilt check reads every .lib
# file as Liberty
models:
	@$(STAGE) models bash -c '$(TCLSH) models/write.tcl build/models && \
	    for lib in inductor2.lib inductor2_high.lib inductor2_low.lib; do \
	        cmp -s build/models/$$lib models/$$lib || \
	        { echo "models: models/$$lib differs from the rebuilt library; run tclsh models/write.tcl"; exit 1; }; \
	    done'

# Own extraction of the coil cells from the inductors that the kit's LVS
# deck finds, and the transformer's coupling card
extract:
	@$(STAGE) extract bash -c 'for cell in $(COILS); do \
	    coupling=""; [ $$cell = transformer ] && coupling="-coupling build/extracted/coupling.lib"; \
	    $(TCLSH) models/extract.tcl -gds build/gds/$$cell.gds -cell $$cell -schematic primitives/$$cell.spice \
	        -coils build/gds/$$cell.coils -out build/extracted/$$cell.spice $$coupling || exit 1; \
	done'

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
