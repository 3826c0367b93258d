PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/lunaquad.toml
export PDK := ihp-sg13g2
export PATH := $(CURDIR)/$(BIN):$(PATH)

.PHONY: all setup loop loop-whole test pytest signoff plots behavioural clean

all: test

setup: $(BIN)/.done

$(BIN)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

# transistor loop at the typical corner: each stage as it starts, then its figures; status 0 when it locks
LOOP_RUN := build/signoff/lunaquad.sim.loop/spec/loop/typical
LOOP_FIGURES := locked logic_locked spe_ps spur_dbc cmfb_on_ns power_mw model_error_pct cpu_s
loop: setup layout
	@rm -rf $(LOOP_RUN)
	@mkdir -p build
	@signoff sim $(CONFIG) loop --corner typical > build/loop_sim.txt 2>&1 & run=$$!; \
	tail -F -n +1 --pid=$$run $(LOOP_RUN)/command.log 2>/dev/null | grep --line-buffered '^loop bench:'; \
	wait $$run; status=$$?; \
	cat build/loop_sim.txt; \
	for name in $(LOOP_FIGURES); do grep "^$$name = " $(LOOP_RUN)/command.log; done; \
	grep -qx 'locked = 1' $(LOOP_RUN)/command.log && [ $$status -eq 0 ]

# the whole transistor loop for 1.5 us at typical, after the model bench (about 77 CPU minutes for the loop alone in the stock ngspice)
loop-whole: setup layout
	signoff sim $(CONFIG) loop_whole --corner typical

pytest: setup
	$(BIN)/python -m pytest -q -p no:cacheprovider tests

# every configuration in signoff/, each run whole, after the drawn blocks' GDS is written
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: setup layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The same parts side by side on the machine's cores, in two waves. The first holds the tests, the
# logic's synthesis and the divider's configuration; the second every other configuration, lunaquad's
# (whose CPU time is the most by far) among them. A fault copies the project while the other parts of
# its wave run, so the divider's fault copy sees no other configuration writing into build/, and
# lunaquad's faults come an hour after the ring's configuration has ended. Each part but lunaquad's
# writes its log to build/test/, printed when it has ended; the exit status is 1 when any part failed.
MAIN_CONFIG := signoff/lunaquad.toml
FIRST_CONFIGS := signoff/cml_divider.toml
SECOND_CONFIGS := $(filter-out $(MAIN_CONFIG) $(FIRST_CONFIGS),$(CONFIGS))
test: setup layout
	@mkdir -p build/test
	@status=0; failed=""; jobs=""; \
	$(MAKE) --no-print-directory pytest > build/test/pytest.log 2>&1 & jobs="$$jobs $$!:pytest"; \
	$(MAKE) --no-print-directory rtl > build/test/rtl.log 2>&1 & jobs="$$jobs $$!:rtl"; \
	for config in $(FIRST_CONFIGS); do \
	  name=$$(basename $$config .toml); signoff run $$config > build/test/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	for job in $$jobs; do \
	  wait $${job%%:*} || { status=1; failed="$$failed $${job#*:}"; }; \
	  echo "== $${job#*:} =="; cat build/test/$${job#*:}.log; \
	done; \
	jobs=""; \
	for config in $(SECOND_CONFIGS); do \
	  name=$$(basename $$config .toml); signoff run $$config > build/test/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	echo "== $(MAIN_CONFIG) =="; \
	signoff run $(MAIN_CONFIG) || { status=1; failed="$$failed $(MAIN_CONFIG)"; }; \
	for job in $$jobs; do \
	  wait $${job%%:*} || { status=1; failed="$$failed $${job#*:}"; }; \
	  echo "== $${job#*:} =="; cat build/test/$${job#*:}.log; \
	done; \
	[ $$status -eq 0 ] || echo "failed:$$failed"; \
	exit $$status

# plots from the typical runs of one sign-off run, whose name goes into every title:
# make plots RUN=build/signoff/lunaquad LABEL="clean-clone CI run of <commit>, schematic"
RUN ?= build/signoff/lunaquad
plots: setup
	@[ -n "$(LABEL)" ] || { echo "LABEL must name the run in $(RUN)" >&2; exit 1; }
	$(BIN)/python scripts/plots.py $(RUN) "$(LABEL)" plots
	@mkdir -p build
	$(BIN)/python model/run.py $(RUN)/spec/model/typical/model_params.txt build/model_plot > build/model_plot.log
	$(BIN)/python scripts/model_plots.py build/model_plot "typical fit of the $(LABEL)" plots
	$(MAKE) jitter-plot RUN=$(RUN) LABEL="$(LABEL)"

# phase noise by source from the jitter bench's run at slow in one sign-off run
JITTER_RUN = $(RUN)/spec/jitter/slow
.PHONY: jitter-plot
jitter-plot: setup
	@[ -n "$(LABEL)" ] || { echo "LABEL must name the run in $(RUN)" >&2; exit 1; }
	$(BIN)/python budget/noise_budget.py --loop $(JITTER_RUN)/loop.txt --isf $(JITTER_RUN)/ring_isf.txt \
	  --ring $(JITTER_RUN)/ring_phase_current.txt --sources $(JITTER_RUN)/loop_sources.txt $(JITTER_RUN)/ring_fm_sources.txt \
	  --plot plots/phase_noise.png --title "jitter bench at slow, $(LABEL)" > build/jitter_plot.log

behavioural:
	cd benches/behavioural && for deck in *.sp; do ngspice -b $$deck; done

clean:
	rm -rf build $(VENV)

# control logic: elaboration with every slang warning an error, then a generic synthesis to
# simple gates (without abc, whose default script warns about a combinational network on every design)
.PHONY: rtl logic
rtl:
	mkdir -p build/rtl
	yosys -q -e "." -l build/rtl/yosys.log -p "read_slang -Weverything -Werror rtl/*.sv --top lunaquad_control; synth -flatten -noabc -top lunaquad_control; stat"
	! grep -i warning build/rtl/yosys.log | grep -v "Build succeeded: 0 errors, 0 warnings"

# logic bench: Icarus reset test, Verilator bench around the model, d_cosim decks
logic:
	python3 benches/logic.py

# operating points of every deck with an npn13G2 replica at the ends of every range, outside CI; writes its
# table into doc/crossings.md and ends with status 1 when a point does not converge
.PHONY: bias-grid
bias-grid: setup layout
	$(BIN)/python scripts/bias_grid.py --jobs 4

# the loop bench at typical over fixed-seed mismatch samples 1 to 4, outside CI; writes its table into
# doc/crossings.md and ends with status 1 when a sample does not lock
.PHONY: loop-mismatch
loop-mismatch: setup layout
	$(BIN)/python scripts/loop_mismatch.py --samples 4

# each block's shortest deck at the crossings of crossings/corners.toml, outside CI; writes doc/crossings_table.md
.PHONY: crossings
crossings: setup layout
	$(BIN)/python scripts/crossings.py --jobs 4

# drawn blocks: each klayout.db script writes its GDS to build/layout/, and their pictures go to plots/
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
.PHONY: layout layout-png
layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/ring_vco.py
	$(KLAYOUT_ENV) klayout -zz -r layout/cml_divider.py

layout-png: layout
	$(KLAYOUT_ENV) klayout -zz -r layout/png.py

# model example on the shipped set of one corner, built with Verilator and with Icarus, failing if either fails
.PHONY: model-example
MODEL_CORNER ?= typical
MODEL_EXAMPLE := build/model_example
model-example:
	@mkdir -p $(MODEL_EXAMPLE)
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
	  --timescale-override 1s/1fs --unroll-count 1 -MAKEFLAGS "OPT_FAST=-O1 OPT_GLOBAL=-O1 OPT_SLOW=-O0" \
	  --top-module lunaquad_model_example -Mdir $(MODEL_EXAMPLE)/verilator \
	  -f model/files.f model/example/lunaquad_model_example.sv > $(MODEL_EXAMPLE)/verilator_build.log 2>&1 \
	  || { tail -n 40 $(MODEL_EXAMPLE)/verilator_build.log; exit 1; }
	$(MODEL_EXAMPLE)/verilator/Vlunaquad_model_example +corner=$(MODEL_CORNER)
	printf '+timescale+1s/1fs\n' > $(MODEL_EXAMPLE)/timescale.f
	iverilog -g2012 -o $(MODEL_EXAMPLE)/example.vvp -s lunaquad_model_example \
	  -c $(MODEL_EXAMPLE)/timescale.f -f model/files.f model/example/lunaquad_model_example.sv
	vvp -n $(MODEL_EXAMPLE)/example.vvp +corner=$(MODEL_CORNER)

# control logic through the kit's OpenROAD flow (build/flow): route violations, setup slack at slow,
# hold slack at fast, CPU seconds
.PHONY: flow flow-plot
flow:
	bash flow/run.sh

# picture of the logic that make flow routed, outside CI
flow-plot:
	$${PYTHON_EXE:-python3} flow/plot.py build/flow/results/ihp-sg13g2/lunaquad_control/base/6_final.gds plots/lunaquad_control_routed.png
