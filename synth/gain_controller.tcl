# ---------------------------------------------------------------------------
# gain_controller.tcl  Yosys synthesis onto sg13g2_stdcell
# ---------------------------------------------------------------------------
# Called by synth/rtl.mk as `yosys -c synth/gain_controller.tcl`, with
# STDCELL_LIB and RTL_BUILD in the environment.

set liberty $::env(STDCELL_LIB)
set build   $::env(RTL_BUILD)

# ---------------------------------------------------------------------------
# Read and elaborate
# ---------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang rtl/gain_controller.sv
yosys hierarchy -check -top gain_controller
yosys synth -top gain_controller -flatten

# ---------------------------------------------------------------------------
# Map onto the kit cells
# ---------------------------------------------------------------------------

# Clock gates and the bus holder are kept out of the mapping, as in the
# kit's own flow. The single clock gate is instantiated in the RTL.
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1
              -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2}

yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys check -assert

# ---------------------------------------------------------------------------
# Reports and netlists
# ---------------------------------------------------------------------------

yosys tee -o $build/gain_controller_cells.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $build/gain_controller_yosys.v
yosys write_json $build/gain_controller.json
