# DRICO build and checks

CELLS := drico_term drico_stage drico_combiner drico_lsdrv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNERS := tt ss_cold ss_hot ff_hot fs_cold
JOBS ?= 2
SIM_OUT ?= build
SWEEP_CMPOS := 0,0.05,0.1,0.15,0.2,0.25,0.3,0.4,0.5,0.6,0.7,0.75,0.8,0.85,0.9,0.95,1

.PHONY: all netlist test signoff check clk sweep-cmpos crossings clean

all: netlist

netlist: $(NETLISTS)

# xschem runs that start together can exit with no netlist unless HOME has .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/drico_schematic.toml
	signoff run signoff/drico.toml

# Whole check: netlists from source, measurement tests, then the sign-off run
check: netlist test signoff

# Clock bench on the schematic at typical, all three common modes
clk: netlist
	signoff sim signoff/drico_schematic.toml clk --corner tt --at cmpos=0,0.5,1 --at fclk_mhz=100 \
	  --at termination=1 --at coupling=0 --samples 0

# Fine common-mode sweep of the clock and loop benches on the schematic at every corner
# (recorded, not in CI)
sweep-cmpos: netlist
	@mkdir -p doc/sweeps
	for corner in $(CORNERS); do \
	  signoff sim signoff/drico_schematic.toml clk --corner $$corner --at cmpos=$(SWEEP_CMPOS) --at fclk_mhz=100 \
	    --at termination=1 --at coupling=0 --samples 0 -j $(JOBS) --out $(SIM_OUT)/sweep > doc/sweeps/clk_$$corner.txt 2>&1; \
	  signoff sim signoff/drico_schematic.toml loop --corner $$corner --at cmpos=$(SWEEP_CMPOS) \
	    --samples 0 -j $(JOBS) --out $(SIM_OUT)/sweep > doc/sweeps/loop_$$corner.txt 2>&1; \
	done

clean:
	rm -rf build

# Block benches once at the crossings of the ranges that are not corners (recorded, not in CI)
crossings: netlist
	signoff sim bench/crossings.toml stage combiner lsdrv term -j $(JOBS) --out $(SIM_OUT)/crossings
