# ==============================================================================
# Makefile   netlists, benches and sign-off of manifold-booster
# ==============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES   := driver_stage power_stage bias_mirror envelope_detector
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
DRAWN    := power_stage bias_mirror
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
PLOTS    := $(DRAWN:%=doc/plots/%.png)

.PHONY: all netlist layout model plots sim test tool-test model-test line-test signoff jmax unstable solve corner-law trim crossed loadsweep records curves touchstone model-table clean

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
# Layouts and their pictures
# ------------------------------------------------------------------------------
# Each layout/NAME.tcl draws cell NAME from the sizes in its netlist. Magic
# exits 0 after an error in a script named on its command line, so the script
# is sourced under catch and an error ends Magic with exit code 1. The GDS is
# removed first and must exist afterwards.

layout: netlist $(LAYOUTS)

build/layout/%.gds: layout/%.tcl build/netlist/%.spice layout/kit_devices.tcl layout/kit_devices.py
	@mkdir -p $(@D)
	rm -f $@
	echo 'if {[catch {source $<} message]} {puts stderr "$<: $$message"; exit 1}' \
	    | magic -dnull -noconsole -rcfile $(MAGICRC)
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

plots: $(PLOTS)

doc/plots/%.png: build/layout/%.gds layout/plot_layout.py
	@mkdir -p $(@D)
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot_layout.py

# The mirror draws its PMOS row through a PCell helper of its own.
build/layout/bias_mirror.gds: layout/bias_mirror_pcells.py

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

model: build/model/booster.osdi

build/model/booster.osdi: model/booster.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Every bench at the typical corner
# ------------------------------------------------------------------------------
# The bench names are read from the configuration, so a new bench is run
# without a change here. signoff sim exits 1 when a figure misses its row, so
# the loop goes on after that, and only a bench that printed no figures fails
# the target.

SIM_CONFIG := signoff/booster.toml

sim: netlist layout model
	@mkdir -p build/sim
	@benches=$$(awk '/^\[/ { in_bench = ($$0 ~ /^\[\[bench\]\]/) } \
	    in_bench && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(SIM_CONFIG)); \
	test -n "$$benches" || { echo "no benches in $(SIM_CONFIG)"; exit 1; }; \
	silent=""; \
	for bench in $$benches; do \
	    log=build/sim/$$bench.log; \
	    signoff sim $(SIM_CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench > $$log 2>&1; \
	    if grep -q "^$$bench tt:" $$log; then \
	        grep -E "^($$bench tt:|row )" $$log; \
	    else \
	        echo "$$bench tt: no figures, see $$log"; silent="$$silent $$bench"; \
	    fi; \
	done; \
	test -z "$$silent" || { echo "benches without figures:$$silent"; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

tool-test:
	tclsh tests/gainboost.test

model-test:
	tclsh tests/fit.test

line-test:
	tclsh tests/line.test

# The configurations run at the same time, since the crossings add a long
# tail of transient benches to the locked corners, and each log is printed
# when all have ended.

signoff: netlist layout model
	@mkdir -p build; \
	configs=""; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    configs="$$configs $$config"; \
	    signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & \
	done; \
	wait; \
	status=0; \
	for config in $$configs; do \
	    log=build/$$(basename $$config .toml).log; \
	    echo "==== signoff run $$config"; cat $$log; \
	    tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

# jmax: the resistor model warns when a resistor's current density passes its
# jmax and the run goes on, so every log of the sign-off runs is read for the
# warning. The kit sets no jmax of its own, so the warning marks an operating
# point that passed through an absurd current on its way. A check without
# logs fails.

jmax:
	@logs=$$(find build/signoff -type f -name '*.log' 2>/dev/null | sort); \
	test -n "$$logs" || { echo "jmax: no logs under build/signoff to read"; exit 1; }; \
	found=$$(grep -l "greater than specified by jmax" $$logs); \
	if [ -n "$$found" ]; then \
	    for log in $$found; do \
	        echo "jmax warning in $$log:"; \
	        grep -o "[^ ]*: WARNING: [A-Za-z0-9]* current density is greater than specified by jmax" $$log \
	            | sed -e 's/: WARNING: \([A-Za-z0-9]*\) .*/ (\1)/' -e 's/^OSDI([a-z]*) //' \
	                  -e 's/^n\.//' -e 's/\.nr1 / /' | sort -u | sed 's/^/    /'; \
	    done; \
	    exit 1; \
	fi; \
	echo "jmax: no warning in $$(echo "$$logs" | wc -l) logs under build/signoff"

test: netlist tool-test model-test line-test signoff
	@$(MAKE) --no-print-directory jmax

# ------------------------------------------------------------------------------
# Recorded runs, too long or too special for CI
# ------------------------------------------------------------------------------
# unstable: both stages with doubled cross-coupling capacitors, in a copy of
# the tree. The powerup bench must miss its ringing row there, so the target
# succeeds only when the oscillation is caught.

unstable:
	rm -rf build/unstable && mkdir -p build/unstable
	tar -c --exclude=./build --exclude=./.git . | tar -x -C build/unstable
	cd build/unstable && patch -p1 < tests/cases/cross_doubled.patch && $(MAKE) netlist layout model
	-cd build/unstable && signoff sim signoff/booster.toml powerup --corner tt --samples 0 \
	    > ../unstable_powerup.log 2>&1
	@grep -E "^(powerup tt:|row )" build/unstable_powerup.log
	@grep -q "^row ringing_differential, missed" build/unstable_powerup.log

# solve: the embedding and the networks over the locked corners and the
# crossings, written back into the schematics and booster.spice, with the
# drawn cells extracted. It prints each line's z0, length and degrees.
# corner-law: the lossless bound of each candidate bias law.

solve: netlist layout
	signoff extract signoff/power_stage.toml power_stage
	signoff extract signoff/bias_mirror.toml bias_mirror
	tclsh tools/solve.tcl -extracted power_stage -extracted bias_mirror -write

corner-law:
	tclsh tools/corner_law.tcl

# trim: the per-die trim of the parallel element weighed at the locked corners
# and the crossings (Design review, section 14).

trim: netlist layout model
	tclsh tools/trim.tcl

# crossed: each block's shortest bench at the crossed corners of
# tests/cases/records.toml, for the record in the design review.
# loadsweep: gain and output power against the load at tt.
CROSSED := ff_hot_low ss_cold_high fast_passives slow_passives

crossed: netlist layout
	@for corner in $(CROSSED); do \
	    for bench in sparam stage driver idle detector; do \
	        signoff sim tests/cases/records.toml $$bench --corner $$corner --samples 0 \
	            --out build/crossed/$$bench.$$corner > build/crossed_$$bench.$$corner.log 2>&1; \
	        grep -E "^$$bench $$corner:" build/crossed_$$bench.$$corner.log \
	            || echo "$$bench $$corner: no figures, see build/crossed_$$bench.$$corner.log"; \
	    done; \
	done

loadsweep: netlist layout
	signoff sim tests/cases/records.toml loadsweep --corner tt --samples 0 \
	    --out build/loadsweep > build/loadsweep.log 2>&1
	@grep -E "^loadsweep tt:" build/loadsweep.log

# records: compression, AM-PM, two tones and the detector through the model
# fitted at each corner, written to build/records/records.txt.

records: netlist layout model
	tclsh tools/records.tcl

# curves: the datasheet's plots of S21, S11, mu, compression and the detector.
# touchstone: a differential 100 ohm two-port of the amplifier per corner.

curves: netlist layout model
	@command -v gnuplot > /dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh tools/plots.tcl

touchstone: netlist layout model
	tclsh tools/touchstone.tcl

# model-table: the fitted model parameters at the locked corners, written to
# doc/model_parameters.rst. JOBS caps the model bench runs at once (default,
# the number of cores).

model-table: netlist layout model
	tclsh tools/model_table.tcl $(if $(JOBS),-jobs $(JOBS))

clean:
	rm -rf build
