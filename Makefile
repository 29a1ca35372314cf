# ------------------------------------------------------------------------------
# Makefile    builds, simulates and signs off himpreamp
# ------------------------------------------------------------------------------

CONFIG   := signoff/himpreamp.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
PYTHON_EXE ?= python3
JOBS     ?= $(shell nproc)

# benches of the locked transistor rows
BENCHES  := pre_ac pre_noise pre_psrr pre_pm vga_pm chan_gain chan_thd chan_thd15 \
            chan_power bias_start chan_tran

# each block's shortest bench, and the crossed corners that CI does not run
CROSS_BENCHES := pre_ac pre_pm vga_pm ret_pm switch_ron bias_start chan_gain
CROSS_CORNERS := ss_cold_hv,ss_cold_plow,ff_cold_lv,ff_hot_lv,ff_hot_phigh,fs_cold

.PHONY: all setup main build layout logic snapshot unit test signoff gmid plots crossings model-sweeps clean

# ---- main job: every locked bench at tt ----------------------------------------
all: main

main: build
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/main-tt ; \
	status=$$? ; cat build/signoff/main-tt/spec/table.md ; exit $$status

# ---- set-up and views ------------------------------------------------------------
setup:
	bash .ci/setup

# Every view but the drawn core and the logic's gate netlist is hand-written; build checks that each configuration reads.
build: setup layout logic
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# ---- drawn preamplifier core -------------------------------------------------------
layout: build/gds/pre_core.gds build/lvs/pre_core.spice

build/gds/pre_core.gds: layout/pre_core.py
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/pre_core.py $@

snapshot: doc/pre_core_layout.png

doc/pre_core_layout.png: build/gds/pre_core.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@

# Magic extracts no well diode, so the n-well junctions of pseudo_res are dropped
# from the drawn core's LVS source.
build/lvs/pre_core.spice: cells/ota_pre.spice cells/pseudo_res.spice cells/pre_core.spice
	mkdir -p $(@D)
	sed -e '/^xwell /d' -e '/^\.subckt pseudo_res_well/,/^\.ends pseudo_res_well/d' $^ > $@

# ---- control logic: gate netlist for the testbench and chan_tran -------------------
CELL_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TYPICAL_LIB := $(CELL_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_MODELS := $(CELL_LIB)/verilog/primitives.v $(CELL_LIB)/verilog/sky130_fd_sc_hd.v

logic: build/ctrl/ctrl_gates.v build/ctrl/ctrl_gates.vvp

build/ctrl/ctrl_gates.v: rtl/ctrl.sv
	mkdir -p $(@D)
	yosys -q -l build/ctrl/yosys.log -p "read_verilog -sv $<; synth -top ctrl -flatten; \
	  dfflibmap -liberty $(TYPICAL_LIB); abc -liberty $(TYPICAL_LIB); opt_clean -purge; write_verilog -noattr $@"

# chan_tran co-simulates this through d_cosim.
build/ctrl/ctrl_gates.vvp: build/ctrl/ctrl_gates.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s ctrl -o $@ $< $(CELL_MODELS)

# ---- tests and sign-off ------------------------------------------------------
unit: setup
	$(PYTHON) tests/run.py

signoff: build
	@status=0 ; \
	for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1 ; \
	done ; \
	echo "---- signoff/pending ----" ; cat signoff/pending ; exit $$status

test: unit signoff

# ---- characterisation ----------------------------------------------------------
gmid: build
	for corner in tt ss_cold; do \
	  signoff sim $(CONFIG) gmid_n gmid_p --corner $$corner -j 2 --out build/signoff/gmid-$$corner || exit 1 ; \
	done
	$(PYTHON) benches/plot_gmid.py build/signoff/gmid-tt build/signoff/gmid-ss_cold

# ---- datasheet plots, outside CI -------------------------------------------------
PLOT_BENCHES := plot_gain plot_noise plot_spectrum

plots: build
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || { \
	  echo "make plots: matplotlib is missing for $(PYTHON); install it with $(PYTHON) -m pip install matplotlib" ; \
	  exit 1 ; }
	signoff sim $(CONFIG) $(PLOT_BENCHES) --corner tt --samples 0 -j 2 --out build/signoff/plots
	$(PYTHON) benches/plot_sheet.py build/signoff/plots --doc doc

# ---- crossed corners, outside CI -------------------------------------------------
crossings: build
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/signoff/crossings ; \
	status=$$? ; cat build/signoff/crossings/spec/table.md ; exit $$status

# ---- model sweeps, outside CI --------------------------------------------------------
# One model bench run at CORNER fits the parameters; the sweeps then run on the
# model alone and rewrite doc/model_sweeps.rst, misses included.
CORNER ?= tt

model-sweeps: build
	rm -rf build/signoff/model-$(CORNER)
	-signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/signoff/model-$(CORNER)
	$(PYTHON) model/sweeps.py build/signoff/model-$(CORNER)/spec/model/$(CORNER)/model_params.txt \
	  build/signoff/model-$(CORNER)/spec/model/$(CORNER)/command.log --corner $(CORNER) --commit $$(git describe --always --dirty) --work build/model-sweeps/$(CORNER)

clean:
	rm -rf build
