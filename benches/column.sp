halbit critical column: read access and bitline split at sense enable
* the far row (wl15) with its whole row of cells as load, the last column pair with its slice
.include ../cells/decoder.spice
.include ../cells/control.spice
.include ../cells/slice.spice
.param half={vdd/2}

* supplies, the array rail straight from vdd
vvdd vdd 0 {vdd}
vvss vss 0 0

* pins through 1 kohm, 100 ps edges, inputs change at the falling clock edge
vclk clk_drive 0 pulse(0 {vdd} 50n 100p 100p 24.9n 50n)
rclk clk_drive clk 1k
vwe we_drive 0 pwl(0 0 25n 0 25.1n {vdd} 75n {vdd} 75.1n 0 125n 0 125.1n {vdd} 175n {vdd} 175.1n 0 225n 0 225.1n {vdd} 275n {vdd} 275.1n 0)
rwe we_drive we 1k
vdin din_drive 0 pwl(0 0 25n 0 25.1n {vdd} 125n {vdd} 125.1n 0 225n 0 225.1n {vdd})
rdin din_drive din7 1k
vaddr addr_drive 0 pwl(0 0 25n 0 25.1n {vdd})
raddr0 addr_drive addr0 1k
raddr1 addr_drive addr1 1k
raddr2 addr_drive addr2 1k
raddr3 addr_drive addr3 1k
raddr4 addr_drive addr4 1k

* write 1, read, write 0, read, write 1, read, all at word 31
xcontrol clk vdd vss vss addr0 addr1 addr2 addr3 addr4 vss vss vss vss vss vss vss din7 we
+ ra0 ra1 ra2 ra3 sel0 sel1 sel0_b sel1_b d0 d1 d2 d3 d4 d5 d6 d7 wl_en pre_b sae wen lat_g bitline_hold vdd vss control
xdecoder ra0 ra1 ra2 ra3 wl_en vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss decoder
xslice bl14 blb14 bl15 blb15 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g vss d7 dout vdd vss slice
xload dout vss vss vdd vdd load sky130_fd_sc_hd__inv_1

* the column pair
xcol14_r0 bl14 blb14 wl0 vdd vss bitcell
xcol15_r0 bl15 blb15 wl0 vdd vss bitcell
xcol14_r1 bl14 blb14 wl1 vdd vss bitcell
xcol15_r1 bl15 blb15 wl1 vdd vss bitcell
xcol14_r2 bl14 blb14 wl2 vdd vss bitcell
xcol15_r2 bl15 blb15 wl2 vdd vss bitcell
xcol14_r3 bl14 blb14 wl3 vdd vss bitcell
xcol15_r3 bl15 blb15 wl3 vdd vss bitcell
xcol14_r4 bl14 blb14 wl4 vdd vss bitcell
xcol15_r4 bl15 blb15 wl4 vdd vss bitcell
xcol14_r5 bl14 blb14 wl5 vdd vss bitcell
xcol15_r5 bl15 blb15 wl5 vdd vss bitcell
xcol14_r6 bl14 blb14 wl6 vdd vss bitcell
xcol15_r6 bl15 blb15 wl6 vdd vss bitcell
xcol14_r7 bl14 blb14 wl7 vdd vss bitcell
xcol15_r7 bl15 blb15 wl7 vdd vss bitcell
xcol14_r8 bl14 blb14 wl8 vdd vss bitcell
xcol15_r8 bl15 blb15 wl8 vdd vss bitcell
xcol14_r9 bl14 blb14 wl9 vdd vss bitcell
xcol15_r9 bl15 blb15 wl9 vdd vss bitcell
xcol14_r10 bl14 blb14 wl10 vdd vss bitcell
xcol15_r10 bl15 blb15 wl10 vdd vss bitcell
xcol14_r11 bl14 blb14 wl11 vdd vss bitcell
xcol15_r11 bl15 blb15 wl11 vdd vss bitcell
xcol14_r12 bl14 blb14 wl12 vdd vss bitcell
xcol15_r12 bl15 blb15 wl12 vdd vss bitcell
xcol14_r13 bl14 blb14 wl13 vdd vss bitcell
xcol15_r13 bl15 blb15 wl13 vdd vss bitcell
xcol14_r14 bl14 blb14 wl14 vdd vss bitcell
xcol15_r14 bl15 blb15 wl14 vdd vss bitcell
xcol14_r15 bl14 blb14 wl15 vdd vss bitcell
xcol15_r15 bl15 blb15 wl15 vdd vss bitcell

* the rest of the far row, on bitlines held at vdd
xrow15_c0 vdd vdd wl15 vdd vss bitcell
xrow15_c1 vdd vdd wl15 vdd vss bitcell
xrow15_c2 vdd vdd wl15 vdd vss bitcell
xrow15_c3 vdd vdd wl15 vdd vss bitcell
xrow15_c4 vdd vdd wl15 vdd vss bitcell
xrow15_c5 vdd vdd wl15 vdd vss bitcell
xrow15_c6 vdd vdd wl15 vdd vss bitcell
xrow15_c7 vdd vdd wl15 vdd vss bitcell
xrow15_c8 vdd vdd wl15 vdd vss bitcell
xrow15_c9 vdd vdd wl15 vdd vss bitcell
xrow15_c10 vdd vdd wl15 vdd vss bitcell
xrow15_c11 vdd vdd wl15 vdd vss bitcell
xrow15_c12 vdd vdd wl15 vdd vss bitcell
xrow15_c13 vdd vdd wl15 vdd vss bitcell

* estimated wire loads
xwire_bl14 bl14 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xwire_blb14 blb14 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xwire_bl15 bl15 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xwire_blb15 blb15 vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xwire_wl0 wl0 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl1 wl1 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl2 wl2 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl3 wl3 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl4 wl4 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl5 wl5 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl6 wl6 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl7 wl7 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl8 wl8 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl9 wl9 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl10 wl10 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl11 wl11 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl12 wl12 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl13 wl13 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl14 wl14 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl15 wl15 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

.option klu
.tran 0.5n 350n 0 1n
.meas tran access_fall trig v(wl15) val=half rise=4 targ v(dout) val=half td=200n fall=1
.meas tran access_rise trig v(wl15) val=half rise=6 targ v(dout) val=half td=300n rise=1
.meas tran rbl_first find v(xslice.rbl) when v(sae)=half rise=1
.meas tran rblb_first find v(xslice.rblb) when v(sae)=half rise=1
.meas tran rbl_zero find v(xslice.rbl) when v(sae)=half rise=2
.meas tran rblb_zero find v(xslice.rblb) when v(sae)=half rise=2
.meas tran rbl_one find v(xslice.rbl) when v(sae)=half rise=3
.meas tran rblb_one find v(xslice.rblb) when v(sae)=half rise=3
.meas tran read_access_ns param='max(access_fall, access_rise) * 1e9'
.meas tran split_at_sae_mv param='min(min(abs(rbl_first - rblb_first), abs(rbl_zero - rblb_zero)), abs(rbl_one - rblb_one)) * 1000'
.end
