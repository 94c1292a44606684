# ----------------------------------------------------------------------------
# Makefile           nitid-throw build, tests and sign-off
# ----------------------------------------------------------------------------

export PDK        ?= ihp-sg13g2
export PDK_ROOT   ?= /opt/pdk
PYTHON            ?= python3
XSCHEMRC          := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC           := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_TECH      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists cosim layout extract layout-png test signoff check demo crossings clean

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists cosim layout extract

# ---- leaf netlists ----------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

# ---- sequencer cosimulation view --------------------------------------------

cosim: build/cosim/seq.vvp

build/cosim/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ---- drawn cells --------------------------------------------------------------

# Each script writes build/layout/CELL.gds; sw_throw.tcl and lna_core.tcl
# also write spice/CELL_path.spice, the series resistance of the drawn RF path.
DRAWN := sw_throw lna_core refpads pkdet_pair cmp_sa

layout:
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
	    rm -f build/layout/$$cell.gds; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl \
	        < /dev/null > build/layout/$$cell.log 2>&1; \
	    test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	    grep 'rpath\|bbox' build/layout/$$cell.log; \
	done

# Magic gives every finger of the wide throw devices its own instance; the
# whole-circuit testbenches simulate the merged-finger extraction. The LNA
# core, tap, pads, detectors and comparator keep every finger and segment.
extract: layout netlists
	signoff extract signoff/sw_throw.toml sw_throw
	$(PYTHON) layout/merge_fingers.py build/extracted/sw_throw.spice build/layout/sw_throw_merged.spice
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) layout/merge_fingers.py --fold-only build/extracted/lna_core.spice build/layout/lna_core_folded.spice
	signoff extract signoff/refpads.toml refpads
	$(PYTHON) layout/merge_fingers.py --fold-only build/extracted/refpads.spice build/layout/refpads_folded.spice
	signoff extract signoff/pkdet_pair.toml pkdet_pair
	$(PYTHON) layout/merge_fingers.py --fold-only build/extracted/pkdet_pair.spice build/layout/pkdet_pair_folded.spice
	signoff extract signoff/cmp_sa.toml cmp_sa
	$(PYTHON) layout/merge_fingers.py --fold-only build/extracted/cmp_sa.spice build/layout/cmp_sa_folded.spice

layout-png: layout
	@for cell in $(DRAWN); do \
	    KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r doc/render_layout.py \
	        -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# ---- tests and sign-off -----------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists cosim layout extract
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== pending (signoff/pending)"; grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'; \
	exit $$status

check: test signoff

# shortest testbench of each block at the crossings of the ranges, outside CI
CROSSING_BENCHES  := tx_sp switching rx_sp rx_nf rx_psrr startup truth pads_ac selftest_mc
CROSSING_CORNERS  := x_ss_cold_3v0,x_ff_hot_3v0,x_ss_bcs,x_ff_wcs

crossings: netlists cosim layout extract
	signoff sim corners/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 0 --out build/crossings

demo: netlists cosim layout extract
	signoff sim signoff/nitid_throw.toml frontend --corner tt

clean:
	rm -rf build

# ---- sequencer testbenches and flow ------------------------------------------

SEQ_FLOW := build/flow
SEQ_GDS  := $(SEQ_FLOW)/results/ihp-sg13g2/seq/base/6_final.gds

.PHONY: seq-bench seq-reset seq-flow seq-png

seq-bench:
	@mkdir -p build/tb
	iverilog -g2012 -o build/tb/seq_tb.vvp rtl/seq.sv tb/seq_model.sv tb/seq_tb.sv
	vvp -n build/tb/seq_tb.vvp

seq-reset:
	@mkdir -p build/tb
	iverilog -g2012 -o build/tb/seq_reset.vvp rtl/seq.sv tb/seq_reset_tb.sv
	vvp -n build/tb/seq_reset.vvp

seq-flow:
	$(PYTHON) flow/seq_flow.py --work $(SEQ_FLOW) --cores 2

$(SEQ_GDS):
	$(MAKE) seq-flow

seq-png: $(SEQ_GDS)
	$(PYTHON_EXE) doc/render_seq.py $(SEQ_GDS) doc/seq_layout.png

# ---- model against transistors, outside CI ------------------------------------

MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot

.PHONY: model-check slope

slope: netlists cosim layout extract
	signoff sim corners/model_check.toml rx_slope --corner $(MODEL_CORNERS) --out build/slope

model-check: netlists cosim layout extract
	signoff sim corners/model_check.toml model rx_nf --corner $(MODEL_CORNERS) \
	    --out build/model_check
	signoff sim corners/model_check.toml model_two_tone --corner $(MODEL_CORNERS) \
	    --at tone_dbm=-20,-26 --out build/model_check_two_tone
	$(PYTHON) -m model.check build/model_check build/model_check_two_tone
