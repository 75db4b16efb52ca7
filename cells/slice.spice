* halbit bit slice: one column pair's precharge, mux, sense amplifier, write driver and output latch
.subckt slice bl0 blb0 bl1 blb1 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g hold din dout vdd vss
xprecharge bl0 blb0 bl1 blb1 pre_b sel0_b sel1_b rbl rblb vdd precharge
xsenseamp rbl rblb sae out outb vdd vss senseamp
xwritedriver din_drive din_b wen sel0 sel1 bl0 blb0 bl1 blb1 vss writedriver

* data and its complement for the nmos driver, both high while the bitlines are held
xdata_drive din hold vss vss vdd vdd din_drive sky130_fd_sc_hd__or2_2
xdata_inv hold din vss vss vdd vdd din_b sky130_fd_sc_hd__nand2b_2

* equal loads on both latch nodes
xout_inv outb vss vss vdd vdd out_q sky130_fd_sc_hd__inv_1
xout_dummy out vss vss vdd vdd out_dummy sky130_fd_sc_hd__inv_1

* output latch, holds dout until the next read
xlatch out_q lat_g vss vss vdd vdd dout sky130_fd_sc_hd__dlxtp_1
.ends slice
