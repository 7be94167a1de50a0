# ----------------------------------------------------------------------------
# Makefile    build, tests, benches and plots of kitspan
# ----------------------------------------------------------------------------
BUILD   := build/cmake
CONFIG  := signoff/kitspan.toml
CORNER  ?= tt
JOBS    ?= $(shell nproc)
KIT     := $(PDK_ROOT)/asap7
CELLS   := pfd pump bias ring d2s div startup
KITCELLS = $(sort $(shell grep -ho '[A-Za-z0-9]*_ASAP7_75t_R' design/*.sp bench/*.sp))

# kit cells with the device prefix and sizes that the OSDI model wants, as
# signoff gives them to its own runs
KITCELLS_OUT = for cell in $(KITCELLS); do \
	  awk -v cell=$$cell 'tolower($$1) == ".subckt" && index($$2, cell) { keep = 1 } \
	    keep { if ($$1 ~ /^M/) { $$1 = "N" $$1; gsub(/ W=[^ ]*/, "") } print } \
	    tolower($$1) == ".ends" { keep = 0 }' $(KIT)/netlist/asap7sc7p5t_28_R.sp; \
	done

.PHONY: all build unit signoff test loop vco search detector divider model c1 jitter buffer pumps logic flow flow-plot plots hand dev-loop clean

all: build

# ----------------------------------------------------------------------------
# Build and tests
# ----------------------------------------------------------------------------
build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

unit: build
	cd $(BUILD) && ctest --output-on-failure

# In a whole run the benches share the cores, so the vco bench keeps to one
# ngspice at a time. The search bench takes four, because the band-switch
# fault reruns it at both temperature ends of every corner, two jobs at a
# time, after the other benches have ended. The model bench takes four to
# end early beside the loop bench. The detector's whole charge run, the
# divider's delay run, the search's bands that no ratio reads and the
# oscillator's points at vdd/2 are for design work and stay out of a whole
# run, even where the caller's shell asks for them. The logic's flow keeps to
# two cores.
signoff: build
	KITSPAN_VCO_JOBS=1 KITSPAN_SEARCH_JOBS=4 KITSPAN_MODEL_JOBS=4 KITSPAN_DETECTOR_CHARGE= KITSPAN_DIVIDER_DELAY= \
	KITSPAN_SEARCH_ALL_BANDS= KITSPAN_TUNING_POINTS= KITSPAN_FLOW_CORES=2 \
	  signoff run $(CONFIG) -j $(JOBS)

test: unit signoff

# ----------------------------------------------------------------------------
# Benches at one corner, as signoff runs them
# ----------------------------------------------------------------------------
# signoff keeps a command bench's output in its own log, so that log is
# followed on the terminal while the bench runs
SIMDIR := build/signoff/kitspan.sim

# The main job runs the closed loop, which a whole run replaces with the
# two-run fallback. FALLBACK=tt runs the fallback here too.
FALLBACK ?=

loop: build
	@log=$(SIMDIR).loop/spec/loop/$(CORNER)/command.log; rm -f $$log; \
	signoff sim $(CONFIG) loop --corner $(CORNER) -D fallback=$(FALLBACK) & sim=$$!; \
	tail --pid=$$sim -n +1 -F $$log 2> /dev/null & \
	wait $$sim; status=$$?; wait; exit $$status

vco search detector divider model c1 jitter buffer pumps: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic: build
	signoff sim $(CONFIG) logic --corner tt

# The flow takes KITSPAN_FLOW_CORES cores, two unless the caller sets it.
FLOW_GDS := $(SIMDIR).flow/spec/flow/tt/orfs/results/asap7/kitspan_ctrl/base/6_final.gds

flow: build
	signoff sim $(CONFIG) flow --corner tt

# the routed block from the last make flow, which runs when its GDS is missing
flow-plot:
	test -s $(FLOW_GDS) || $(MAKE) flow
	$(PYTHON_EXE) flow/plot.py $(FLOW_GDS) doc/plots/flow.png

# ----------------------------------------------------------------------------
# Settled steps on transistors, outside sign-off
# ----------------------------------------------------------------------------
# A phase step runs 80 reference cycles and a frequency step 130, each about
# an hour of one core, so they are kept out of the loop bench. Every run
# prints the fitted bandwidth and damping of the transistors and the model
# and their difference, and writes lock.csv in its own folder.
# KITSPAN_LOOP_STEP_RECORDED=1 refits the recorded runs against the model
# without running the loop again (make steps-model).
STEP_CORNERS ?= tt ss ff
STEP_KINDS   ?= phase frequency
STEPS_JOBS   ?= 3
STEPDIR      := build/steps
STEP_RUNS     = $(foreach k,$(STEP_KINDS),$(foreach c,$(STEP_CORNERS),step-$(k)-$(c)))
STEP_MODELS   = $(foreach k,$(STEP_KINDS),$(foreach c,$(STEP_CORNERS),step-model-$(k)-$(c)))
STEP_FIGURES := transistor_bw_mhz transistor_damping model_bw_mhz model_damping bw_difference_pct damping_difference_pct

.PHONY: steps steps-model steps-table
steps: build hand
	-@$(MAKE) -k -j $(STEPS_JOBS) --no-print-directory $(STEP_RUNS)
	@$(MAKE) --no-print-directory steps-table

steps-model: build hand
	-@$(MAKE) -k -j $(STEPS_JOBS) --no-print-directory $(STEP_MODELS)
	@$(MAKE) --no-print-directory steps-table

# one line a run, from each run's log
steps-table:
	@{ echo "corner,step,cycles,$(shell echo $(STEP_FIGURES) | tr ' ' ',')"; \
	for k in $(STEP_KINDS); do for c in $(STEP_CORNERS); do \
	  logs="$(STEPDIR)/$$c/$$k/step.log $(STEPDIR)/$$c/$$k/step_model.log"; \
	  printf '%s,%s' $$c $$k; \
	  for name in step_cycles $(STEP_FIGURES); do \
	    printf ',%s' "$$(cat $$logs 2> /dev/null | awk -v name=$$name '$$1 == name && $$2 == "=" { value = $$3 } END { print value == "" ? "none" : value }')"; \
	  done; echo; \
	done; done; } | tee $(STEPDIR)/steps.csv

step-model-%:
	@$(MAKE) --no-print-directory $(subst step-model-,step-,$@) RECORDED=1

step-%:
	@kind=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); \
	dir=$(CURDIR)/$(STEPDIR)/$$corner/$$kind; mkdir -p $$dir; \
	case $$corner in \
	  tt) m=TT v=0.700 t=25  c=1.0 ;; \
	  ss) m=SS v=0.665 t=-20 c=1.2 ;; \
	  ff) m=FF v=0.735 t=100 c=0.8 ;; \
	  *) echo "unknown corner $$corner"; exit 1 ;; \
	esac; \
	printf '* %s, written by make steps\n.include "%s"\n.option rshunt=1e9\n.temp %s\n.param vdd=%s\n.param cap_scale=%s\n.param wire_scale=1.0\n' \
	  $$corner $(KIT)/models/ngspice/7nm_$$m.pm $$t $$v $$c > $$dir/../header.spice; \
	log=$$dir/step$(if $(RECORDED),_model).log; \
	echo "step $$kind at $$corner: $$log"; \
	KITSPAN_LOOP_STEP=$$kind KITSPAN_LOOP_STEP_RECORDED=$(RECORDED) \
	SIGNOFF_HEADER=$$dir/../header.spice SIGNOFF_NETLIST=$(CURDIR)/build/hand/cells.spice \
	SIGNOFF_DIR=$$dir SIGNOFF_CORNER=$$corner SIGNOFF_VDD=$$v SIGNOFF_TEMP=$$t SIGNOFF_CAP_SCALE=$$c \
	SIGNOFF_WIRE_SCALE=1.0 SPICE_USERINIT_DIR=$(CURDIR)/build/hand \
	$(BUILD)/kitspan-bench loop > $$log 2>&1; status=$$?; \
	grep -E '^(step_cycles|transistor_|model_|bw_|damping_|step_cpu)' $$log | sed "s/^/$$corner $$kind: /"; exit $$status

# ----------------------------------------------------------------------------
# Plots for the datasheet
# ----------------------------------------------------------------------------
# The lock transient is the settled phase step at tt, which runs only when
# its table is missing, because it takes about an hour.
LOCK_TABLE := $(STEPDIR)/tt/phase/lock.csv

plots: build
	KITSPAN_TUNING_POINTS=7 signoff sim $(CONFIG) vco --corner tt
	test -s $(LOCK_TABLE) || $(MAKE) steps STEP_CORNERS=tt STEP_KINDS=phase
	gnuplot -e "data='$(SIMDIR).vco/spec/vco/tt/tuning.csv'" doc/plots/tuning.gp > doc/plots/tuning.png
	gnuplot -e "data='$(LOCK_TABLE)'" doc/plots/lock.gp > doc/plots/lock.png
	for c in tt ss ff; do test -s build/plots/duty_$$c.csv || { signoff sim $(CONFIG) buffer --corner $$c; mkdir -p build/plots && cp $(SIMDIR).buffer/spec/buffer/$$c/duty.csv build/plots/duty_$$c.csv; } || exit 1; done; gnuplot -e "tt='build/plots/duty_tt.csv';ss='build/plots/duty_ss.csv';ff='build/plots/duty_ff.csv'" doc/plots/duty.gp > doc/plots/duty.png
	test -s $(SIMDIR).jitter/spec/jitter/ss/phase_noise.csv || $(MAKE) jitter CORNER=ss; gnuplot -e "data='$(SIMDIR).jitter/spec/jitter/ss/phase_noise.csv'; corner='ss'" doc/plots/phase_noise.gp > doc/plots/phase_noise.png

# ----------------------------------------------------------------------------
# Loop model parameters
# ----------------------------------------------------------------------------
# The model bench at tt with nominal capacitors alone, for the logic bench.
# The old set is removed first, so a bench that stops early leaves nothing
# to copy; the rows' verdicts do not stop the copy.
.PHONY: model-params
MODEL_TT := $(SIMDIR).model/spec/model/tt/model_tt_cap1.params

model-params: build
	rm -f $(MODEL_TT)
	-KITSPAN_MODEL_CAP_SCALES=1.0 signoff sim $(CONFIG) model --corner tt
	test -s $(MODEL_TT)
	{ echo "# generated by make model-params from the model bench at tt, cap_scale 1.0"; \
	  cat $(MODEL_TT); } > tests/cases/model_tt.params

# ----------------------------------------------------------------------------
# Header and cells for running a committed deck by hand (ngspice -b bench/X.sp)
# ----------------------------------------------------------------------------
hand: build/hand/header.spice build/hand/cells.spice build/hand/.spiceinit

build/hand/header.spice: FORCE
	@mkdir -p $(@D)
	@case $(CORNER) in \
	  tt) m=TT v=0.700 t=25  c=1.0 ;; \
	  ss) m=SS v=0.665 t=-20 c=1.2 ;; \
	  ff) m=FF v=0.735 t=100 c=0.8 ;; \
	  *) echo "unknown corner $(CORNER)"; exit 1 ;; \
	esac; \
	printf '* %s, written by make hand\n.include "%s"\n.option rshunt=1e9\n.temp %s\n.param vdd=%s\n.param cap_scale=%s\n.param wire_scale=1.0\n' \
	  $(CORNER) $(KIT)/models/ngspice/7nm_$$m.pm $$t $$v $$c > $@

build/hand/cells.spice: $(foreach c,$(CELLS),design/kitspan_$(c).sp) FORCE
	@mkdir -p $(@D)
	@cat $(foreach c,$(CELLS),design/kitspan_$(c).sp) > $@
	@$(KITCELLS_OUT) >> $@

build/hand/.spiceinit:
	@mkdir -p $(@D)
	@printf 'set num_threads=1\nset numdgt=10\nosdi %s/models/osdi/bsimcmg.osdi\n' $(KIT) > $@

# ----------------------------------------------------------------------------
# Wire loads doubled, outside sign-off (make wire2)
# ----------------------------------------------------------------------------
# Each bench runs at each corner with wire_scale = 2 through signoff sim, so
# a row's own temperature ends still apply. A run keeps its log, exit status,
# commit and signoff's spec folder under build/wire2/BENCH/CORNER, and the
# table of the figures that the datasheet reports is written from them, a
# failed or missing run included. buffer and pumps fail until their benches
# are configured.
#
# The loop bench starts its parts side by side whatever the job widths, and
# signoff sim runs the search's two temperature ends side by side, so
# WIRE2_PIN (for example "taskset -c 6,7") holds every run to the cores that
# it is given. A run's commit is marked +changes where the design, benches,
# bench sources or configuration differ from it.
WIRE2_BENCHES ?= vco loop model search jitter buffer pumps
WIRE2_CORNERS ?= tt ss ff
WIRE2_JOBS    ?= 2
WIRE2_PIN     ?=
WIRE2_DIR     := build/wire2
WIRE2_TABLE   := doc/wire2.csv
WIRE2_RUNS     = $(foreach c,$(WIRE2_CORNERS),$(foreach b,$(WIRE2_BENCHES),wire2-$(b)-$(c)))

# Figures the report reads, by bench (every figure where a bench has no list).
# The search bench runs every band here, for the band frequencies, the
# largest step and the hold offset, where a whole run takes only the bands
# that the search reads.
WIRE2_FIGURES_vco    := fmin_ghz fmax_ghz overlap_pct window_low_v window_high_v
WIRE2_FIGURES_search := search_count_worst $(foreach b,0 1 2 3 4 5 6 7,band$(b)_ghz) step_largest hold_offset_mv
WIRE2_FIGURES_jitter := band vctrl_lock_v kvco_ghz_per_v kvbp_ghz_per_v fn_mhz damping bias_share_ps ring_share_ps rj_ps ripple_jitter_pp_ps
WIRE2_FIGURES_model  := ref_over_bw ref_over_bw_least ref_over_bw_greatest peaking_db lock_time_us lock_failures
WIRE2_FIGURES_loop   := band kvco_ghz_per_v kvbp_ghz_per_v two_run_fallback lock_pp_ps phase_error_ps spur_dbc power_mw \
                        reset_pulse_ps step_error_pct
WIRE2_FIGURES_buffer := duty_worst_pct
WIRE2_FIGURES_pumps  := phase_error_worst_ps spur_worst_dbc

.PHONY: wire2 wire2-table
wire2: build
	-@for run in $(WIRE2_RUNS); do $(MAKE) --no-print-directory $$run; done
	@$(MAKE) --no-print-directory wire2-table
	@failed=$$(for run in $(WIRE2_RUNS); do set -- $$(echo $$run | tr - ' '); \
	  test "$$(cat $(WIRE2_DIR)/$$2/$$3/status 2> /dev/null)" = 0 || echo "$$2 at $$3"; done); \
	if [ -n "$$failed" ]; then echo "wire2 runs that failed or did not run:"; echo "$$failed"; exit 1; fi

wire2-%:
	@set -- $$(echo $* | tr - ' '); bench=$$1; corner=$$2; out=$(WIRE2_DIR)/$$bench/$$corner; \
	rm -rf $$out $(SIMDIR).$$bench; mkdir -p $$out; \
	echo "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain design bench src signoff)" || echo +changes)" > $$out/commit; \
	echo "wire2: $$bench at $$corner, wire_scale 2, log $$out/sim.log"; \
	KITSPAN_VCO_JOBS=$(WIRE2_JOBS) KITSPAN_SEARCH_JOBS=$(WIRE2_JOBS) KITSPAN_MODEL_JOBS=$(WIRE2_JOBS) \
	KITSPAN_JITTER_JOBS=$(WIRE2_JOBS) KITSPAN_DETECTOR_CHARGE= KITSPAN_DIVIDER_DELAY= KITSPAN_SEARCH_ALL_BANDS=1 \
	  $(WIRE2_PIN) signoff sim $(CONFIG) $$bench --corner $$corner --at wire_scale=2 > $$out/sim.log 2>&1; \
	status=$$?; echo $$status > $$out/status; \
	if [ -d $(SIMDIR).$$bench/spec ]; then cp -r $(SIMDIR).$$bench/spec $$out/; fi; \
	tail -n 1 $$out/sim.log; exit $$status

# One line a figure and run folder, and for every run its exit status, row
# verdicts and any signoff error. A figure that a run did not print is
# written as missing.
wire2-table:
	@{ echo "# generated by make wire2-table from the runs under $(WIRE2_DIR) (signoff sim --at wire_scale=2)"; \
	echo "corner,figure,value,bench,commit,run"; \
	for bench in $(WIRE2_BENCHES); do for corner in $(WIRE2_CORNERS); do \
	  out=$(WIRE2_DIR)/$$bench/$$corner; commit=$$(cat $$out/commit 2> /dev/null || echo none); \
	  printf '%s,sim_exit,%s,%s,%s,%s\n' $$corner "$$(cat $$out/status 2> /dev/null || echo 'not run')" $$bench $$commit $$out; \
	  awk -v corner=$$corner -v bench=$$bench -v commit=$$commit -v out=$$out \
	    '$$1 == "row" && index($$0, ":") { split(substr($$0, 5), part, ":"); split(part[1], name, ", "); \
	      gsub(/,/, ";", name[2]); printf "%s,row_%s,%s,%s,%s,%s\n", corner, name[1], name[2], bench, commit, out }' \
	    $$out/sim.log 2> /dev/null; \
	  awk -v corner=$$corner -v bench=$$bench -v commit=$$commit -v out=$$out \
	    '/^SIGNOFF ERROR/ { gsub(/,/, ";"); printf "%s,error,%s,%s,%s,%s\n", corner, $$0, bench, commit, out }' \
	    $$out/sim.log 2> /dev/null; \
	  for run in $$(ls -d $$out/spec/$$bench/*/ 2> /dev/null); do \
	    run=$${run%/}; log=$$run/command.log; \
	    where=$$(awk '$$1 == ".temp" { print "'$$corner' " $$2 " C" }' $$run/header.spice 2> /dev/null); \
	    scale=$$(awk '$$1 == ".param" && $$2 ~ /^wire_scale=/ { sub(/.*=/, "", $$2); print $$2 }' $$run/header.spice 2> /dev/null); \
	    printf '%s,wire_scale,%s,%s,%s,%s\n' "$${where:-$$corner}" "$${scale:-missing}" $$bench $$commit $$run; \
	    case $$bench in \
	      vco) names="$(WIRE2_FIGURES_vco)" ;; search) names="$(WIRE2_FIGURES_search)" ;; \
	      jitter) names="$(WIRE2_FIGURES_jitter)" ;; model) names="$(WIRE2_FIGURES_model)" ;; \
	      loop) names="$(WIRE2_FIGURES_loop)" ;; buffer) names="$(WIRE2_FIGURES_buffer)" ;; \
	      pumps) names="$(WIRE2_FIGURES_pumps)" ;; \
	      *) names=$$(awk '$$2 == "=" && $$1 ~ /^[a-z0-9_]+$$/ { print $$1 }' $$log 2> /dev/null | sort -u) ;; \
	    esac; \
	    for name in $$names bench_cpu_s bench_wall_s; do \
	      value=$$(awk -v name=$$name '$$1 == name && $$2 == "=" { value = $$3 } END { print value == "" ? "missing" : value }' $$log 2> /dev/null); \
	      printf '%s,%s,%s,%s,%s,%s\n' "$${where:-$$corner}" $$name "$${value:-missing}" $$bench $$commit $$run; \
	    done; \
	  done; \
	done; done; } > $(WIRE2_TABLE)
	@echo "wrote $(WIRE2_TABLE)"

# ----------------------------------------------------------------------------
# Loop bench with behavioural stand-ins for some blocks, at one corner
# (make dev-loop STANDINS="ring d2s div")
# ----------------------------------------------------------------------------
STANDINS ?= ring d2s div
DEVDIR   := build/dev/$(CORNER)

dev-loop: build hand
	@rm -rf $(DEVDIR) && mkdir -p $(DEVDIR)/run
	@for c in $(CELLS); do \
	  if echo " $(STANDINS) " | grep -q " $$c "; then \
	    awk -v name=kitspan_$$c '$$1 == ".subckt" && $$2 == name { keep = 1 } keep { print } \
	      $$1 == ".ends" && $$2 == name { keep = 0 }' bench/dev/behavioural.sp; \
	  else cat design/kitspan_$$c.sp; fi; \
	done > $(DEVDIR)/cells.spice
	@$(KITCELLS_OUT) >> $(DEVDIR)/cells.spice
	@awk '$$1 == ".param" && $$2 ~ /^beh_/' bench/dev/behavioural.sp >> $(DEVDIR)/cells.spice
	SIGNOFF_HEADER=$(CURDIR)/build/hand/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(DEVDIR)/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/$(DEVDIR)/run SIGNOFF_CORNER=$(CORNER) SIGNOFF_VDD=$(VDD_$(CORNER)) \
	SIGNOFF_TEMP=$(TEMP_$(CORNER)) SIGNOFF_CAP_SCALE=$(CAP_$(CORNER)) SIGNOFF_WIRE_SCALE=1.0 \
	SPICE_USERINIT_DIR=$(CURDIR)/build/hand $(BUILD)/kitspan-bench loop

VDD_tt := 0.700
VDD_ss := 0.665
VDD_ff := 0.735
TEMP_tt := 25
TEMP_ss := -20
TEMP_ff := 100
CAP_tt := 1.0
CAP_ss := 1.2
CAP_ff := 0.8

FORCE:

clean:
	rm -rf build
