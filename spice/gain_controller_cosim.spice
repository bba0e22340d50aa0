* ---------------------------------------------------------------------------
* gain_controller_cosim.spice  controller gate netlist in Icarus via d_cosim
* ---------------------------------------------------------------------------
* $ROOT in sim_args is replaced with the project root by the sign-off tool.
* The .vvp file is built by `make rtl`.

.subckt gain_controller_cosim clk rst_n pd flash0 flash1 flash2
+ leg_en0 leg_en1 leg_en2 mode0 mode1 vdd vss

* ---------------------------------------------------------------------------
* Input buffers
* ---------------------------------------------------------------------------

Xin_clk    clk_in    clk    vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive
Xin_rst_n  rst_n_in  rst_n  vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive
Xin_pd     pd_in     pd     vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive
Xin_flash2 flash2_in flash2 vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive
Xin_flash1 flash1_in flash1 vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive
Xin_flash0 flash0_in flash0 vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive

* ---------------------------------------------------------------------------
* Boundary and digital model
* ---------------------------------------------------------------------------

* XSPICE bridges are referred to node 0, so vss must be the ground node.
* Vector bits go most significant first, matching the ivlng port order.

Ain  [clk_in rst_n_in pd_in flash2_in flash1_in flash0_in]
+    [clk_d rst_n_d pd_d flash2_d flash1_d flash0_d] to_digital

Alogic [clk_d rst_n_d pd_d flash2_d flash1_d flash0_d]
+      [leg_en2_d leg_en1_d leg_en0_d mode1_d mode0_d] controller

Aout [leg_en2_d leg_en1_d leg_en0_d mode1_d mode0_d]
+    [leg_en2_out leg_en1_out leg_en0_out mode1_out mode0_out] to_analog

* The kit's Verilog cells carry no delay, so the model adds a clock-to-output
* delay near that of sg13g2_dfrbpq_1 at the typical corner.
.model to_digital adc_bridge in_low={vdd/2}  in_high={vdd/2}
+                            rise_delay=10p  fall_delay=10p
.model controller d_cosim    simulation="ivlng"
+                            sim_args=["$ROOT/build/rtl/gain_controller_gates.vvp"]
+                            delay=300p
.model to_analog  dac_bridge out_low=0       out_high={vdd}    out_undef={vdd/2}
+                            t_rise=50p      t_fall=50p

* ---------------------------------------------------------------------------
* Output buffers
* ---------------------------------------------------------------------------

Xout_leg_en2 leg_en2 leg_en2_out vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive
Xout_leg_en1 leg_en1 leg_en1_out vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive
Xout_leg_en0 leg_en0 leg_en0_out vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive
Xout_mode1   mode1   mode1_out   vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive
Xout_mode0   mode0   mode0_out   vdd vss sg13g2_buf_1   $ kit cell at the boundary, smallest drive

.ends gain_controller_cosim
