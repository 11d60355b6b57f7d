ROOT := $(abspath ..)
BUILD ?= $(ROOT)/build/model
PARAMS ?= $(abspath params/tt.txt)
WORDS ?= 65536
VERILATOR ?= verilator

MODEL_SOURCES := model_parameters.sv random_source.sv transmitter.sv pulse_response.sv slicer.sv \
	interpolator.sv reference_dac.sv demux.sv slice_model.sv loop_monitor.sv
# the logic's packages come before the modules that import them
RTL_SOURCES := $(sort $(wildcard $(ROOT)/rtl/*_pkg.sv)) $(sort $(filter-out %_pkg.sv,$(wildcard $(ROOT)/rtl/*.sv)))
LANE_SOURCES := $(RTL_SOURCES) bench/bus_master.sv bench/lane_tb.sv
TRAINING_SOURCES := $(wildcard $(ROOT)/sw/*.c)
FLAGS := --binary --timing -O2 --x-assign fast --x-initial fast -Wno-fatal -Wno-lint -Wno-style \
	--timescale 1ps/1fs --no-sched-zero-delay -CFLAGS -O2

.PHONY: model_tb lane_tb speed waveform loop_monitor_tb

model_tb: $(BUILD)/model_tb/model_tb

$(BUILD)/model_tb/model_tb: $(MODEL_SOURCES) bench/model_tb.sv
	mkdir -p $(BUILD)/model_tb
	$(VERILATOR) $(FLAGS) --top-module model_tb --Mdir $(BUILD)/model_tb -o model_tb $(MODEL_SOURCES) bench/model_tb.sv

lane_tb: $(BUILD)/lane_tb/lane_tb

$(BUILD)/lane_tb/lane_tb: $(MODEL_SOURCES) $(LANE_SOURCES) $(TRAINING_SOURCES)
	mkdir -p $(BUILD)/lane_tb
	$(VERILATOR) $(FLAGS) --top-module lane_tb --Mdir $(BUILD)/lane_tb -o lane_tb -CFLAGS -I$(ROOT)/sw \
		$(MODEL_SOURCES) $(LANE_SOURCES) $(TRAINING_SOURCES)

# simulated bits a second of the model alone at fixed codes
speed: model_tb
	@start=$$(date +%s.%N); \
	$(BUILD)/model_tb/model_tb +params=$(PARAMS) +words=$(WORDS) > $(BUILD)/model_tb/speed.log || exit 1; \
	stop=$$(date +%s.%N); \
	cat $(BUILD)/model_tb/speed.log | grep '^model_tb'; \
	echo "model_bits_per_s = $$(echo "$(WORDS) * 16 / ($$stop - $$start)" | bc -l | xargs printf '%.4g')"

# the model alone, for its direct eye (+waveform=FILE)
waveform: $(BUILD)/waveform/slice_model

$(BUILD)/waveform/slice_model: $(MODEL_SOURCES)
	mkdir -p $(BUILD)/waveform
	$(VERILATOR) $(FLAGS) --top-module slice_model --Mdir $(BUILD)/waveform -o slice_model $(MODEL_SOURCES)

# the loop monitor on driven codes
loop_monitor_tb: $(BUILD)/loop_monitor_tb/loop_monitor_tb

$(BUILD)/loop_monitor_tb/loop_monitor_tb: loop_monitor.sv bench/loop_monitor_tb.sv
	mkdir -p $(BUILD)/loop_monitor_tb
	$(VERILATOR) $(FLAGS) --top-module loop_monitor_tb --Mdir $(BUILD)/loop_monitor_tb -o loop_monitor_tb \
		loop_monitor.sv bench/loop_monitor_tb.sv
