* Whole-converter stimulus shared by the converter benches. The bench adds vin_s and the
* analysis and sets tclk. Conversion n enters state 1 at clock edge 2 + 10 n, and its code
* is valid from edge 10 + 10 n to edge 20 + 10 n.

* KLU solves these decks about 15% faster than the default sparse solver. It stays out of the
* block decks, because it breaks .noise.
.option klu

* SUPPLIES, ramped from 0 V so that no operating point is needed
vavdd avdd 0 pwl(0 0 {2*tclk} {vdd})
vdvdd dvdd 0 pwl(0 0 {2*tclk} {vddd})

* REFERENCE
vref_src vref_s 0 pwl(0 0 {2*tclk} 1.0)
rref vref_s vref 200

* INPUT through a source resistance
rin vin_s vin 1k

* CLOCK, RESET, ENABLE with real edges
vclk clk_s 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk clk_s clk 100
* reset is pulsed, because the logic sees no edge in a level that starts low
vrst rst_n 0 pwl(0 0 {tclk} {vddd} {1.2*tclk} {vddd} {1.2*tclk+2n} 0 {2.4*tclk} 0 {2.4*tclk+2n} {vddd})
ven en 0 pwl(0 0 {2*tclk} {vddd})

xadc vin vref clk sample dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp avdd dvdd 0 pegsar_analog
xctrl clk rst_n en cmp sample dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ sdo frame data7 data6 data5 data4 data3 data2 data1 data0 eoc controller

* code read-out
bcode code 0 v=(128*v(data7)+64*v(data6)+32*v(data5)+16*v(data4)+8*v(data3)+4*v(data2)+2*v(data1)+v(data0))/{vddd}
