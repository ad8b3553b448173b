# kudriftclock

ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard dco/*.sch tdc/*.sch div/*.sch clkbuf/*.sch bias/*.sch pll/*.sch)
NETLISTS := $(addprefix build/xschem/,$(notdir $(SCHEMATICS:.sch=.spice)))
RTL := $(sort $(wildcard rtl/*.sv))

vpath %.sch dco tdc div clkbuf bias pll

.PHONY: all netlists rtl test typ plots clean

all: netlists rtl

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

test: all
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; signoff run $$config || exit 1; done

typ: all
	signoff sim signoff/kudriftclock.toml loop --corner typ

# Redraw the datasheet plots from the last signoff run
RUN := build/signoff/kudriftclock/spec
plots:
	$(PYTHON) -m model.plots lock $(RUN)/loop/typ doc/lock_typ.png
	$(PYTHON) -m model.plots noise $(RUN)/model/slow doc/noise_width_slow.png

clean:
	rm -rf build
