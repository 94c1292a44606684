# ----------------------------------------------------------------------------
# Makefile           nitid-throw build, tests and sign-off
# ----------------------------------------------------------------------------

export PDK        ?= ihp-sg13g2
export PDK_ROOT   ?= /opt/pdk
PYTHON            ?= python3
XSCHEMRC          := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists cosim test signoff check demo clean

all: netlists cosim

# ---- leaf netlists ----------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

clean:
	rm -rf build
