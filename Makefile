# kudriftclock

ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard dco/*.sch tdc/*.sch div/*.sch clkbuf/*.sch bias/*.sch pll/*.sch)
NETLISTS := $(addprefix build/xschem/,$(notdir $(SCHEMATICS:.sch=.spice)))
# The register package goes first, because the modules import it
RTL := rtl/kdc_regs_pkg.sv $(filter-out rtl/kdc_regs_pkg.sv,$(sort $(wildcard rtl/*.sv)))

vpath %.sch dco tdc div clkbuf bias pll

.PHONY: all netlists rtl sw test typ logic regs flow width-sweep tdc-scan tdc-codes tdc-collision tdc-front-check mutex sampler plots dco-layout dco-drc crossings-passives clean

all: netlists rtl sw dco-layout

netlists: $(NETLISTS)

# Netlist each leaf as a plain subcircuit; xschem comments out the top's own .subckt lines.
build/xschem/%.spice: %.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.raw $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/^\*\* sch_path/d' build/xschem/$*.raw > $@
	@rm -f build/xschem/$*.raw

rtl: build/rtl/kdc_cosim.vvp

build/rtl/kdc_cosim.vvp: $(RTL) pll/kdc_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s kdc_cosim -o $@ pll/kdc_cosim.sv $(RTL)

# Build the bring-up code as a shared library for tests/test_bringup.py
SW_CC ?= gcc
SW_CFLAGS := -std=c99 -O2 -Wall -Wextra -Werror -pedantic -fPIC
sw: build/sw/libkdc_bringup.so

build/sw/libkdc_bringup.so: sw/kdc_bringup.c sw/kdc_bringup.h sw/kdc_regs.h
	@mkdir -p build/sw
	$(SW_CC) $(SW_CFLAGS) -shared -o $@ sw/kdc_bringup.c

# Start every bench run of a configuration at once (35 runs), so that they share the cores
# signoff dispatches runs in the order of the locked rows, which puts the loop bench, the longest
# run, last; with one run a core the loop runs had not started 60 minutes into a whole run.
SIGNOFF_JOBS ?= 36

# Run the drawn DCO's configuration beside the models one, because its six extracted runs take about
# six CPU-minutes each and would otherwise wait for the other; its log prints when both have ended.
# It runs at the loop chains' priority: under nice it shared two cores with some thirty short runs
# and passed signoff's time limit.
DRAWN_JOBS ?= 6

test: all
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do case $$config in *.limits.toml|signoff/kdc_dco.toml|signoff/kudriftclock.toml) continue;; esac; \
		echo "configuration $$config is not run by make test"; exit 1; done
	@mkdir -p build
	signoff run -j $(DRAWN_JOBS) signoff/kdc_dco.toml > build/signoff_kdc_dco.log 2>&1 & drawn=$$!; \
	signoff run -j $(SIGNOFF_JOBS) signoff/kudriftclock.toml; models=$$?; \
	wait $$drawn; drawn=$$?; \
	cat build/signoff_kdc_dco.log; \
	[ $$models -eq 0 ] && [ $$drawn -eq 0 ]

typ: all
	signoff sim signoff/kudriftclock.toml loop --corner typ

# Run the logic bench around the plant, and regenerate the register map from its table
logic: rtl
	signoff sim signoff/kudriftclock.toml logic --corner typ

regs:
	tclsh regs/gen_regs.tcl

# Run the logic through the stock OpenROAD flow into build/flow, outside signoff
NUM_CORES ?= 1
flow:
	FLOW_CORES=$(NUM_CORES) tclsh flow/flow.tcl

# Sweep the pair width down to the start-up limit, outside CI; the points land in the run's points.json
WIDE_SCALES := 0.27 0.3 0.34 0.39 0.45 0.55 0.7 0.85 1 1.25
CORNER ?= slow
width-sweep: all
	MODEL_WIDTH_SCALES="$(WIDE_SCALES)" signoff sim signoff/kudriftclock.toml model --corner $(CORNER)

# Convert every 1 ps input over the TDC's range at one corner, or in the mismatch samples SEEDS, outside CI
# signoff draws two samples or more and always runs the corner too, so SEEDS="3 7" draws samples 1 to 7.
# Every run that TDC_SCAN does not name stops at once and is reported as failed. The scans run under
# tests/cases/tdc_scan.toml, which triples the time-outs (doc/failure_tdc_scan_time_limit.md).
SEEDS ?= $(SEED)
SCAN_JOBS ?= 4
SCAN_SAMPLES = $(shell echo $(SEEDS) 2 | tr ' ' '\n' | sort -n | tail -n 1)
tdc-scan: all
	TDC_SCAN="$(if $(SEEDS),$(SEEDS),corner)" signoff sim -j $(SCAN_JOBS) tests/cases/tdc_scan.toml tdc \
		--corner $(CORNER) --samples $(if $(SEEDS),$(SCAN_SAMPLES),0)

# Bisect every code edge of the ten slow mismatch samples, outside CI, for their missing codes and code widths
# In CI a sample bisects only the flip, count 1 and the full scale on each side. Run this whenever the
# converter changes and record it in the README, failures included. The corner runs too, as in CI.
CODES_JOBS ?= 8
tdc-codes: all
	TDC_SAMPLE_CODES=every signoff sim -j $(CODES_JOBS) --out build/signoff/tdc_codes tests/cases/tdc_scan.toml tdc \
		--corner slow --samples 10

# Run the loop, model and spur benches with the passives of the other process corner, outside CI
# signoff's --at sets no passive corner, so tests/cases/crossing_passives.toml adds the two crossings as corners.
crossings-passives: all
	signoff sim -j 6 --out build/signoff/passives tests/cases/crossing_passives.toml loop model spur \
		--corner ss_bcs,ff_wcs --samples 0

# Run the converter's front end across the sign flip at slow, -40 and 105 C, outside CI
# The decks take the slow corner's header from a signoff run, so a short bias run makes one first.
MUTEX_HEADER ?= build/signoff/kudriftclock.sim.bias/spec/bias/slow/header.spice
mutex: netlists
	[ -f $(MUTEX_HEADER) ] || signoff sim signoff/kudriftclock.toml bias --corner slow
	$(PYTHON) benches/mutex.py --header $(MUTEX_HEADER)

# Measure a stage sampler's resolution time near balance at slow, -40 C and at typ, outside CI
# Each bias run deletes the one before it, so its corner header is copied first.
SAMPLER_RUNS := build/signoff/kudriftclock.sim.bias/spec/bias
sampler: netlists
	@mkdir -p build/sampler
	signoff sim signoff/kudriftclock.toml bias --corner slow --at temp=-40
	cp $(SAMPLER_RUNS)/slow_temp_-40.0/header.spice build/sampler/header_slow_m40.spice
	signoff sim signoff/kudriftclock.toml bias --corner typ
	cp $(SAMPLER_RUNS)/typ/header.spice build/sampler/header_typ.spice
	$(PYTHON) benches/sampler.py --header slow_m40=build/sampler/header_slow_m40.spice --header typ=build/sampler/header_typ.spice
	$(PYTHON) benches/sampler.py --pulsed --header slow_m40=build/sampler/header_slow_m40.spice

# Convert every 5 ps across the inputs at which STOP leaves the line and done rises at the capture edge, outside CI
tdc-collision: all
	TDC_COLLISION=1 signoff sim signoff/kudriftclock.toml tdc --corner $(CORNER) --samples 0

# Locate the zero region and the first stages in the whole converter too, at typ, against the front-end deck
tdc-front-check: all
	TDC_FRONT_CHECK=1 signoff sim signoff/kudriftclock.toml tdc --corner typ --samples 0

# Draw the DCO core and banks in Magic (part of all), and check them with the kit's KLayout deck outside CI
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
dco-layout:
	@mkdir -p build/layout
	$(PYTHON) dco/kdc_dco_klayout.py rhigh build/layout/kdc_dco_rhigh.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) dco/kdc_dco_layout.tcl
	sed -e '/^cwire_[pn] /d' -e 's|\.\./build/xschem/|../xschem/|' dco/kdc_dco.spice > build/layout/kdc_dco.lvs.spice

dco-drc: dco-layout
	rm -rf build/layout/drc
	$(PYTHON) $(KLAYOUT_DRC) --path=build/layout/kdc_dco.gds --topcell=kdc_dco --run_dir=build/layout/drc \
		--no_density --mp=2
	$(PYTHON) -c "import glob, re; n = sum(len(re.findall('<item>', open(f).read())) for f in glob.glob('build/layout/drc/*.lyrdb')); print(f'kdc_dco: {n} DRC markers'); exit(n > 0)"

# Redraw the datasheet plots from the last signoff run
RUN := build/signoff/kudriftclock/spec
plots:
	$(PYTHON) -m model.plots lock $(RUN)/loop/typ doc/lock_typ.png
	$(PYTHON) -m model.plots noise $(RUN)/model/slow doc/noise_width_slow.png
	$(PYTHON) -m model.plots sources $(RUN)/model doc/noise_sources.png
	$(PYTHON) -m model.plots tuning $(RUN)/dco doc/tuning.png

clean:
	rm -rf build
