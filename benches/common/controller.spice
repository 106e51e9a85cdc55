* sar_ctrl in Icarus through d_cosim, with its bridges
* The vvp file is built by make from rtl/sar_ctrl.sv.

.subckt controller clk rst_n en cmp sample dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ sdo frame data7 data6 data5 data4 data3 data2 data1 data0 eoc

ain [clk rst_n en cmp] [dclk drst den dcmp] to_logic
adut [dclk drst den dcmp] [dsample d7 d6 d5 d4 d3 d2 d1 d0 dsdo dframe q7 q6 q5 q4 q3 q2 q1 q0 deoc] sar
aout [dsample d7 d6 d5 d4 d3 d2 d1 d0 dsdo dframe q7 q6 q5 q4 q3 q2 q1 q0 deoc]
+ [sample dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 sdo frame data7 data6 data5 data4 data3 data2 data1 data0 eoc]
+ to_analog

* bridge delays and edges set, since XSPICE defaults to 1 ns steps
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p input_load=1e-15
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]

.ends controller
