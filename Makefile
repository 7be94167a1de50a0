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

.PHONY: all build unit signoff test loop vco plots hand dev-loop clean

all: build

# ----------------------------------------------------------------------------
# Build and tests
# ----------------------------------------------------------------------------
build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

unit: build
	cd $(BUILD) && ctest --output-on-failure

signoff: build
	signoff run $(CONFIG) -j $(JOBS)

test: unit signoff

# ----------------------------------------------------------------------------
# Benches at one corner, as signoff runs them
# ----------------------------------------------------------------------------
# signoff keeps a command bench's output in its own log, so that log is
# followed on the terminal while the bench runs
SIMDIR := build/signoff/kitspan.sim

loop: build
	@log=$(SIMDIR).loop/spec/loop/$(CORNER)/command.log; rm -f $$log; \
	signoff sim $(CONFIG) loop --corner $(CORNER) & sim=$$!; \
	tail --pid=$$sim -n +1 -F $$log 2> /dev/null & \
	wait $$sim; status=$$?; wait; exit $$status

vco: build
	signoff sim $(CONFIG) vco --corner $(CORNER)

# ----------------------------------------------------------------------------
# Plots for the datasheet (tuning curves and lock transient at tt)
# ----------------------------------------------------------------------------
plots: build
	KITSPAN_TUNING_POINTS=7 signoff sim $(CONFIG) vco --corner tt
	$(MAKE) loop CORNER=tt
	gnuplot -e "data='$(SIMDIR).vco/spec/vco/tt/tuning.csv'" doc/plots/tuning.gp > doc/plots/tuning.png
	gnuplot -e "data='$(SIMDIR).loop/spec/loop/tt/lock.csv'" doc/plots/lock.gp > doc/plots/lock.png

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
