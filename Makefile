# Mustep benches, tests and generated views

SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.DEFAULT_GOAL := sim
.NOTPARALLEL:

CONFIG := signoff/mustep.toml
CORNER ?= tt
JOBS ?= 1
BENCHES ?= loadsweep iq loadstep loadsteps stability dropout psr startup noise biasloop nolatch
BLOCKS ?= blk_divider blk_softstart blk_cout blk_mp2 blk_ea blk_sense blk_dynbias blk_mp1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_CONFIG := crossings/mustep_crossings.toml
TABLE := python3 crossings/table.py
# A fresh run folder, with the commit that its page names
# The pages that the run writes are given as excludes, so they are left out of the change test.
define fresh_runs
rm -rf $(1)
mkdir -p $(1)/logs
commit=$$(git rev-parse --short HEAD)
changes=$$(git status --porcelain --untracked-files=no -- . $(2))
if [ -n "$$changes" ]; then commit="$$commit with uncommitted changes"; fi
echo "$$commit" > $(1)/commit
endef

# The crossing and mismatch runs share one page, which changes between the two.
define start_runs
$(call fresh_runs,$(1),':!doc/crossings.md')
echo "signoff sim $(CROSSING_CONFIG) $(2)" > $(1)/command
endef

# One run of a configuration, its output in LOG.log and its exit status in LOG.status
define logged_sim
if signoff sim $(2) $(3) > $(1).log 2>&1; then status=0; else status=$$?; fi
echo $$status > $(1).status
endef

.PHONY: sim blocks test crossings mismatch datasheet records cout layout clean tools

# Tool and kit guard
tools:
	@[ -n "$${PDK_ROOT:-}" ] || { echo "make: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
	@[ -d "$$PDK_ROOT/sky130A" ] || { echo "make: $$PDK_ROOT/sky130A does not exist" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "make: signoff is not on PATH" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "make: ngspice is not on PATH" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "make: magic is not on PATH" >&2; exit 1; }

# Benches one at a time
# Every bench runs even after one fails, and the list of failures ends the run.
define run_benches
failed=""
for bench in $(1); do
	out=build/signoff/mustep.sim.$$bench
	echo "== $$bench at $(CORNER)"
	if signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 -j $(JOBS) --out $$out; then
		if [ "$$(wc -l < $$out/spec/table.md)" -gt 2 ]; then cat $$out/spec/table.md; fi
	else
		failed="$$failed $$bench"
	fi
	echo
done
if [ -n "$$failed" ]; then echo "make: failed:$$failed" >&2; exit 1; fi
endef

.ONESHELL:

sim: logic | tools
	@$(call run_benches,$(BENCHES))

blocks: | tools
	@$(call run_benches,$(BLOCKS))

# CI
# Only PASS and OPEN verdicts count, so a run cut short without a verdict line fails.
# The GDS of the core and the divider and the register's routed views are not committed, so they are built first.
test: layout logic | tools
	@status=0
	mkdir -p build/test
	echo "== unit tests"
	python3 -m pytest -q -p no:cacheprovider tests || status=1
	for config in $(CONFIGS); do
		log=build/test/$$(basename $$config .toml).log
		echo
		echo "== signoff run $$config"
		signoff run $$config -j $(JOBS) 2>&1 | tee $$log || true
		verdict=$$(grep -v '^[[:space:]]*$$' $$log | tail -n 1 || true)
		case "$$verdict" in
			"SIGNOFF PASS"* | "SIGNOFF OPEN"*) ;;
			*) status=1 ;;
		esac
	done
	[ -n "$(CONFIGS)" ] || { echo "make: no configuration in signoff/" >&2; status=1; }
	echo
	echo "== open items (signoff/pending)"
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "none"; fi
	exit $$status

# Crossing corners and mismatch, outside CI
# Every run goes ahead after a failure; the table step then names the failures and fails.
# A missed row is a result, so it is written to the table and does not fail the target.
# Both read the core's GDS as make layout left it, so they can run beside make datasheet.
crossings: logic | tools
	@$(call start_runs,build/crossings,BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER/BENCH)
	corners=$$($(TABLE) list corners)
	benches=$$($(TABLE) list benches)
	for corner in $$corners; do
		for bench in $$benches; do
			log=build/crossings/logs/$$corner.$$bench
			echo "== $$bench at $$corner"
			$(call logged_sim,$$log,$(CROSSING_CONFIG),$$bench --corner $$corner --samples 0 -j 1 --out build/crossings/$$corner/$$bench)
			grep -E "^(row |$$bench )" $$log.log || true
		done
	done
	$(TABLE) write

mismatch: logic | tools
	@$(call start_runs,build/mismatch,BENCH --corner CORNER -j $(JOBS) --out build/mismatch/CORNER/BENCH)
	runs=$$($(TABLE) list mismatch)
	for run in $$runs; do
		bench=$${run%@*}
		corner=$${run#*@}
		log=build/mismatch/logs/$$corner.$$bench
		echo "== $$bench, mismatch at $$corner"
		$(call logged_sim,$$log,$(CROSSING_CONFIG),$$bench --corner $$corner -j $(JOBS) --out build/mismatch/$$corner/$$bench)
		grep -E '^row ' $$log.log || true
	done
	$(TABLE) write

# Datasheet figures and plots from the extracted core
# Every run goes ahead after a failure, and the table and plots are drawn only from a full set.
# A missed row is a result, so a run counts as the crossing pages count it.
# Generated pages from an earlier run do not count as changes, so they are left out of the change test.
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_BENCHES := iq loadstep loadsteps stability dropout psr startup noise biasloop nolatch model cosim
DATASHEET_MISMATCH := loadsweep trim

datasheet: layout logic | tools
	@$(call fresh_runs,build/datasheet,':!doc/img' ':!doc/datasheet_figures.rst')
	echo "signoff sim $(CONFIG) BENCH --corner CORNER --samples 0 -j 1 --out build/datasheet/CORNER/BENCH" > build/datasheet/command
	for corner in $(DATASHEET_CORNERS); do
		for bench in $(DATASHEET_BENCHES) $(DATASHEET_MISMATCH); do
			log=build/datasheet/logs/$$corner.$$bench
			samples="--samples 0 -j 1"
			case " $(DATASHEET_MISMATCH) " in *" $$bench "*) samples="--samples 30 -j $(JOBS)" ;; esac
			echo "== $$bench at $$corner"
			$(call logged_sim,$$log,$(CONFIG),$$bench --corner $$corner $$samples --out build/datasheet/$$corner/$$bench)
			grep -E "^(row |$$bench )" $$log.log || true
		done
	done
	python3 doc/figures.py
	python3 doc/plots.py

# Model records, outside CI
# The crossing corners run on the schematic core (--schematic, since the crossing configuration
# now holds the drawn core) and the temperatures on the extracted one.
# Every run goes ahead after a failure; the table step then names the failures and fails.
# The page and plots from an earlier run do not count as changes.
records: layout logic | tools
	@$(call fresh_runs,build/records,':!doc/records.md' ':!doc/img/records_*')
	corners=$$(python3 records/table.py list corners)
	temperatures=$$(python3 records/table.py list temperatures)
	echo "signoff sim $(CROSSING_CONFIG) model --corner CORNER --samples 0 -j 1 --schematic --out build/records/crossings/CORNER" > build/records/crossings.command
	echo "signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --at temp=$$temperatures --out build/records/temperature" > build/records/temperature.command
	for corner in $$corners; do
		log=build/records/logs/$$corner
		echo "== model at $$corner, schematic core"
		$(call logged_sim,$$log,$(CROSSING_CONFIG),model --corner $$corner --samples 0 -j 1 --schematic --out build/records/crossings/$$corner)
		grep -E '^(row |model )' $$log.log || true
	done
	log=build/records/logs/temperature
	echo "== model at tt, $$temperatures C, extracted core"
	$(call logged_sim,$$log,$(CONFIG),model --corner tt --samples 0 -j 1 --at temp=$$temperatures --out build/records/temperature)
	grep -E '^(row |model )' $$log.log || true
	python3 records/table.py write

# Generated views
cout: | tools
	python3 ip/gen_cout.py

# Magic exits 0 after a script error, so the GDS itself is the proof of a run
layout: | tools
	@mkdir -p build/gds
	rm -f build/gds/mustep_core.gds
	magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mustep_core.tcl < /dev/null > build/magic.log 2>&1 || true
	tail -n 1 build/magic.log
	[ -s build/gds/mustep_core.gds ] || { echo "make: layout/mustep_core.tcl wrote no GDS, see build/magic.log" >&2; exit 1; }
	rm -f build/gds/mustep_divider.gds
	magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mustep_divider.tcl < /dev/null > build/magic_divider.log 2>&1 || true
	tail -n 1 build/magic_divider.log
	[ -s build/gds/mustep_divider.gds ] || { echo "make: layout/mustep_divider.tcl wrote no GDS, see build/magic_divider.log" >&2; exit 1; }

# Trim register: the stock flow and its Icarus tests
# The reset test reads the routed netlist that make logic leaves, and refuses one older than its sources.
LOGIC_RUN := build/trim
LOGIC_RESULTS := $(LOGIC_RUN)/results/sky130hd/mustep_trim/base
LOGIC_NETLIST := $(LOGIC_RESULTS)/6_final_power.v

LOGIC_SPICE := $(LOGIC_RUN)/mustep_trim.spice
LOGIC_SOURCES := rtl/mustep_trim.sv $(wildcard flow/*)

.PHONY: logic logic-test

logic: $(LOGIC_SPICE)

$(LOGIC_SPICE): $(LOGIC_SOURCES)
	@[ -n "$${FLOW_HOME:-}" ] || { echo "make: FLOW_HOME is not set; point it at the stock OpenROAD flow" >&2; exit 1; }
	for tool in yosys openroad klayout; do
		command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }
	done
	mkdir -p $(LOGIC_RUN)
	flow/run.sh $(LOGIC_RUN) > $(LOGIC_RUN)/flow.log 2>&1 || { tail -n 20 $(LOGIC_RUN)/flow.log; echo "make: the flow failed, see $(LOGIC_RUN)/flow.log" >&2; exit 1; }
	echo "flow done, log in $(LOGIC_RUN)/flow.log"
	MUSTEP_ODB=$(LOGIC_RESULTS)/6_final.odb MUSTEP_CDL=$@ \
		openroad -no_init -exit flow/netlist.tcl > $(LOGIC_RUN)/netlist.log 2>&1 || { cat $(LOGIC_RUN)/netlist.log; echo "make: no transistor netlist of the register" >&2; exit 1; }
	echo "transistor netlist in $@"

logic-test:
	@status=0
	for tool in iverilog vvp; do
		command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }
	done
	echo "== logic bench"
	python3 benches/logic.py logic_bench --work build/logic/bench || status=1
	echo "== reset test"
	python3 benches/logic.py reset_test --work build/logic/reset --netlist $(LOGIC_NETLIST) || status=1
	exit $$status

clean:
	rm -rf build
