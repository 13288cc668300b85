# vio-tuned-rfid-lna
CONFIG := signoff/rfid_lna.toml
CORE := signoff/core.toml
DRAWN := lna_core lna_core_half tank_bank
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PYTHON ?= python3
STAMP := build/.python-deps

.PHONY: all layout extracted devices plots cal rf cal-diff rf-diff diff-cases idd-seeds idd-confirm samplers crossings tone-window logic logic-check logic-bench cosim-two flow logic-power model iip3-transistors datasheet test meas clean FORCE

all: cal

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

logic:
	$(MAKE) -C logic

# lna_core, lna_core_half and tank_bank into build/gds, from the script
layout:
	$(KLAYOUT_PYTHON) layout/draw_core.py

# the drawn blocks as Magic extracts them, with each transistor's fingers merged into one device,
# for the benches of $(CONFIG)
extracted: layout
	signoff extract $(CORE) $(DRAWN)
	for cell in $(DRAWN); do \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice -o build/extracted/merged/$$cell.spice || exit 1; \
	done

# one device of each kind, drawn by the same primitives, through DRC and LVS
devices:
	$(KLAYOUT_PYTHON) layout/draw_core.py --devices --out build/gds/devices
	signoff run layout/devices/devices.toml --only drc,lvs --out build/devices

plots: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(DRAWN)

logic-check:
	$(MAKE) -C logic check

# the logic bench as signoff runs it: testbench on the RTL, reset test on the synthesised netlist
logic-bench:
	$(PYTHON) -m benches.logic_bench --out build/logic/bench

# two d_cosim instances of the search in one deck, with the same library and with a renamed copy,
# beside a single instance; the first two crash ngspice, and only a failed single instance fails
cosim-two: logic
	$(PYTHON) -m benches.cosim_two

# stock OpenROAD flow on the search, routed and timed at the slow and fast corners
flow:
	logic/flow.sh build/flow

# the routed search's supply current from report_power at the slow, typical and fast Liberty, during
# the search and after done with the clock running, into build/logic_power/summary.md
FLOW_ODB := build/flow/results/sky130hd/cal_search/base/6_final.odb
logic-power: $(FLOW_ODB)
	$(PYTHON) -m benches.logic_power --odb $(FLOW_ODB) --out build/logic_power

$(FLOW_ODB): logic/cal_search.sv logic/flow/config.mk logic/flow/cal_search.sdc logic/flow/padding.tcl
	logic/flow.sh build/flow

# the Verilog-A model, compiled for ngspice
model: build/model/rfid_lna.osdi

build/model/rfid_lna.osdi: model/rfid_lna.va
	mkdir -p build/model
	openvaf $< -o $@

# the transistors' own two-tone IIP3 and single-tone P1dB, the single-ended amplifier beside the
# model's and the variant's halves, outside CI, at CORNER or at tt and ss_hot; make -j2
# iip3-transistors runs two at once
IIP3_CORNERS := $(or $(CORNER),tt ss_hot)
IIP3_BENCHES := iip3_transistors iip3_diff_transistors p1db_transistors p1db_diff_transistors
iip3-transistors: $(foreach bench,$(IIP3_BENCHES),$(IIP3_CORNERS:%=build/iip3_transistors/$(bench)@%.log))

build/iip3_transistors/%.log: $(STAMP) extracted model FORCE
	mkdir -p build/iip3_transistors
	signoff sim benches/model_transistors.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) \
	    -j 1 --out build/iip3_transistors/$* > $@ 2>&1 || { cat $@; exit 1; }
	cat build/iip3_transistors/$*/spec/$(subst @,/,$*)/command.log
	sed -n "/^row /p" $@

# whole circuit at typical
cal: $(STAMP) logic extracted model
	signoff sim $(CONFIG) cal --corner tt --samples 0

rf: $(STAMP) extracted model
	signoff sim $(CONFIG) rf --corner tt

# the differential variant at typical
cal-diff: $(STAMP) logic extracted model
	signoff sim $(CONFIG) cal_diff --corner tt --samples 0

rf-diff: $(STAMP) extracted model
	signoff sim $(CONFIG) rf_diff --corner tt

# the variant's recorded cases outside CI: cal_diff and rf_diff at DIFF_SAMPLES fixed mismatch seeds
# at tt (seeds), Ld_n 2% from Ld_p (ld2) and a common-mode tone (cm); make -k -j3 diff-cases runs
# the three at once, and DIFF_JOBS sets the seeds run's cores
# The seeds run still writes its table when a row misses, then fails with signoff's status.
DIFF_CASES := benches/diff_cases.toml
DIFF_SAMPLES ?= 10
DIFF_JOBS ?= 4
DIFF_seeds := cal_diff rf_diff
DIFF_ld2 := cal_diff_ld2 rf_diff_ld2
DIFF_cm := cal_diff_cm
diff-cases: build/diff_cases/seeds.log build/diff_cases/ld2.log build/diff_cases/cm.log

build/diff_cases/seeds.log: $(STAMP) logic extracted model FORCE
	mkdir -p build/diff_cases
	signoff sim $(DIFF_CASES) $(DIFF_seeds) --corner tt --samples $(DIFF_SAMPLES) -j $(DIFF_JOBS) \
	    --out build/diff_cases/seeds > $@ 2>&1; status=$$?; cat $@; \
	$(PYTHON) -m benches.diff_cases_table build/diff_cases/seeds/spec --out build/diff_cases/seeds.md \
	    && exit $$status

build/diff_cases/%.log: $(STAMP) logic extracted model FORCE
	mkdir -p build/diff_cases
	signoff sim $(DIFF_CASES) $(DIFF_$*) --corner tt \
	    --out build/diff_cases/$* > $@ 2>&1 || { cat $@; exit 1; }
	cat $@

# the variant's supply current after done from operating points at IDD_BATCHES batches of two fixed
# mismatch seeds at tt, outside CI, into $(IDD_OUT)/summary.md; make -j3 idd-seeds runs three
# batches at once, and IDD_SCHEMATIC=1 takes lna_core_half's schematic
# make idd-confirm IDD_BATCH=N runs cal_diff at both seeds of batch N and adds them to the summary.
IDD_SEEDS := benches/idd_seeds.toml
IDD_BATCHES ?= 100
IDD_OUT := build/idd_seeds$(if $(IDD_SCHEMATIC),_schematic)
IDD_FLAGS := $(if $(IDD_SCHEMATIC),--schematic)
IDD_NETLIST := $(if $(IDD_SCHEMATIC),schematic,extracted) lna_core_half
# the routed search after done with the clock running, make logic-power at the typical Liberty
IDD_SEARCH_MA ?= 0.151
IDD_TABLE = $(PYTHON) -m benches.idd_seeds_table $(IDD_OUT) --batches $(IDD_BATCHES) \
    --search-ma $(IDD_SEARCH_MA) --netlist "$(IDD_NETLIST)" --out $(IDD_OUT)/summary.md
IDD_BATCH_LOGS := $(foreach batch,$(shell seq 0 $$(($(IDD_BATCHES) - 1))),$(IDD_OUT)/batch_$(batch).log)

idd-seeds: $(IDD_OUT)/nominal.log $(IDD_BATCH_LOGS)
	$(IDD_TABLE)

# A new run of the seeds drops the cal_diff runs that confirmed the last one.
$(IDD_OUT)/nominal.log: $(STAMP) logic extracted model FORCE
	mkdir -p $(IDD_OUT)
	rm -rf $(IDD_OUT)/confirm_*
	signoff sim $(IDD_SEEDS) idd_nominal cal_diff --corner tt --samples 0 -j 1 $(IDD_FLAGS) \
	    --out $(IDD_OUT)/nominal > $@ 2>&1 || { cat $@; exit 1; }

$(IDD_OUT)/batch_%.log: $(STAMP) logic extracted model FORCE
	@mkdir -p $(IDD_OUT)
	@echo "idd-seeds: batch $*"
	@signoff sim $(IDD_SEEDS) idd_seeds --corner tt --samples 2 --seed $* -j 1 $(IDD_FLAGS) \
	    --out $(IDD_OUT)/batch_$* > $@ 2>&1 || { cat $@; exit 1; }

idd-confirm: $(STAMP) logic extracted model
	test -n "$(IDD_BATCH)" || { echo "idd-confirm needs IDD_BATCH, a batch of the summary's highest seeds"; exit 1; }
	signoff sim $(IDD_SEEDS) cal_diff_seeds --corner tt --samples 2 --seed $(IDD_BATCH) -j 2 $(IDD_FLAGS) \
	    --out $(IDD_OUT)/confirm_$(IDD_BATCH) > $(IDD_OUT)/confirm_$(IDD_BATCH).log 2>&1 \
	    || { cat $(IDD_OUT)/confirm_$(IDD_BATCH).log; exit 1; }
	$(IDD_TABLE)

# CORNER is any corner or crossing of benches/corners.py, SEED one mismatch seed, SEEDS a sweep,
# SHIFT a step in volts added to the held levels, and VARIANT=diff the chain of rfid_lna_diff
samplers: $(STAMP)
	$(PYTHON) -m benches.samplers_run --corner $(or $(CORNER),tt) $(if $(VARIANT),--variant $(VARIANT)) $(if $(SEED),--seed $(SEED)) $(if $(SEEDS),--seeds $(SEEDS)) $(if $(SHIFT),--shift $(SHIFT))

# each block's shortest bench at the crossings, outside CI, into build/crossings/summary.md
crossings: $(STAMP) logic extracted model
	$(PYTHON) -m benches.crossings

# cal and cal_diff at -25 dBm and at both ends of the tone's window, with each stage's ceilings, at
# the five corners and the four crossings, outside CI, into build/tone_window/summary.md
TONE_JOBS ?= 4
tone-window: $(STAMP) logic extracted model
	$(PYTHON) -m benches.tone_window --jobs $(TONE_JOBS)

# the datasheet's own runs (standby at every corner, no tone, no clock, a wide sweep), then its plots
# from those and from the last signoff run of $(CONFIG); make -j4 datasheet runs four at a time
DATASHEET := benches/datasheet.toml
DATASHEET_RUNS := standby@tt standby@ss_cold standby@ss_hot standby@ff_cold standby@ff_hot \
                  cal_no_tone@tt cal_no_clock@tt sweep@tt sweep_diff@tt
datasheet: $(DATASHEET_RUNS:%=build/datasheet/%.log)
	$(PYTHON) doc/plots.py --run build/signoff/rfid_lna --sweep build/datasheet/sweep@tt/spec/sweep/tt \
	    --sweep-diff build/datasheet/sweep_diff@tt/spec/sweep_diff/tt

build/datasheet/%.log: $(STAMP) logic extracted model FORCE
	mkdir -p build/datasheet
	signoff sim $(DATASHEET) $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) \
	    --out build/datasheet/$* > $@ 2>&1 || { cat $@; exit 1; }
	head -n 1 $@

FORCE:

meas: $(STAMP)
	$(PYTHON) -m pytest -q tests

test: $(STAMP) logic extracted model
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C logic check
	signoff run $(CORE)
	signoff run $(CONFIG)

clean:
	rm -rf build
