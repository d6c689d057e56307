# urbel: build, benches and the project's check.
#   make loop CORNER=tt    whole transistor loop at one corner, lock transient plot in docs/plots/
#   make test              what CI runs: build from source, own tests, signoff run, pending list
SHELL   := /bin/bash
CORNER  ?= tt
PYTHON  ?= python3
BUILD   := build
LOGIC   := $(BUILD)/logic
export TMPDIR := /tmp

RTL_FB   := rtl/urbel_tri.sv rtl/urbel_mash.sv rtl/urbel_tie.sv rtl/urbel_fbdom.sv
RTL_CTRL := rtl/urbel_fbcount.sv rtl/urbel_regs.sv rtl/urbel_seq.sv rtl/urbel_ctrl.sv
CTRL_TB  := tb_ctrl_regs tb_ctrl_seq tb_reset

.PHONY: all rtl loop loop-behav unit rtl-test logic signoff pending test clean

all: rtl

# the fb-domain logic compiled for ngspice's d_cosim (Icarus)
rtl: $(LOGIC)/loop_logic.vvp $(LOGIC)/loop_behav.vvp

$(LOGIC)/loop_logic.vvp: $(RTL_FB) benches/loop_logic.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ -s loop_logic $(RTL_FB) benches/loop_logic.sv

$(LOGIC)/loop_behav.vvp: $(RTL_FB) benches/loop_logic.sv benches/loop_behav.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ -s loop_behav $(RTL_FB) benches/loop_logic.sv benches/loop_behav.sv

# whole transistor loop at one corner; the plot is made from that run's waveform
loop: rtl
	@start=$$(date +%s); \
	signoff sim signoff/urbel.toml loop --corner $(CORNER); rc=$$?; \
	echo "wall time loop $(CORNER): $$(( $$(date +%s) - start )) s"; \
	[ $$rc -eq 0 ] || exit $$rc; \
	cd $(BUILD)/signoff/urbel.sim.loop/spec/loop/$(CORNER) && \
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' run.sp | head -1) \
	$(PYTHON) $(CURDIR)/benches/loop_post.py --fref 50e6 --ratio 12.42 --carrier 600e6 \
	  --tstop 4e-6 --plot $(CURDIR)/docs/plots/lock_transient_$(CORNER).png

# bring-up loop on behavioural ring, dividers and output stage (not a sign-off bench)
loop-behav: rtl
	@mkdir -p $(BUILD)/behav
	cd $(BUILD)/behav && ngspice -b $(CURDIR)/benches/loop_behav.sp > loop_behav.log 2>&1; \
	rc=$$?; tail -20 loop_behav.log; exit $$rc

# the project's own tests: measurement code and the fb-domain logic
unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/tb_fbdom.vvp -s tb_fbdom $(RTL_FB) tests/rtl/tb_fbdom.sv
	vvp -n $(LOGIC)/tb_fbdom.vvp +dump_dir=$(LOGIC) | tee $(LOGIC)/tb_fbdom.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC)/tb_fbdom.log
	$(PYTHON) tests/rtl/mash_psd.py $(LOGIC)/mash_v8.txt --ratio24 206666945 --octave-db 3 --bin-db 8
	$(PYTHON) tests/rtl/mash_psd.py $(LOGIC)/mash_v9_4.txt --ratio24 205520896 --bin-db 12
	$(PYTHON) tests/rtl/mash_psd.py $(LOGIC)/mash_v9_8.txt --ratio24 203423744 --bin-db 12
	iverilog -g2012 -o $(LOGIC)/tb_ctrl_count.vvp -s tb_ctrl_count rtl/urbel_fbcount.sv tests/rtl/tb_ctrl_count.sv
	vvp -n $(LOGIC)/tb_ctrl_count.vvp | tee $(LOGIC)/tb_ctrl_count.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC)/tb_ctrl_count.log
	@for t in $(CTRL_TB); do \
	  iverilog -g2012 -o $(LOGIC)/$$t.vvp -s $$t $(RTL_FB) $(RTL_CTRL) tests/rtl/$$t.sv || exit 1; \
	  vvp -n $(LOGIC)/$$t.vvp | tee $(LOGIC)/$$t.log; \
	  grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC)/$$t.log || exit 1; done
	@grep -q '^reset_unknown_outputs = 0$$' $(LOGIC)/tb_reset.log

# the logic as the flow maps it, timed by OpenSTA at ss_100C_1v60 with a 5 % derate, before layout
logic:
	@mkdir -p $(LOGIC)
	yosys -q -p 'read_verilog -sv $(RTL_FB) $(RTL_CTRL); synth -top urbel_ctrl -flatten; check -assert; select -assert-none t:$$_DLATCH*; tee -q -o $(LOGIC)/urbel_ctrl_stat.txt stat'
	verilator --lint-only -Wall $(RTL_FB) $(RTL_CTRL) --top-module urbel_ctrl
	logic/timing.sh $(LOGIC)/timing_fb urbel_fbdom "fb=9.5" $(RTL_FB)
	logic/timing.sh $(LOGIC)/timing_ctrl urbel_ctrl "clk_ref=20 fb=9.5" $(RTL_FB) $(RTL_CTRL)

signoff: rtl
	@start=$$(date +%s); \
	signoff run signoff/urbel.toml; rc=$$?; \
	echo "wall time signoff run: $$(( $$(date +%s) - start )) s"; \
	$(PYTHON) tools/bench_times.py $(BUILD)/signoff/urbel; \
	exit $$rc

pending:
	@echo "== signoff/pending: rows not met and parts not built yet"; cat signoff/pending

test: rtl unit rtl-test signoff pending

clean:
	rm -rf $(BUILD)
