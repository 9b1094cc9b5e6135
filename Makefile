# camshare build and checks

PYTHON ?= python3
BUILD := build
VVP := $(BUILD)/rtl/camshare_ctrl.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl tables layout test unit logic flow datasheet smoke signoff sim trim trim-weights crossings clean cosim-path

all: rtl

rtl: $(VVP)

# what d_cosim loads
$(VVP): rtl/camshare_ctrl.sv rtl/camshare_ctrl_cosim.sv | cosim-path
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s camshare_ctrl_cosim $^

# ngspice lowercases the netlist, the controller's path in d_cosim's sim_args among it, so in a
# checkout under a path with capitals the controller would not load and the analog would run
# without it; every target that needs the controller stops here instead
cosim-path:
	@case '$(CURDIR)' in *[A-Z]*) echo "make: $(CURDIR) has capitals, which ngspice lowercases in the controller's d_cosim path; use a checkout under a lowercase path" >&2; exit 1;; esac

# gm/ID, switch and delay tables, and doc/sizing_tables.png
tables:
	$(PYTHON) design/tables/make_tables.py

# the capacitor array's GDS from design/cdac_array.sp, and doc/cdac_array.png
layout:
	$(PYTHON) layout/cdac_array.py

test: all unit logic smoke signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# controller schedule, codes and reset in Icarus, as the logic bench runs them; logs in build/logic
logic:
	mkdir -p $(BUILD)/logic
	$(PYTHON) -m camshare.logic > $(BUILD)/logic/figures.txt; \
	  status=$$?; cat $(BUILD)/logic/figures.txt; test $$status -eq 0
	grep -q '^failures = 0$$' $(BUILD)/logic/figures.txt
	grep -q '^reset_unknowns = 0$$' $(BUILD)/logic/figures.txt

# the controller through the kit's stock ORFS flow and its timing at the slow and fast corners,
# as the flow bench runs them; the flow's work in build/flow/orfs
flow:
	mkdir -p $(BUILD)/flow
	$(PYTHON) -m camshare.flow > $(BUILD)/flow/figures.txt; \
	  status=$$?; cat $(BUILD)/flow/figures.txt; test $$status -eq 0

# the datasheet's plots (doc/filter_response.png, doc/output_spectrum.png) from the figures and
# block logs of the last `signoff run` of signoff/camshare.toml; needs matplotlib, outside test
datasheet:
	$(PYTHON) -m camshare.datasheet $(BUILD)/signoff/camshare "$(RUN_LABEL)" doc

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
signoff: $(VVP) layout
	test -n "$(CONFIGS)"
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo '--- signoff/pending'; cat signoff/pending; exit $$status

# the whole converter at typical on a 312.5 kHz sine
sim: $(VVP)
	$(PYTHON) -m camshare.sim

# bank-B trim code of every mismatch seed at typical, into design/trim_codes.txt (not part of test),
# on the extracted array as signoff simulates it
trim: $(VVP) layout
	signoff extract signoff/camshare.toml cdac_array
	$(PYTHON) -m camshare.trim

# what each trim code adds to its line on the extracted array, and the MIMs for equal steps
trim-weights: layout
	signoff extract signoff/camshare.toml cdac_array
	$(PYTHON) design/tables/trim_weights.py

# each block's shortest bench at the crossings of the ranges, outside test; logs in build/crossings
CROSSING_BENCHES := sampling dac_settle taps comparator clock
CROSSING_CORNERS := ss_hot_low ff_hot_low ss_cold_high ss_cold_bcs ff_hot_wcs

crossings: $(VVP) layout
	rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P 3 -I BENCH sh -c \
	  'status=0; for corner in $(CROSSING_CORNERS); do \
	     signoff sim benches/crossings.toml BENCH --corner $$corner > $(BUILD)/crossings/BENCH.$$corner.log 2>&1 || status=1; \
	   done; exit $$status'; \
	  status=$$?; grep -h '^row ' $(BUILD)/crossings/*.log; exit $$status

clean:
	rm -rf $(BUILD)
