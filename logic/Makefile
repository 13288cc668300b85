# Build and checks for the calibration logic

ROOT  := $(abspath ..)
BUILD := $(ROOT)/build/logic
KIT   ?= $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

SOURCES := $(ROOT)/logic/cal_search_cosim.sv $(ROOT)/logic/cal_search.sv

.PHONY: all check smoke clean

all: $(BUILD)/cal_search.so

# vlnggen names its library after the first source ending in .v and gives ours a bare ".so", so we
# build in a scratch folder and copy whichever library appears. The copy is renamed into place,
# because overwriting a library that a running ngspice has mapped can crash that run.
$(BUILD)/cal_search.so: $(SOURCES)
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen -- --top-module cal_search_cosim $(SOURCES)
	find $(BUILD)/vlnggen -maxdepth 1 -name '*.so' -exec cp {} $@.new \;
	mv $@.new $@

# The figures count only after the testbench's last line, which a run that stops early never prints.
check: $(BUILD)/tb_cal_search.vvp
	cd $(BUILD) && vvp -n tb_cal_search.vvp > tb_cal_search.log; cat tb_cal_search.log
	grep -A2 -x 'logic bench complete' $(BUILD)/tb_cal_search.log | grep -qx 'failures = 0'

$(BUILD)/tb_cal_search.vvp: $(ROOT)/logic/tb_cal_search.sv $(ROOT)/logic/tb_analog_chain.sv \
                            $(ROOT)/logic/cal_search.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# ngspice does not expand $ROOT, so the smoke run uses copies with the path written in.
smoke: $(BUILD)/cal_search.so
	mkdir -p $(BUILD)/smoke
	sed 's|\$$ROOT|$(ROOT)|g' $(ROOT)/circuits/cal_logic.sp > $(BUILD)/smoke/cal_logic.sp
	sed -e 's|\$$ROOT/circuits/cal_logic.sp|cal_logic.sp|' -e 's|\$$ROOT|$(ROOT)|g' \
	    -e 's|^\.lib .*sky130.lib.spice.*|.lib $(KIT) tt|' \
	    $(ROOT)/benches/cal_logic_smoke.sp > $(BUILD)/smoke/cal_logic_smoke.sp
	cd $(BUILD)/smoke && ngspice -b cal_logic_smoke.sp > smoke.log 2>&1; status=$$?; \
	    grep -E '^[a-z_0-9]+ = ' smoke.log; exit $$status

clean:
	rm -rf $(BUILD)
