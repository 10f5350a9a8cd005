# Javlo: one channel of a binary silicon-strip readout with ToT charge digitizing, IHP SG13G2, 1.2 V.
#
#   make                 Python packages if missing, netlists, then the channel at CORNER (default typ): a 1 fC pulse, a ToT sweep and idle
#                        power, a table of the figures and build/channel_CORNER.png (sh_out and disc, 4 and 12 fC)
#   make test            what CI runs: the counter's bench, the logic's synthesis check, the drawn cells' and the channel's sign-off runs
#   make netlists        xschem -> build/netlists/BLOCK.spice (generated, not committed)
#   make layout          the drawn cells' Magic scripts -> build/layout/CELL.gds (EXTBlock added by layout/extblock.py), and their LVS references
#   make layout-png      doc/layout_CELL.png from the GDS (KLayout's Python module; committed)
#   make flow           the logic through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2) in build/flow: slack at the slow
#                        and fast corners, router and KLayout DRC violations, size (FLOW_DESIGN=tot_counter for the counter alone)
#   make flow-png        doc/flow_javlo_digital.png from build/flow's routed GDS
#   make sim BENCH=tot   one bench at CORNER through signoff (while designing)
#   make crossings       each block's shortest bench at the crossings of the supply, temperature and passive
#                        ranges that the five corners leave out (signoff/crossings.toml; outside CI): build/crossings.txt
#   make powerup         the whole channel from zero, 10 ms supply ramp, at slow_cold: its power-up time (outside CI)
#   make cosim           tot_counter with the channel bench's reader for d_cosim: build/cosim/tot_counter_cosim.so
#   make model           the channel's Verilog-A model (OpenVAF): build/model/javlo_channel.osdi
#   make model-params    the model bench at typ, its fit written to model/javlo_typ.inc and doc/model_typ.png (committed)
#   make model-records   the model's records outside CI (build/records/): model-transfer (ToT and code, threshold to
#                        20 fC, five corners; doc/ds_model_transfer.png), model-scurve (S-curve and noise hits with
#                        seeded noise, five corners; doc/ds_scurve.png), model-trimscan (a 64-channel row's trim scan, typ)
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

.PHONY: all setup check-corner netlists layout layout-png channel sim crossings powerup dispersion-corners noise-sweeps test rtl-test rtl-synth cosim model model-params signoff clean

all: check-corner setup netlists channel

# Python packages the measurements and the plot import (numpy, scipy, matplotlib), from PyPI when missing.
setup:
	@$(PYTHON) -c 'import numpy, scipy, matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# ---- schematics to netlists (xschem, the kit's xschemrc; HOME may be empty in CI) ----
netlists: $(NETLISTS)

$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETDIR)) $< > $(NETDIR)/$*.xschem.log 2>&1 || { cat $(NETDIR)/$*.xschem.log; exit 1; }
	@grep -q "^\.subckt $* " $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }

# ---- drawn cells: Magic Tcl scripts to GDS (built, not committed) ----
# The LVS reference of a drawn cell is its xschem netlist without plain (ideal) capacitors: the schematic's
# estimated wire loads, which the drawn cell has as real wires instead.
DRAWN       := comparator trimdac shaper blr bias csa
MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN))) $(addprefix build/lvs/,$(addsuffix .spice,$(DRAWN)))

# Magic draws the cell; then EXTBlock goes over its rppd resistors (Magic leaves that layer out of its GDS).
build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || { cat build/layout/$*.log; exit 1; }
	@grep "^$*:" build/layout/$*.log
	@test -s $@
	klayout -zz -r layout/extblock.py -rd gds=$@

build/lvs/%.spice: $(NETDIR)/%.spice
	@mkdir -p build/lvs
	sed -e '/^[Cc]/d' $< > $@

# A Python with KLayout's module: the tools' own ($PYTHON_EXE) where it is set.
KLAYOUT_PY  ?= $(or $(PYTHON_EXE),$(PYTHON))
layout-png: setup layout
	$(KLAYOUT_PY) scripts/layout_png.py $(DRAWN)

# ---- the channel at one corner: table and plot ----
channel: check-corner setup netlists layout
	{ signoff sim $(CONFIG) pulse --corner $(CORNER) || echo "(pulse: a row missed or a run failed; see above)"; } | tee build/pulse_$(CORNER).txt
	{ signoff sim $(CONFIG) tot --corner $(CORNER) || echo "(tot: a row missed or a run failed; see above)"; } | tee build/tot_$(CORNER).txt
	{ signoff sim $(CONFIG) idle --corner $(CORNER) || echo "(idle: a row missed or a run failed; see above)"; } | tee build/idle_$(CORNER).txt
	$(PYTHON) scripts/channel_report.py --corner $(CORNER) --out build/channel_$(CORNER).png \
	  --tot-out build/tot_$(CORNER).png

sim: check-corner setup netlists layout cosim model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The crossings (outside CI): every bench of signoff/crossings.toml at each of its corners; a missed figure or a
# failed run is printed, never hidden. The table "Javlo at the crossings" (doc/) is read from build/crossings.txt.
CROSSINGS := ff_lowv_hot,ss_bcs_cold,ff_wcs_hot,ss_highv_cold
crossings: setup netlists layout cosim
	@mkdir -p build
	signoff sim signoff/crossings.toml idle pulse blr trimdac startup channel --corner $(CROSSINGS) \
	  -j $$(nproc) --out build/signoff/crossings 2>&1 | tee build/crossings.txt

# R9: the channel's own power-up at slow_cold (benches/powerup.sp, tens of ms of simulated time; not in CI)
powerup: setup netlists layout
	signoff sim $(CONFIG) powerup --corner slow_cold

# ---- the datasheet's runs outside CI (doc/datasheet.md names each) ----
# Threshold dispersion before and after trim at slow_cold and fast_hot: 16 fixed-seed mismatch samples each.
dispersion-corners: setup netlists layout
	@mkdir -p build/datasheet
	signoff sim $(CONFIG) threshold --corner slow_cold,fast_hot --samples 16 -j 2 \
	  --out build/datasheet/dispersion 2>&1 | tee build/datasheet/dispersion.txt

# ENC against the detector capacitance and against the input device's length (scripts/enc_sweep.py), at typ,
# slow_cold and fast_hot.
noise-sweeps: setup netlists layout
	@mkdir -p build/datasheet
	signoff sim $(CONFIG) enc_sweep --corner typ,slow_cold,fast_hot -j 3 --out build/datasheet/enc_sweep 2>&1 | tee build/datasheet/enc_sweep.txt

# ---- logic ----
VERILATOR_FLAGS := --binary --timing --timescale 1ns/1ps -Wall -Wno-DECLFILENAME \
                   --x-initial unique --x-assign unique -j 2

LOGIC_RTL := rtl/tot_counter.sv rtl/javlo_ctrl.sv rtl/javlo_digital.sv

# The counter's bench and javlo_digital's, each self-checking from a random initial state (fixed seed).
rtl-test:
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module javlo_digital $(LOGIC_RTL)
	verilator $(VERILATOR_FLAGS) --top-module tot_counter_tb -Mdir build/rtl/tot_counter \
	  rtl/tot_counter.sv rtl/tb/tot_counter_tb.sv > build/rtl/verilator.log 2>&1 || { cat build/rtl/verilator.log; exit 1; }
	build/rtl/tot_counter/Vtot_counter_tb +verilator+rand+reset+2 +verilator+seed+7 +verilator+quiet | { grep -v '^- ' || true; } | tee build/rtl/tot_counter.log
	@grep -qx "BENCH PASS" build/rtl/tot_counter.log || { echo "error: the counter's bench did not pass" >&2; exit 1; }
	verilator $(VERILATOR_FLAGS) --top-module javlo_digital_tb -Mdir build/rtl/javlo_digital \
	  $(LOGIC_RTL) rtl/tb/javlo_digital_tb.sv > build/rtl/verilator_digital.log 2>&1 || { cat build/rtl/verilator_digital.log; exit 1; }
	build/rtl/javlo_digital/Vjavlo_digital_tb +verilator+rand+reset+2 +verilator+seed+7 +verilator+quiet | { grep -v '^- ' || true; } | tee build/rtl/javlo_digital.log
	@grep -qx "BENCH PASS" build/rtl/javlo_digital.log || { echo "error: javlo_digital's bench did not pass" >&2; exit 1; }

# tot_counter in ngspice's d_cosim for the channel bench (Verilator through ngspice's vlnggen script). vlnggen
# names the library after the first source that ends in .v, so the wrapper is linked in under that name.
VLNGGEN := $(shell d=$$(dirname "$$(command -v ngspice)" 2>/dev/null) && echo "$$d/../share/ngspice/scripts/vlnggen")
COSIM   := build/cosim/tot_counter_cosim.so

COSIM_DIGITAL := build/cosim_digital/javlo_digital_cosim.so

cosim: $(COSIM) $(COSIM_DIGITAL)

# javlo_digital with the counter bench's reader (bench counter), built the same way.
$(COSIM_DIGITAL): rtl/javlo_digital_cosim.sv $(LOGIC_RTL)
	@rm -rf build/cosim_digital && mkdir -p build/cosim_digital
	ln -s ../../rtl/javlo_digital_cosim.sv build/cosim_digital/javlo_digital_cosim.v
	cd build/cosim_digital && ngspice -b -- "$(VLNGGEN)" --top-module javlo_digital_cosim -Wall -Wno-DECLFILENAME \
	  javlo_digital_cosim.v $(addprefix ../../,$(LOGIC_RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim_digital/vlnggen.log; echo "error: vlnggen did not write $@" >&2; exit 1; }

$(COSIM): rtl/tot_counter_cosim.sv rtl/tot_counter.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/tot_counter_cosim.sv build/cosim/tot_counter_cosim.v
	cd build/cosim && ngspice -b -- "$(VLNGGEN)" --top-module tot_counter_cosim -Wall -Wno-DECLFILENAME \
	  tot_counter_cosim.v ../../rtl/tot_counter.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "error: vlnggen did not write $@" >&2; exit 1; }

# ---- the channel's Verilog-A model (OpenVAF; loaded by signoff through [spice] osdi in signoff/javlo.toml) ----
MODEL_OSDI := build/model/javlo_channel.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/javlo_channel.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# The typical card that the counter bench instantiates: the model bench's own fit at typ.
model-params: setup netlists layout model
	rm -rf build/model/params
	signoff sim $(CONFIG) model --corner typ --out build/model/params
	$(PYTHON) scripts/model_params.py build/model/params/spec/model/typ model/javlo_typ.inc
	$(PYTHON) scripts/model_report.py build/model/params/spec/model/typ doc/model_typ.png

rtl-synth:
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -p "read_slang $(LOGIC_RTL); synth -top javlo_digital; check -assert; tee -o build/rtl/synth_stat.txt stat" \
	  > build/rtl/synth.log 2>&1 || { cat build/rtl/synth.log; exit 1; }
	@echo "rtl-synth: javlo_digital (tot_counter, javlo_ctrl) synthesises with no warning that check -assert rejects"

# ---- sign-off: the verdict is its last line; OPEN passes (what fails is on signoff/pending), FAIL fails ----
signoff: netlists layout cosim model
	@mkdir -p build; rm -f build/signoff_cells.failed
	@for c in $(DRAWN); do \
	  signoff run signoff/$$c.toml > build/signoff_$$c.log 2>&1 || true; \
	  last=$$(tail -n 1 build/signoff_$$c.log); echo "signoff $$c: $$last"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) cat build/signoff_$$c.log; \
	    echo "error: the sign-off of signoff/$$c.toml ended with '$$last'" >&2; touch build/signoff_cells.failed;; esac; done
	signoff run $(CONFIG) > build/signoff.log 2>&1 || true
	@tail -n 40 build/signoff.log
	@last=$$(tail -n 1 build/signoff.log); echo "signoff: $$last"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "error: sign-off ended with '$$last'" >&2; exit 1;; esac
	@test ! -e build/signoff_cells.failed

test: rtl-test rtl-synth signoff

clean:
	rm -rf build

# ---- the logic through ORFS (flow/config.mk, flow/javlo_digital.sdc); signoff's bench 'flow' runs the same script ----
.PHONY: flow flow-png
FLOW_DESIGN ?= javlo_digital
FLOW_RTL    ?= rtl
flow:
	@mkdir -p build
	$(PYTHON) scripts/flow_bench.py --design $(FLOW_DESIGN) --rtl $(FLOW_RTL) --work build/flow | tee build/flow.txt

flow-png:
	$(KLAYOUT_PY) scripts/layout_png.py --width 700 --gds build/flow/results/ihp-sg13g2/$(FLOW_DESIGN)/base/6_final.gds \
	  --png doc/flow_$(FLOW_DESIGN).png $(FLOW_DESIGN)

# ---- the model's records outside CI (scripts/model_records.py; each run is recorded in doc/design-notes.md,
# "Model records", failures too). Each fits the model at its corner from block simulations, as the model bench.
.PHONY: model-records model-transfer model-scurve model-trimscan
RECORDS := build/records
RECORD_CORNERS := typ,slow_cold,slow_hot,fast_cold,fast_hot
model-records: model-transfer model-scurve model-trimscan

# One record: $(1) the bench and report name, $(2) its corners and cores, $(3) the PNG (or none). A failed run is
# printed and the report still reads what the others left.
define model_record
	@mkdir -p $(RECORDS)
	{ signoff sim $(CONFIG) model_$(1) --corner $(2) --out $(RECORDS)/$(1) \
	  || echo "(model_$(1): a run failed; see above)"; } 2>&1 | tee $(RECORDS)/$(1).txt
	$(PYTHON) scripts/model_records_report.py $(1) $(RECORDS)/$(1)/spec/model_$(1) $(3) | tee -a $(RECORDS)/$(1).txt
endef

# ToT and tot_counter's code, threshold to 20 fC in 0.1 fC steps, five corners: INL, DNL, the clock phase's spread
model-transfer: setup netlists layout model
	$(call model_record,transfer,$(RECORD_CORNERS) -j 2,doc/ds_model_transfer.png)

# the threshold's S-curve, double counts and the noise-hit rate with seeded noise sized from .noise, five corners
model-scurve: setup netlists layout model
	$(call model_record,scurve,$(RECORD_CORNERS) -j 2,doc/ds_scurve.png)

# a 64-channel row's trim calibration by threshold scans at typ (two channels at once)
model-trimscan: setup netlists layout model
	$(call model_record,trimscan,typ,)
