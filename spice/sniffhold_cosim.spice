* ---------------------------------------------------------------------------
* sniffhold_cosim.spice  macro top with the controller in Icarus
* ---------------------------------------------------------------------------
* Used by the long RF benches, where the kit-cell controller would dominate
* the run time. The analog side and its kit-cell boundary are unchanged.

.subckt sniffhold_cosim rfin rfout vcc vdd vss ibias vref clk rst_n pd mode0 mode1
xana  rfin rfout vcc vdd vss ibias vref pd leg_en0 leg_en1 leg_en2
+     flash0 flash1 flash2                                          sniffhold_analog
xctl  clk rst_n pd flash0 flash1 flash2 leg_en0 leg_en1 leg_en2
+     mode0 mode1 vdd vss                                           gain_controller_cosim
.ends sniffhold_cosim
