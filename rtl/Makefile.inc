# control logic, its benches and the behavioural loop
RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_BUILD := build/rtl
LOOP_RUN := build/loop_behavioural
LOOP_TRACKING_RUN := build/loop_behavioural_tracking
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

# d_cosim images run the logic under a top whose ports are 32 bits wide at most
COSIM_SOURCES := benches/rtl/vertick_ctrl_cosim.sv benches/rtl/vertick_ctrl_tracking.sv $(RTL_SOURCES)
TRACKING_SOURCES := benches/rtl/vertick_ctrl_tracking.sv $(RTL_SOURCES)

# Tracking entry image: its path, entry cycle and codes
TRACKING_IMAGE ?= $(RTL_BUILD)/vertick_ctrl_tracking.vvp
TRACKING_CYCLE ?= 40
TRACKING_COARSE ?= 12
TRACKING_FINE1 ?= 4
TRACKING_FINE2 ?= 24

# Entry cycle and codes of the tracking entry bench, away from the wrapper's defaults
TRACKING_TEST_PARAMETERS := -P vertick_ctrl_tracking_tb.ENTRY_CYCLE=40 \
	-P vertick_ctrl_tracking_tb.COARSE=37 -P vertick_ctrl_tracking_tb.FINE1=3 \
	-P vertick_ctrl_tracking_tb.FINE2=30

.PHONY: rtl rtl-test rtl-synth rtl-tracking logic-reset loop-behavioural loop-behavioural-tracking

rtl: $(RTL_BUILD)/vertick_ctrl.vvp

# Build the logic for d_cosim, which steps Icarus in its own ticks
# The d_cosim top comes first, so its 1 ps time unit holds for every file after it.
$(RTL_BUILD)/vertick_ctrl.vvp: $(COSIM_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s vertick_ctrl_cosim -o $@ $(COSIM_SOURCES)

# Build the tracking entry for d_cosim at the given entry cycle and codes
rtl-tracking:
	@mkdir -p $(dir $(TRACKING_IMAGE))
	$(IVERILOG) -g2012 -s vertick_ctrl_cosim -P vertick_ctrl_cosim.TRACKING=1 \
	  -P vertick_ctrl_cosim.ENTRY_CYCLE=$(TRACKING_CYCLE) \
	  -P vertick_ctrl_cosim.COARSE=$(TRACKING_COARSE) \
	  -P vertick_ctrl_cosim.FINE1=$(TRACKING_FINE1) \
	  -P vertick_ctrl_cosim.FINE2=$(TRACKING_FINE2) \
	  -o $(TRACKING_IMAGE) $(COSIM_SOURCES)

$(RTL_BUILD)/vertick_ctrl_tb.vvp: $(RTL_SOURCES) tests/rtl/vertick_ctrl_tb.sv tests/rtl/vertick_loop_model.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -I tests/rtl -s vertick_ctrl_tb -o $@ tests/rtl/vertick_ctrl_tb.sv $(RTL_SOURCES)

$(RTL_BUILD)/vertick_ctrl_tracking_tb.vvp: $(TRACKING_SOURCES) tests/rtl/vertick_ctrl_tracking_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s vertick_ctrl_tracking_tb $(TRACKING_TEST_PARAMETERS) -o $@ \
	  tests/rtl/vertick_ctrl_tracking_tb.sv $(TRACKING_SOURCES)

$(RTL_BUILD)/vertick_ctrl_cosim_tb.vvp: $(COSIM_SOURCES) tests/rtl/vertick_ctrl_cosim_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s vertick_ctrl_cosim_tb -o $@ tests/rtl/vertick_ctrl_cosim_tb.sv $(COSIM_SOURCES)

$(RTL_BUILD)/tdc_decode_tb.vvp: rtl/tdc_decode.sv tests/rtl/tdc_decode_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s tdc_decode_tb -o $@ tests/rtl/tdc_decode_tb.sv rtl/tdc_decode.sv

$(RTL_BUILD)/vertick_ctrl_reset_tb.vvp: $(RTL_SOURCES) tests/rtl/vertick_ctrl_reset_tb.sv tests/rtl/vertick_loop_model.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -I tests/rtl -s vertick_ctrl_reset_tb -o $@ tests/rtl/vertick_ctrl_reset_tb.sv $(RTL_SOURCES)

# Reset test: prints unknown_outputs and fails when it cannot run or never locks
logic-reset: $(RTL_BUILD)/vertick_ctrl_reset_tb.vvp
	@echo "logic-reset: reset test in Icarus"
	$(VVP) -n $(RTL_BUILD)/vertick_ctrl_reset_tb.vvp

rtl-test: $(RTL_BUILD)/vertick_ctrl_tb.vvp $(RTL_BUILD)/vertick_ctrl_tracking_tb.vvp \
	  $(RTL_BUILD)/vertick_ctrl_cosim_tb.vvp $(RTL_BUILD)/tdc_decode_tb.vvp
	@echo "rtl-test: TDC decode bench"
	$(VVP) -n $(RTL_BUILD)/tdc_decode_tb.vvp
	@echo "rtl-test: smoke bench"
	$(VVP) -n $(RTL_BUILD)/vertick_ctrl_tb.vvp
	@echo "rtl-test: tracking entry bench"
	$(VVP) -n $(RTL_BUILD)/vertick_ctrl_tracking_tb.vvp
	@echo "rtl-test: d_cosim top bench"
	$(VVP) -n $(RTL_BUILD)/vertick_ctrl_cosim_tb.vvp
	@echo "rtl-test: tracking entry image as a bench builds it"
	$(MAKE) --no-print-directory rtl-tracking TRACKING_IMAGE=$(RTL_BUILD)/tracking_test/vertick_ctrl_tracking.vvp \
	  TRACKING_CYCLE=40 TRACKING_COARSE=37 TRACKING_FINE1=3 TRACKING_FINE2=30

rtl-synth:
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top vertick_ctrl; stat"
	@echo "rtl-synth: log in $(RTL_BUILD)/synth.log"

# Behavioural loop in a run folder
# Copy the benches into the run folder with $ROOT and $PDK_ROOT filled in, since ngspice reads neither.
# ngspice exits 0 when a transient aborts or d_cosim cannot open its image, so the log is searched too.
LOOP_FILES := benches/loop_behavioural.sp benches/lib/ctrl_cosim.sp benches/lib/driver.sp \
	$(wildcard benches/behavioural/*.sp)

define copy_loop_benches
	@rm -rf $(1) && mkdir -p $(1)
	@for file in $(LOOP_FILES); do \
	  mkdir -p $(1)/root/$$(dirname $$file); \
	  sed -e 's|^\.include \$$ROOT/|.include $(CURDIR)/$(1)/root/|' \
	      -e 's|\$$ROOT|$(CURDIR)|g' -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' \
	      $$file > $(1)/root/$$file; \
	done
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(1)/
endef

define run_loop
	@echo "loop-behavioural: running ngspice in $(1)"
	cd $(1) && PDK=ihp-sg13g2 $(NGSPICE) -b root/benches/loop_behavioural.sp > run.log 2>&1 \
	  || { tail -30 run.log; exit 1; }
	@if tr '\r' '\n' < $(1)/run.log | grep -i -E "aborted|too small|error|unable to open"; then \
	  echo "loop-behavioural: failed, see $(1)/run.log"; exit 1; fi
	@grep -E "Total analysis time|Transient timepoints|Total elapsed time|CPU time" $(1)/run.log || true
	python3 scripts/phase_error.py $(1)/waves.dat --reference ref --feedback div \
	  --vdd 1.2 --period 20e-9 --cycles 10
endef

loop-behavioural: $(RTL_BUILD)/vertick_ctrl.vvp
	$(call copy_loop_benches,$(LOOP_RUN))
	$(call run_loop,$(LOOP_RUN))

# Same loop started in tracking by the tracking entry, loaded by a relative path from the run folder
# The codes are three fine-2 codes from those the smoke bench's search finds for the same DCO figures.
LOOP_TRACKING_ENTRY := TRACKING_CYCLE=12 TRACKING_COARSE=12 TRACKING_FINE1=5 TRACKING_FINE2=30

loop-behavioural-tracking:
	$(call copy_loop_benches,$(LOOP_TRACKING_RUN))
	$(MAKE) --no-print-directory rtl-tracking TRACKING_IMAGE=$(LOOP_TRACKING_RUN)/ctrl_tracking.vvp \
	  $(LOOP_TRACKING_ENTRY)
	python3 benches/lib/ctrl_cosim.py --image ctrl_tracking.vvp --output $(LOOP_TRACKING_RUN)/ctrl_cosim.sp
	@sed -e 's|\$$ROOT|$(CURDIR)/$(LOOP_TRACKING_RUN)/root|g' $(LOOP_TRACKING_RUN)/ctrl_cosim.sp \
	  > $(LOOP_TRACKING_RUN)/root/benches/lib/ctrl_cosim.sp
	$(call run_loop,$(LOOP_TRACKING_RUN))
