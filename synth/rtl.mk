# ---------------------------------------------------------------------------
# rtl.mk  gain controller synthesis and simulation views
# ---------------------------------------------------------------------------
# Included by the top Makefile, or run alone from the repository root as
# `make -f synth/rtl.mk rtl`.

PDK_ROOT ?= /opt/pdk

RTL_BUILD      := build/rtl
RTL_SOURCE     := rtl/gain_controller.sv
RTL_STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL_LIBERTY    := $(RTL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_KIT_SPICE  := $(RTL_STDCELL)/spice/sg13g2_stdcell.spice
RTL_KIT_MODELS := $(RTL_STDCELL)/verilog/sg13g2_stdcell.v $(RTL_STDCELL)/verilog/sg13g2_udp.v

RTL_VIEWS := $(RTL_BUILD)/gain_controller.spice \
             $(RTL_BUILD)/gain_controller_gates.v \
             $(RTL_BUILD)/gain_controller_gates.vvp

ifeq ($(firstword $(MAKEFILE_LIST)),synth/rtl.mk)
.DEFAULT_GOAL := rtl
endif

.PHONY: rtl
rtl: $(RTL_VIEWS)

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

# abc hangs when TERM is unset or dumb and TMPDIR is long.
$(RTL_BUILD)/gain_controller.json: $(RTL_SOURCE) synth/gain_controller.tcl $(RTL_LIBERTY)
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp TERM=xterm STDCELL_LIB=$(RTL_LIBERTY) RTL_BUILD=$(RTL_BUILD) \
	    yosys -q -l $(RTL_BUILD)/yosys.log -c synth/gain_controller.tcl

$(RTL_BUILD)/gain_controller_yosys.v: $(RTL_BUILD)/gain_controller.json

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

$(RTL_BUILD)/gain_controller.spice $(RTL_BUILD)/gain_controller_gates.v &: \
        $(RTL_BUILD)/gain_controller.json $(RTL_BUILD)/gain_controller_yosys.v \
        synth/netlist_views.py $(RTL_KIT_SPICE)
	python3 synth/netlist_views.py \
	    --json $(RTL_BUILD)/gain_controller.json \
	    --verilog $(RTL_BUILD)/gain_controller_yosys.v \
	    --kit-spice $(RTL_KIT_SPICE) \
	    --top gain_controller --source $(RTL_SOURCE) \
	    --spice-out $(RTL_BUILD)/gain_controller.spice \
	    --verilog-out $(RTL_BUILD)/gain_controller_gates.v

# d_cosim takes the first root module as the design, so the kit library is
# compiled with gain_controller as the only root. Icarus prints a note for
# every specify path of the kit models that it skips, so these go to a log.
$(RTL_BUILD)/gain_controller_gates.vvp: $(RTL_BUILD)/gain_controller_gates.v $(RTL_KIT_MODELS)
	iverilog -g2012 -s gain_controller -o $@ $(RTL_BUILD)/gain_controller_gates.v \
	    $(RTL_KIT_MODELS) 2> $(RTL_BUILD)/iverilog.log \
	    || { cat $(RTL_BUILD)/iverilog.log; exit 1; }

.PHONY: clean-rtl
clean-rtl:
	rm -rf $(RTL_BUILD)
