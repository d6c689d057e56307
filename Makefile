# urbel: build, benches and the project's check.
#   make loop CORNER=tt    whole transistor loop at one corner, lock transient plot in docs/plots/
#   make test              what CI runs: build from source, own tests, signoff run, pending list
SHELL   := /bin/bash
CORNER  ?= tt
PYTHON  ?= python3
BUILD   := build
LOGIC   := $(BUILD)/logic
export TMPDIR := /tmp

RTL_FB  := rtl/urbel_mash.sv rtl/urbel_tie.sv rtl/urbel_fbdom.sv

.PHONY: all rtl loop loop-behav unit rtl-test signoff pending test clean

all: rtl

# the fb-domain logic compiled for ngspice's d_cosim (Icarus)
rtl: $(LOGIC)/loop_logic.vvp $(LOGIC)/loop_behav.vvp

$(LOGIC)/loop_logic.vvp: $(RTL_FB) benches/loop_logic.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ -s loop_logic $(RTL_FB) benches/loop_logic.sv

$(LOGIC)/loop_behav.vvp: $(RTL_FB) benches/loop_behav.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ -s loop_behav $(RTL_FB) benches/loop_behav.sv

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
	vvp -n $(LOGIC)/tb_fbdom.vvp | tee $(LOGIC)/tb_fbdom.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC)/tb_fbdom.log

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
