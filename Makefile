# ==============================================================================
# Makefile   netlists, benches and sign-off of manifold-booster
# ==============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := driver_stage power_stage bias_mirror envelope_detector
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
BENCHES  := sparam stage driver tone compress idle powerup detector

.PHONY: all netlist sim test tool-test signoff unstable clean

all: netlist

# ------------------------------------------------------------------------------
# Netlists from the schematics
# ------------------------------------------------------------------------------
# xschem exits 1 with no netlist when HOME has no .xschem folder, and runs that
# start in the same second need an undo buffer of their own.

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ------------------------------------------------------------------------------
# Layout of the bias mirror
# ------------------------------------------------------------------------------
# The script reads its device sizes from the netlist and draws the kit's
# PCells through its helper.

build/layout/bias_mirror.gds: build/netlist/bias_mirror.spice layout/bias_mirror_pcells.py

doc/plots/bias_mirror.png: build/layout/bias_mirror.gds layout/bias_mirror_plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2 \
	    -r layout/bias_mirror_plot.py -rd gds=$< -rd png=$@

# ------------------------------------------------------------------------------
# Main benches at the typical corner
# ------------------------------------------------------------------------------

sim: netlist
	@for bench in $(BENCHES); do \
	    signoff sim signoff/booster.toml $$bench --corner tt --samples 0 > build/sim_$$bench.log 2>&1 \
	        || { echo "bench $$bench failed, see build/sim_$$bench.log"; exit 1; }; \
	    grep -E "^($$bench tt:|row )" build/sim_$$bench.log; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

tool-test:
	tclsh tests/gainboost.test

signoff: netlist build/layout/bias_mirror.gds
	@status=0; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config | tee build/$$(basename $$config .toml).log; \
	    tail -n 1 build/$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

test: netlist tool-test signoff

# ------------------------------------------------------------------------------
# Recorded runs, too long or too special for CI
# ------------------------------------------------------------------------------
# unstable: both stages with doubled cross-coupling capacitors, in a copy of
# the tree. The powerup bench must miss its ringing row there, so the target
# succeeds only when the oscillation is caught.

unstable:
	rm -rf build/unstable && mkdir -p build/unstable
	tar -c --exclude=./build --exclude=./.git . | tar -x -C build/unstable
	cd build/unstable && patch -p1 < tests/cases/cross_doubled.patch && $(MAKE) netlist
	-cd build/unstable && signoff sim signoff/booster.toml powerup --corner tt --samples 0 \
	    > ../unstable_powerup.log 2>&1
	@grep -E "^(powerup tt:|row )" build/unstable_powerup.log
	@grep -q "^row ringing_differential, missed" build/unstable_powerup.log

clean:
	rm -rf build
