PYTHON ?= python3
CONFIG := signoff/orx8.toml
CORNER ?= tt

.PHONY: all deps lane dco frontend test signoff ci pending step-pairs plots model-plots training-plot record-runs record-logic record-flow fixpoint-window lane-crossings layout-plot wire-x2 eye-wire-x2 input-range datasheet readme-table clean

all: test

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# ONE BENCH AT ONE CORNER
# signoff keeps a command's standard error in its log, so the lane's progress is read from there.
LANE_LOG = build/signoff/lane_$(CORNER)/spec/lane/$(CORNER)/command.log

lane: deps
	@rm -f $(LANE_LOG)
	@signoff sim $(CONFIG) lane --corner $(CORNER) --out build/signoff/lane_$(CORNER) & run=$$!; \
		tail --pid=$$run -F -n +1 $(LANE_LOG) 2>/dev/null | \
		grep --line-buffered -E '^(lane|blocks|model): ' >&2; wait $$run

dco:
	signoff sim $(CONFIG) dco --corner $(CORNER)

frontend:
	signoff sim $(CONFIG) frontend --corner $(CORNER)

# TESTS AND SIGN-OFF
test: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: pending
	signoff run $(CONFIG)

ci: test signoff

# PLOTS
plots:
	$(PYTHON) channel/plot_loss.py

# The model's bathtub and jitter tolerance at tt, ss and ff, from the committed parameter sets in
# tests/cases. The jitter sweep trains the RTL on the model in Icarus, two corners at a time, and
# costs about 2 CPU minutes.
model-plots:
	$(PYTHON) doc/plot_margin.py
	$(PYTHON) doc/plot_jtol.py

# The logic bench's cold_lock case at each corner, run alone with its trace on (about 20 CPU
# seconds), drawn as doc/training_trace.png.
training-plot:
	$(PYTHON) doc/plot_training.py --run build/training

# DATASHEET RECORDS
# Each record is named BENCH_CORNER, or BENCH_wire2_CORNER for doubled wire loads, and holds
# the spec/values.csv of one signoff sim run with the figures that the bench printed. A bench
# with rows of ours at doubled wire loads runs them too, so its plain run gives both records. Run
# them two at a time (make -j2 record-runs).
CORNERS3 := tt ss ff
RUNS := $(foreach corner,$(CORNERS3),frontend_$(corner) frontend_powerup_$(corner) frontend_linear_$(corner) \
	sampler_offset_$(corner) la_offset_$(corner) sampler_delay_$(corner) \
	bbpd_decisions_$(corner) retimer_alignment_$(corner) divider_$(corner) demux_$(corner) \
	dco_$(corner)) \
	la_stage_tt la_stage_ss

run_corner = $(lastword $(subst _, ,$1))
run_stem = $(patsubst %_$(call run_corner,$1),%,$1)
run_bench = $(patsubst %_step1p,%,$(patsubst %_wire2,%,$(call run_stem,$1)))
run_at = $(if $(filter %_wire2,$(call run_stem,$1)),--at wire_scale=2)$(if \
	$(filter %_step1p,$(call run_stem,$1)),--at max_step=1e-12)

record-runs: $(RUNS:%=record-%)

# A bench whose transients run above 1 ps, run again with every transient at 1 ps (record
# BENCH_step1p_CORNER), for the paired figures in the datasheet's methods section
# (make -j4 step-pairs).
STEP_BENCHES ?=
step-pairs: deps $(foreach bench,$(STEP_BENCHES),$(CORNERS3:%=record-$(bench)_step1p_%))

# The lane with doubled wire loads at three corners, each started from the codes that the logic
# found on the model measured with doubled wire loads. A lane costs about 27 CPU minutes, so this
# is not a CI row (make -j3 wire-x2).
WIRE_LANES := $(CORNERS3:%=lane_wire2_%)

wire-x2: deps $(WIRE_LANES:%=record-%)

# The ss eye at wire_scale 1 and 2 on shared axes, from the lane runs that record-lane_ss and
# wire-x2 leave in build/runs.
eye-wire-x2:
	$(PYTHON) doc/plot_eye.py build/runs/lane_ss/spec/lane/ss build/runs/lane_wire2_ss/spec/lane/ss_wire_scale_2.0

record-%:
	@mkdir -p build/runs doc/runs
	signoff sim $(CONFIG) $(call run_bench,$*) --corner $(call run_corner,$*) $(call run_at,$*) \
		--out build/runs/$* > build/runs/$*.out
	$(PYTHON) doc/gen_datasheet.py record build/runs/$*.out build/runs/$*/spec/values.csv \
		doc/runs/$*.csv
	@if [ -z "$(call run_at,$*)" ] && grep -q "^$(call run_bench,$*) [a-z]* wire_scale=2" build/runs/$*.out; then \
		$(PYTHON) doc/gen_datasheet.py record build/runs/$*.out build/runs/$*/spec/values.csv \
			doc/runs/$(call run_bench,$*)_wire2_$(call run_corner,$*).csv; fi
	@if [ "$(call run_stem,$*)" = "$(call run_bench,$*)_step1p" ] && \
		grep -q "^$(call run_bench,$*) [a-z]* .*wire_scale=2" build/runs/$*.out; then \
		$(PYTHON) doc/gen_datasheet.py record build/runs/$*.out build/runs/$*/spec/values.csv \
			doc/runs/$(call run_bench,$*)_wire2_step1p_$(call run_corner,$*).csv; fi

# The lane's state under data at tt, searched twice from windows of whole PRBS7 periods after
# preambles of 8 and 75 bits. The two must agree within the lane's settled check. Both
# searches cost about 5 CPU minutes together, so this writes a record,
# doc/runs/fixpoint_window_tt.csv, and is not a test.
fixpoint-window:
	@mkdir -p build/runs doc/runs
	$(PYTHON) benches/fixpoint_window.py build/runs/fixpoint_window doc/runs/fixpoint_window_tt.csv

# CROSSED CORNERS
# The lane at the four crossings of doc/crossed_corners.rst. A lane costs about 17 to 20 CPU
# minutes, so run them two at a time (make -j2 lane-crossings). gen_datasheet.py names a
# record BENCH_CORNER, so each record is written under the bench's name first and then moved to
# doc/runs/crossed/BENCH_CROSSING.csv.
CROSSINGS := ss_cold ff_hot_low ss_rc_low ff_rc_high
AT_ss_cold := --corner ss --at temp=0
AT_ff_hot_low := --corner ff --at temp=100 --at vdd=0.665
AT_ss_rc_low := --corner ss --at res_scale=0.85 --at cap_scale=0.85
AT_ff_rc_high := --corner ff --at res_scale=1.15 --at cap_scale=1.15

crossing_of = $(firstword $(foreach crossing,$(CROSSINGS),$(if $(filter %_$(crossing),$1),$(crossing))))
crossed_bench = $(patsubst %_$(call crossing_of,$1),%,$1)

lane-crossings: deps $(CROSSINGS:%=record-crossed-lane_%)

record-crossed-%:
	@test -n "$(call crossing_of,$*)" || { echo "$*: no crossing of $(CROSSINGS)"; exit 1; }
	@mkdir -p build/crossed/$* doc/runs/crossed
	signoff sim $(CONFIG) $(call crossed_bench,$*) $(AT_$(call crossing_of,$*)) \
		--out build/crossed/$* > build/crossed/$*.out
	$(PYTHON) doc/gen_datasheet.py record build/crossed/$*.out build/crossed/$*/spec/values.csv \
		build/crossed/$*/$(call crossed_bench,$*).csv
	cp build/crossed/$*/$(call crossed_bench,$*).csv doc/runs/crossed/$*.csv

# The logic bench runs at no corner.
record-logic:
	@mkdir -p build/runs doc/runs
	signoff sim $(CONFIG) logic --out build/runs/logic > build/runs/logic.out
	$(PYTHON) doc/gen_datasheet.py record build/runs/logic.out build/runs/logic/spec/values.csv \
		doc/runs/logic.csv

# The flow bench runs at no corner either.
record-flow:
	@mkdir -p build/runs doc/runs
	signoff sim $(CONFIG) flow --out build/runs/flow > build/runs/flow.out
	$(PYTHON) doc/gen_datasheet.py record build/runs/flow.out build/runs/flow/spec/values.csv \
		doc/runs/flow.csv

# The routed logic from the flow run that record-flow leaves in build/runs.
layout-plot:
	$(PYTHON) doc/plot_layout.py build/runs/flow/spec/flow/tt

# The slice's input range at tt: frontend_overload at 1 to 10 times the bench's light, two
# at a time (about 7 CPU minutes), its record doc/runs/range/input_range_tt.csv and doc/input_range.png.
input-range:
	$(PYTHON) doc/plot_range.py run build/input_range
	$(PYTHON) doc/plot_range.py plot build/input_range

datasheet:
	$(PYTHON) doc/gen_datasheet.py write doc/runs doc/datasheet.rst

# README RESULTS TABLE
readme-table:
	$(PYTHON) doc/gen_datasheet.py readme $(CONFIG) doc/runs signoff/pending README.md

clean:
	rm -rf build

# LOGIC
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))

.PHONY: rtl synth params

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -s rx_digital -o build/rtl/rx_digital.vvp $(RTL_SOURCES)

# The logic bench's parameter sets in tests/cases, from the blocks bench at tt, ss and ff one
# after another (a few CPU minutes each). Each set carries a digest of the files listed in
# tb/params_digest.py, and the logic bench fails on a set whose digest no longer matches.
params:
	$(PYTHON) tb/write_params.py

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $(RTL_SOURCES); synth -top rx_digital; tee -o build/synth/stat.txt stat"
	@cat build/synth/stat.txt
	@! grep -qi latch build/synth/stat.txt || { echo "latches inferred"; exit 1; }
