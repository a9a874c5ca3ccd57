# beaclk build and run targets

SIGNOFF_CONFIG := signoff/beaclk.toml

.PHONY: all deps test pytest signoff loop-tt agree-tt tuning-plot clean

all:

deps:
	python3 -m pip install -q -r requirements.txt

test: deps all pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	signoff run $(SIGNOFF_CONFIG)

# MAIN JOB
# The closed loop at the typical corner, and its lock transient plot.
LOOP_TT := build/signoff/beaclk.sim.loop/spec/loop/tt

loop-tt: deps all
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt
	python3 benches/plot_lock.py doc/lock_tt.png $(LOOP_TT)/lock_transient.csv \
		"settling run at tt, N = 16"

# The model against the transistors after a reference phase step at the typical corner, and both tracks.
AGREE_TT := build/signoff/beaclk.sim.agree/spec/agree/tt

agree-tt: deps all
	signoff sim $(SIGNOFF_CONFIG) agree --corner tt
	python3 benches/plot_agree.py doc/agree_tt.png $(AGREE_TT)/agree_tracks.csv \
		"model and transistors, reference 0.1 UI early from cycle 1, tt, N = 16"

# ONE BENCH AT ONE CORNER
# The loop or lor bench alone at a corner. The inject, path, jitter and tuning benches run outside CI, from benches/extra.toml.
EXTRA_CONFIG := benches/extra.toml
CORNER ?= tt
.PHONY: loop lor inject path jitter tuning

loop lor: deps all
	signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER)

inject path jitter: deps all
	signoff sim $(EXTRA_CONFIG) $@ --corner $(CORNER)

# No row holds the tuning bench at its temperatures, so they are given here.
tuning: deps all
	signoff sim $(EXTRA_CONFIG) tuning --corner $(CORNER) --at temp=-40,125

# FTL FAULTS
# Each patch is applied to a copy of the tree, whose ten-cycle transistor runs at tt must miss
# lock_transistor_typical. They start from the fit and the settled state of a finished loop run at tt
# of the unpatched tree (LOOP_FROM, by default the one that make loop-tt leaves), so the copies skip
# the fit and the settling run. With make -j2 the copies run side by side.
FTL_FAULTS := ftl_frozen ftl_inverted
FAULT_DIR := build/faults
LOOP_FROM ?= $(abspath $(LOOP_TT))
.PHONY: loop-faults $(addprefix loop-fault-,$(FTL_FAULTS))

loop-faults: $(addprefix loop-fault-,$(FTL_FAULTS))

$(addprefix loop-fault-,$(FTL_FAULTS)): loop-fault-%: deps
	@test -f $(LOOP_FROM)/loop_start.json || { echo "no finished loop run at tt in $(LOOP_FROM): run make loop-tt first"; exit 1; }
	rm -rf $(FAULT_DIR)/$*
	mkdir -p $(FAULT_DIR)/$*
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_DIR)/$*
	cd $(FAULT_DIR)/$* && patch -p1 < tests/faults/$*.patch && $(MAKE) all
	cd $(FAULT_DIR)/$* && LOOP_FROM=$(LOOP_FROM) signoff sim $(SIGNOFF_CONFIG) loop --corner tt 2>&1 | tee ../$*.log
	@grep -Eq '^transistor_errors = [1-9]' $(FAULT_DIR)/$*/$(LOOP_TT)/command.log \
		|| { echo "$*: lock_transistor_typical was not missed"; exit 1; }

clean:
	rm -rf build

# LOGIC
RTL_TOP := rtl/beaclk_cosim.v
RTL_MODEL_TOP := rtl/beaclk_model_cosim.v
RTL_LOR_TOP := rtl/beaclk_lor_cosim.v
RTL_SRC := rtl/beaclk_pkg.sv rtl/sync_bit.sv rtl/freq_counter.sv rtl/cal_search.sv \
           rtl/ftl_sampler.sv rtl/ftl_integrator.sv rtl/ftl_modulator.sv rtl/lock_detect.sv \
           rtl/skip_pattern.sv rtl/strobe_trim.sv \
           rtl/ref_watchdog.sv rtl/inj_watchdog.sv rtl/status_div.sv rtl/beaclk_regs.sv rtl/beaclk_seq.sv \
           rtl/beaclk_ctrl.sv
COSIM_DIR := build/cosim
MODEL_M4_DIR := $(COSIM_DIR)/model_m4
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: cosim lint icarus logic

all: cosim

LOR_NS := 14 16 18

cosim: $(COSIM_DIR)/beaclk_cosim.so $(COSIM_DIR)/beaclk_model_cosim.so $(MODEL_M4_DIR)/beaclk_model_cosim.so \
       $(foreach n,$(LOR_NS),$(COSIM_DIR)/lor_n$(n)/beaclk_lor_cosim.so)

lint:
	verilator --lint-only -Wall --top-module beaclk_cosim $(RTL_TOP) $(RTL_SRC)
	verilator --lint-only -Wall --top-module beaclk_model_cosim $(RTL_MODEL_TOP) $(RTL_SRC)
	verilator --lint-only -Wall --top-module beaclk_lor_cosim $(RTL_LOR_TOP) $(RTL_SRC)
	verilator --lint-only -Wall --top-module beaclk_ctrl $(RTL_SRC)

icarus:
	mkdir -p build/icarus
	iverilog -g2012 -Wall -Wno-timescale -s beaclk_cosim -o build/icarus/beaclk_cosim.vvp $(RTL_TOP) $(RTL_SRC)
	iverilog -g2012 -Wall -Wno-timescale -s beaclk_model_cosim -o build/icarus/beaclk_model_cosim.vvp $(RTL_MODEL_TOP) $(RTL_SRC)
	iverilog -g2012 -Wall -Wno-timescale -s logic_ftl_tb -o build/icarus/logic_ftl_tb.vvp $(RTL_SRC) tests/cases/logic_ftl_tb.sv
	vvp -n build/icarus/logic_ftl_tb.vvp

# The logic bench builds its own Verilator model and Icarus reset test.
logic:
	python3 benches/logic.py

# vlnggen names the library after its first .v argument and writes it in the
# working folder. ngspice exits 0 even when Verilator fails, so the library is
# removed first and its presence checked.
define vlnggen
	rm -rf $(COSIM_DIR)/$(1).so $(COSIM_DIR)/$(1)_obj_dir
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b $(VLNGGEN) -- -j 2 --top-module $(1) $(abspath $(2)) > $(1).log 2>&1
	@test -f $(COSIM_DIR)/$(1).so || { tail -30 $(COSIM_DIR)/$(1).log; echo "vlnggen failed for $(1)"; exit 1; }
endef

$(COSIM_DIR)/beaclk_cosim.so: $(RTL_TOP) $(RTL_SRC)
	$(call vlnggen,beaclk_cosim,$(RTL_TOP) $(RTL_SRC))

$(COSIM_DIR)/beaclk_model_cosim.so: $(RTL_MODEL_TOP) $(RTL_SRC)
	$(call vlnggen,beaclk_model_cosim,$(RTL_MODEL_TOP) $(RTL_SRC))

# The loss-of-reference logic starts at the N of its folder's name, one library a corner's N.
$(COSIM_DIR)/lor_n%/beaclk_lor_cosim.so: $(RTL_LOR_TOP) $(RTL_SRC)
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && ngspice -b $(VLNGGEN) -- -j 2 -GNDIV=$* --top-module beaclk_lor_cosim $(abspath $(RTL_LOR_TOP) $(RTL_SRC)) \
		> build.log 2>&1
	@test -f $@ || { tail -30 $(@D)/build.log; echo "vlnggen failed for the lor logic at N = $*"; exit 1; }

# The model's runs at M = 4 in lock use a copy of the logic whose SKIP register resets to M = 4,
# since the model's wrapper writes only NDIV.
$(MODEL_M4_DIR)/beaclk_model_cosim.so: $(RTL_MODEL_TOP) $(RTL_SRC)
	rm -rf $(MODEL_M4_DIR)
	mkdir -p $(MODEL_M4_DIR)
	sed "s/SKIP_RESET = 2'd2;/SKIP_RESET = 2'd1;/" rtl/beaclk_pkg.sv > $(MODEL_M4_DIR)/beaclk_pkg.sv
	grep -q "SKIP_RESET = 2'd1;" $(MODEL_M4_DIR)/beaclk_pkg.sv
	cd $(MODEL_M4_DIR) && ngspice -b $(VLNGGEN) -- -j 2 --top-module beaclk_model_cosim $(abspath $(RTL_MODEL_TOP)) \
		$(abspath $(MODEL_M4_DIR)/beaclk_pkg.sv) $(abspath $(filter-out rtl/beaclk_pkg.sv,$(RTL_SRC))) > build.log 2>&1
	@test -f $@ || { tail -30 $(MODEL_M4_DIR)/build.log; echo "vlnggen failed for the M = 4 model logic"; exit 1; }

$(COSIM_DIR)/logic_counter.so: tests/cases/logic_counter.v
	$(call vlnggen,logic_counter,$<)

# BEHAVIOURAL OSCILLATOR
MODEL_DIR := build/model

.PHONY: model

all: model

model: $(MODEL_DIR)/ring_behav.osdi $(MODEL_DIR)/ilo_model.osdi

$(MODEL_DIR)/%.osdi: model/%.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@ || { rm -f $@; exit 1; }

# OPENROAD FLOW
# The flow bench reads the logic's sources from here, in this order.
.PHONY: rtl-sources flow

rtl-sources:
	@echo $(RTL_SRC)

flow:
	signoff sim $(SIGNOFF_CONFIG) flow --corner tt
