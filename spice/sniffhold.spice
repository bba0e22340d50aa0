* ---------------------------------------------------------------------------
* sniffhold.spice  Sniffhold macro top with the synthesised controller
* ---------------------------------------------------------------------------
* gain_controller comes from `make rtl` (build/rtl/gain_controller.spice).

.subckt sniffhold rfin rfout vcc vdd vss ibias vref clk rst_n pd mode0 mode1
xana  rfin rfout vcc vdd vss ibias vref pd leg_en0 leg_en1 leg_en2
+     flash0 flash1 flash2                                          sniffhold_analog
xctl  clk rst_n pd flash0 flash1 flash2 leg_en0 leg_en1 leg_en2
+     mode0 mode1 vdd vss                                           gain_controller
.ends sniffhold
