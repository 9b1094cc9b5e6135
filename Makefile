# camshare build and checks

PYTHON ?= python3
BUILD := build
VVP := $(BUILD)/rtl/camshare_ctrl.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl tables test unit logic smoke signoff sim clean

all: rtl

rtl: $(VVP)

# what d_cosim loads
$(VVP): rtl/camshare_ctrl.sv rtl/camshare_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s camshare_ctrl_cosim $^

# gm/ID, switch and delay tables, and doc/sizing_tables.png
tables:
	$(PYTHON) design/tables/make_tables.py

test: all unit logic smoke signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# controller schedule and codes in Icarus
logic: $(BUILD)/rtl/schedule_tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/schedule_tb.log
	grep -q '^schedule_failures = 0$$' $(BUILD)/rtl/schedule_tb.log
	grep -q '^code_failures = 0$$' $(BUILD)/rtl/schedule_tb.log

$(BUILD)/rtl/schedule_tb.vvp: rtl/camshare_ctrl.sv tests/rtl/schedule_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s schedule_tb $^

# the controller through d_cosim in ngspice
smoke: $(VVP)
	rm -rf $(BUILD)/smoke && mkdir -p $(BUILD)/smoke
	sed 's#$$ROOT#$(CURDIR)#g' benches/controller.sp > $(BUILD)/smoke/controller.sp
	cp tests/rtl/cosim_smoke.sp $(BUILD)/smoke/
	printf 'set num_threads=1\n' > $(BUILD)/smoke/.spiceinit
	cd $(BUILD)/smoke && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1; \
	  status=$$?; grep -E '^(sel_delay_ns|code|smoke_failures) =' cosim_smoke.log; \
	  test $$status -eq 0 && grep -q '^smoke_failures = 0$$' cosim_smoke.log

# sign-off of every configuration, then the open items
signoff: $(VVP)
	test -n "$(CONFIGS)"
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo '--- signoff/pending'; cat signoff/pending; exit $$status

# the whole converter at typical on a 312.5 kHz sine
sim: $(VVP)
	$(PYTHON) -m camshare.sim

clean:
	rm -rf $(BUILD)
