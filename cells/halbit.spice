* halbit top level
.include array.spice
.include array_wires.spice
.include slice.spice
.include decoder.spice
.include control.spice
.include ../build/sequencer/sequencer.spice

* halbit_core is everything but the stress sequencer, so that a normal-mode bench can
* run the sequencer's gate netlist as logic in place of its transistors.
.subckt halbit_core clk addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 we dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 op_on stress_on discharge_on wl_off ctl_clk_en bl_hold stress_en vdda vdd vstress vss

* normal-mode control
xcontrol clk ctl_clk_en bl_hold stress_en addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 we
+ ra0 ra1 ra2 ra3 sel0 sel1 sel0_b sel1_b d0 d1 d2 d3 d4 d5 d6 d7 wl_en pre_b sae wen lat_g bitline_hold vdd vss control

* rows
xdecoder ra0 ra1 ra2 ra3 wl_en wl_off wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss decoder
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vss array
xarray_wires bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss array_wires

* bit slices, bit b on columns 2b and 2b+1
xslice0 bl0 blb0 bl1 blb1 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g bitline_hold d0 dout0 vdd vss slice
xslice1 bl2 blb2 bl3 blb3 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g bitline_hold d1 dout1 vdd vss slice
xslice2 bl4 blb4 bl5 blb5 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g bitline_hold d2 dout2 vdd vss slice
xslice3 bl6 blb6 bl7 blb7 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g bitline_hold d3 dout3 vdd vss slice
xslice4 bl8 blb8 bl9 blb9 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g bitline_hold d4 dout4 vdd vss slice
xslice5 bl10 blb10 bl11 blb11 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g bitline_hold d5 dout5 vdd vss slice
xslice6 bl12 blb12 bl13 blb13 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g bitline_hold d6 dout6 vdd vss slice
xslice7 bl14 blb14 bl15 blb15 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g bitline_hold d7 dout7 vdd vss slice

* array rail
xheader vdd vstress vdda op_on stress_on discharge_on vss header
.ends halbit_core

.subckt halbit clk addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 we dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 rst_n stress_en repowers0 repowers1 repowers2 repowers3 interval_log2_0 interval_log2_1 interval_log2_2 interval_log2_3 interval_log2_4 discharge_log2_0 discharge_log2_1 discharge_log2_2 discharge_log2_3 discharge_log2_4 stress_busy stress_done vdda vdd vstress vss

xcore clk addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 we
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 op_on stress_on discharge_on wl_off ctl_clk_en bl_hold
+ stress_en vdda vdd vstress vss halbit_core

* stress mode
xsequencer clk rst_n stress_en repowers0 repowers1 repowers2 repowers3 interval_log2_0 interval_log2_1 interval_log2_2 interval_log2_3 interval_log2_4 discharge_log2_0 discharge_log2_1 discharge_log2_2 discharge_log2_3 discharge_log2_4
+ op_on stress_on discharge_on wl_off stress_busy stress_done ctl_clk_en bl_hold vdd vss sequencer
.ends halbit
