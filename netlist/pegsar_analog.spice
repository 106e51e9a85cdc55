* pegsar analog top
* Hand-written. The leaves come from the xschem schematics; the capacitors named cw_* are
* estimated wire loads of the long nets, not drawn devices.

.subckt pegsar_analog vin vref clk sample dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp avdd dvdd vss

* BIAS
xbias avdd vss vbp vbn vcasp bias

* DVDD BUFFERS AHEAD OF THE SHIFTERS
xbuf_clk clk_buf clk dvdd vss sg13g2_buf_1
xbuf_sample sample_buf sample dvdd vss sg13g2_buf_1
xbuf_dac7 dac7_buf dac7 dvdd vss sg13g2_buf_1
xbuf_dac6 dac6_buf dac6 dvdd vss sg13g2_buf_1
xbuf_dac5 dac5_buf dac5 dvdd vss sg13g2_buf_1
xbuf_dac4 dac4_buf dac4 dvdd vss sg13g2_buf_1
xbuf_dac3 dac3_buf dac3 dvdd vss sg13g2_buf_1
xbuf_dac2 dac2_buf dac2 dvdd vss sg13g2_buf_1
xbuf_dac1 dac1_buf dac1 dvdd vss sg13g2_buf_1
xbuf_dac0 dac0_buf dac0 dvdd vss sg13g2_buf_1

* LEVEL SHIFTERS
xls_clk clk_buf clk_hv clk_hvb dvdd avdd vss level_shifter
xls_sample sample_buf sample_hv sample_hvb dvdd avdd vss level_shifter
xls_dac7 dac7_buf d7 db7 dvdd avdd vss level_shifter
xls_dac6 dac6_buf d6 db6 dvdd avdd vss level_shifter
xls_dac5 dac5_buf d5 db5 dvdd avdd vss level_shifter
xls_dac4 dac4_buf d4 db4 dvdd avdd vss level_shifter
xls_dac3 dac3_buf d3 db3 dvdd avdd vss level_shifter
xls_dac2 dac2_buf d2 db2 dvdd avdd vss level_shifter
xls_dac1 dac1_buf d1 db1 dvdd avdd vss level_shifter
xls_dac0 dac0_buf d0 db0 dvdd avdd vss level_shifter

* TRACK AND HOLD
xth vin vhold sample_hv sample_hvb avdd vss track_hold

* SIGNAL V-TO-I
xa1 vhold sig_src sig_gate avdd vss vbp vi_opamp
xvi_sig sig_gate sig_src sum avdd vss vcasp vi_stage

* REFERENCE V-TO-I
xa2 vref ref_src ref_gate avdd vss vbp vi_opamp
xvi_ref ref_gate ref_src mref avdd vss vcasp vi_stage
xres sig_src ref_src vss vi_resistors

* CURRENT DAC
xarray mref ped b0 b1 b2 b3 b4 b5 b6 b7 vss dac_array
xsteer ped b0 b1 b2 b3 b4 b5 b6 b7 d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ sum avdd vss vbp dac_steering

* SUMMING NODE AND COMPARATOR
xload sum ref_div avdd vss sum_load
xcmp sum ref_div clk_hvb cmp_raw avdd dvdd vss vbn comparator
xbuf_cmp cmp cmp_raw dvdd vss sg13g2_buf_1

* ESTIMATED WIRE LOADS of the routes between blocks, at about 0.2 fF/um: sum and ref_div 400 um,
* clk_hvb 200 um, short local nets 50 to 100 um. The master gate line, ped and the bit lines
* get their capacitance from dac_array's extraction, since the array is drawn.
cw_sum sum vss 80f
cw_ref_div ref_div vss 80f
cw_clk_hvb clk_hvb vss 40f
cw_sample_hv sample_hv vss 20f
cw_sample_hvb sample_hvb vss 20f
cw_vhold vhold vss 10f
cw_sig_src sig_src vss 20f
cw_ref_src ref_src vss 20f

.ends pegsar_analog
