LOGIC_RTL := rtl/logpv_sequencer.sv
LOGIC_COSIM_RTL := $(LOGIC_RTL) rtl/logpv_sequencer_cosim.sv
LOGIC_IVERILOG := iverilog -g2012 -Wall
LOGIC_CHECKER := tests/logic/logpv_sequencer_checker.sv
LOGIC_TB := $(LOGIC_CHECKER) tests/logic/logpv_sequencer_tb.sv
LOGIC_RESET_TB := tests/logic/logpv_sequencer_reset_tb.sv
LOGIC_MODEL := model/logpv_column.sv
LOGIC_COLUMN_TB := $(LOGIC_CHECKER) tests/logic/logpv_column_tb.sv
LOGIC_COSIM := build/cosim/logpv_drive_frame.so build/cosim/logpv_drive_column.so

# bench variants: rows, frame cycles, settle cycles, wake-up cycles, frames
LOGIC_VARIANT_short := 4 2500 200 300 3
LOGIC_VARIANT_overrun := 3 100 7 5 3
LOGIC_VARIANT_no_settle := 1 300 0 0 2
LOGIC_VARIANT_default := 64 50000 200 500 1
LOGIC_VARIANTS := short overrun no_settle default

# rows, frame cycles, settle cycles, wake-up cycles, frames a speed
LOGIC_COLUMN := 64 50000 200 500 1

# what signoff's logic bench runs: the bench around the model, the short variants and the reset test
LOGIC_SIGNOFF := build/logic/column.vvp $(patsubst %,build/logic/bench_%.vvp,short overrun no_settle) build/logic/reset.vvp

logic_params = -P logpv_sequencer_tb.ROWS=$(word 1,$(1)) -P logpv_sequencer_tb.FRAME_CYCLES=$(word 2,$(1)) \
	-P logpv_sequencer_tb.SETTLE_CYCLES=$(word 3,$(1)) -P logpv_sequencer_tb.WAKE_CYCLES=$(word 4,$(1)) \
	-P logpv_sequencer_tb.FRAMES=$(word 5,$(1))
column_params = $(subst logpv_sequencer_tb.,logpv_column_tb.,$(call logic_params,$(1)))

.PHONY: logic-test logic-lint logic-bench logic-column logic-reset logic-build logic-signoff cosim

logic-test: logic-lint logic-bench logic-column logic-reset

logic-lint: $(LOGIC_COSIM_RTL)
	yosys -q -p 'read_slang $(LOGIC_RTL); hierarchy -check -top logpv_sequencer; proc; check -assert'

logic-bench: $(LOGIC_VARIANTS:%=build/logic/bench_%.vvp)
	@for variant in $^; do echo "$$variant"; vvp -n $$variant || exit 1; done

logic-column: build/logic/column.vvp
	vvp -n $< | tee build/logic/column.log
	@grep -qx 'failures = 0' build/logic/column.log

logic-reset: build/logic/reset.vvp
	vvp -n $<

logic-build: $(LOGIC_SIGNOFF)

# every simulation writes its own log, and a log without its result line fails the bench
logic-signoff: $(LOGIC_SIGNOFF)
	@for sim in $^; do vvp -n $$sim > $${sim%.vvp}.log 2>&1 || true; done
	@python3 scripts/logic_results.py --expect failures --expect reset_unknowns $(^:%.vvp=%.log)

build/logic/bench_%.vvp: $(LOGIC_RTL) $(LOGIC_TB)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) $(call logic_params,$(LOGIC_VARIANT_$*)) -o $@ $^

build/logic/column.vvp: $(LOGIC_RTL) $(LOGIC_MODEL) $(LOGIC_COLUMN_TB)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) $(call column_params,$(LOGIC_COLUMN)) -o $@ $^

build/logic/reset.vvp: $(LOGIC_RTL) $(LOGIC_RESET_TB)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -o $@ $^

# co-simulation libraries for ngspice's d_cosim, built by its Verilator script
cosim: $(LOGIC_COSIM)

COSIM_ROWS_frame := 4
COSIM_ROWS_column := 64
COSIM_PORTS := VL_DATA(,lines_0,30,0) VL_DATA(,lines_1,30,0) VL_DATA(,lines_2,30,0) VL_DATA(,lines_3,30,0) VL_DATA(,lines_4,30,0)

# the shim maps d_cosim's nodes in the order of outputs.h, so that order is checked
build/cosim/logpv_drive_%.so: $(LOGIC_COSIM_RTL)
	@rm -rf build/cosim/$* && mkdir -p build/cosim/$*
	cd build/cosim/$* && ngspice -- vlnggen --timing --top-module logpv_sequencer_cosim \
		-GROWS=$(COSIM_ROWS_$*) $(abspath $(LOGIC_COSIM_RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test "$$(grep VL_DATA build/cosim/$*/_obj_dir/outputs.h | tr '\n' ' ')" = "$(COSIM_PORTS) "
	test "$$(grep VL_DATA build/cosim/$*/_obj_dir/inputs.h)" = "VL_DATA(8,request,1,0)"
	mv build/cosim/$*/.so $@
