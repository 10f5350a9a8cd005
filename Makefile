# Javlo: one channel of a binary silicon-strip readout with ToT charge digitizing, IHP SG13G2, 1.2 V.
#
#   make                 Python packages if missing, netlists, then the channel at CORNER (default typ): a 1 fC pulse, a ToT sweep and idle
#                        power, a table of the figures and build/channel_CORNER.png (sh_out and disc, 4 and 12 fC)
#   make test            what CI runs: the counter's bench, the logic's synthesis check, and the sign-off run
#   make netlists        xschem -> build/netlists/BLOCK.spice (generated, not committed)
#   make schematics      rewrite xschem/BLOCK.sch and .sym from their device tables, scripts/schgen/BLOCK.py
#   make sim BENCH=tot   one bench at CORNER through signoff (while designing)
#   make powerup         the whole channel from zero, 10 ms supply ramp, at slow_cold: its power-up time (outside CI)
#   make clean

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT    ?= /opt/pdk
PDK         := ihp-sg13g2
export PDK_ROOT PDK

CORNERS     := typ slow_cold slow_hot fast_cold fast_hot
CORNER      ?= typ
CONFIG      := signoff/javlo.toml
LEAVES      := csa shaper blr trimdac comparator bias
XSCHEMRC    := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETDIR      := build/netlists
NETLISTS    := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(LEAVES)))
PYTHON      ?= python3

.PHONY: all setup check-corner netlists schematics channel sim powerup test rtl-test rtl-synth signoff clean

all: check-corner setup netlists channel

# Python packages the measurements and the plot import (numpy, scipy, matplotlib), from PyPI when missing.
setup:
	@$(PYTHON) -c 'import numpy, scipy, matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# ---- device tables to schematics (committed, generated), schematics to netlists (built) ----
schematics:
	for b in $(LEAVES); do $(PYTHON) scripts/schgen/$$b.py; done

# ---- schematics to netlists (xschem, the kit's xschemrc; HOME may be empty in CI) ----
netlists: $(NETLISTS)

$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETDIR)) $< > $(NETDIR)/$*.xschem.log 2>&1 || { cat $(NETDIR)/$*.xschem.log; exit 1; }
	@grep -q "^\.subckt $* " $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }

# ---- the channel at one corner: table and plot ----
channel: check-corner netlists
	{ signoff sim $(CONFIG) pulse --corner $(CORNER) || echo "(pulse: a row missed or a run failed; see above)"; } | tee build/pulse_$(CORNER).txt
	{ signoff sim $(CONFIG) tot --corner $(CORNER) || echo "(tot: a row missed or a run failed; see above)"; } | tee build/tot_$(CORNER).txt
	{ signoff sim $(CONFIG) idle --corner $(CORNER) || echo "(idle: a row missed or a run failed; see above)"; } | tee build/idle_$(CORNER).txt
	$(PYTHON) scripts/channel_report.py --corner $(CORNER) --out build/channel_$(CORNER).png \
	  --tot-out build/tot_$(CORNER).png

sim: check-corner netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# R9: the channel's own power-up at slow_cold (benches/powerup.sp, tens of ms of simulated time; not in CI)
powerup: netlists
	signoff sim $(CONFIG) powerup --corner slow_cold

# ---- logic ----
VERILATOR_FLAGS := --binary --timing --timescale 1ns/1ps -Wall -Wno-DECLFILENAME \
                   --x-initial unique --x-assign unique -j 2

rtl-test:
	@mkdir -p build/rtl
	verilator --lint-only -Wall rtl/tot_counter.sv
	verilator $(VERILATOR_FLAGS) --top-module tot_counter_tb -Mdir build/rtl/tot_counter \
	  rtl/tot_counter.sv rtl/tb/tot_counter_tb.sv > build/rtl/verilator.log 2>&1 || { cat build/rtl/verilator.log; exit 1; }
	build/rtl/tot_counter/Vtot_counter_tb +verilator+rand+reset+2 +verilator+seed+7 +verilator+quiet | { grep -v '^- ' || true; } | tee build/rtl/tot_counter.log
	@grep -qx "BENCH PASS" build/rtl/tot_counter.log || { echo "error: the counter's bench did not pass" >&2; exit 1; }

rtl-synth:
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -p "read_slang rtl/tot_counter.sv; synth -top tot_counter; check -assert; stat" \
	  > build/rtl/synth.log 2>&1 || { cat build/rtl/synth.log; exit 1; }
	@echo "rtl-synth: tot_counter synthesises with no warning that check -assert rejects"

# ---- sign-off: the verdict is its last line; OPEN passes (what fails is on signoff/pending), FAIL fails ----
signoff: netlists
	@mkdir -p build
	signoff run $(CONFIG) > build/signoff.log 2>&1 || true
	@tail -n 40 build/signoff.log
	@last=$$(tail -n 1 build/signoff.log); echo "signoff: $$last"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "error: sign-off ended with '$$last'" >&2; exit 1;; esac

test: rtl-test rtl-synth signoff

clean:
	rm -rf build
