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
vwe we_drive 0 pwl(0 0 25n 0 25.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 275n {vdd} 275.1n 0 325n 0 325.1n {vdd} 425n {vdd} 425.1n 0)
rwe we_drive we 1k
vdin din_drive 0 pwl(0 0 25n 0 25.1n {vdd} 75n {vdd} 75.1n 0 225n 0 225.1n {vdd} 375n {vdd} 375.1n 0)
rdin din_drive din7 1k
vcolumn column_drive 0 pwl(0 0 25n 0 25.1n {vdd} 75n {vdd} 75.1n 0 125n 0 125.1n {vdd} 225n {vdd} 225.1n 0 275n 0 275.1n {vdd} 375n {vdd} 375.1n 0 425n 0 425.1n {vdd})
raddr0 column_drive addr0 1k
vrow row_drive 0 pwl(0 0 25n 0 25.1n {vdd})
raddr1 row_drive addr1 1k
raddr2 row_drive addr2 1k
raddr3 row_drive addr3 1k
raddr4 row_drive addr4 1k

* each read of word 31 follows a write of word 30 on the other column of the pair, so the
* column select and one data leg of the write driver rise as the read starts
* write 1, write 0 at word 30, read 1, write 0, write 1 at word 30, read 0, write 1, write 0 at
* word 30, read 1; din in each read is the value that drives the high bitline's leg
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

* A breakpoint every 20 ps over the first 3 ns of each read, up to the word line at ss. At the
* 1 ns limit alone the largest droop, a common-mode dip of a few mV as the clock edge goes
* through, moved by half when the limit was halved.
vgrid150 grid150 0 pulse(0 1 150n 20p 20p 0 40p 75)
vgrid300 grid300 0 pulse(0 1 300n 20p 20p 0 40p 75)
vgrid450 grid450 0 pulse(0 1 450n 20p 20p 0 40p 75)

.option klu method=gear
.tran 0.5n 500n 0 1n

.control
run
meas tran vdd_level find v(vdd) at=10n
let half = 0.5 * vdd_level
let tenth = 0.1 * vdd_level

* read access, word line to latched output, on the reads of 0 and of the second 1
let wl_read = 0
let dout_edge = 0
meas tran wl_read when v(wl15)=$&half rise=6
meas tran dout_edge when v(dout)=$&half fall=1 td=300n
let access_fall = dout_edge - wl_read
meas tran wl_read when v(wl15)=$&half rise=9
meas tran dout_edge when v(dout)=$&half rise=1 td=450n
let access_rise = dout_edge - wl_read
let read_access_ns = 1e9 * max(access_fall, access_rise)

* split at sense enable, every read
let split_at_sae_mv = 10000
let read = 1
while read le 3
let rbl_level = 0
let rblb_level = 0
meas tran rbl_level find v(xslice.rbl) when v(sae)=$&half rise=$&read
meas tran rblb_level find v(xslice.rblb) when v(sae)=$&half rise=$&read
if 1000 * abs(rbl_level - rblb_level) lt split_at_sae_mv
let split_at_sae_mv = 1000 * abs(rbl_level - rblb_level)
end
let read = read + 1
end

* word line down to precharge on, every access
let wordline_to_precharge_ns = 1000
let cycle = 1
while cycle le 9
let wl_down = 0
let pre_on = 0
meas tran wl_down when v(wl15)=$&half fall=$&cycle
meas tran pre_on when v(pre_b)=$&half fall=$&cycle
if 1e9 * (pre_on - wl_down) lt wordline_to_precharge_ns
let wordline_to_precharge_ns = 1e9 * (pre_on - wl_down)
end
let cycle = cycle + 1
end

* bitline droop from the clock edge until the word line starts to rise, reads only
let bitline_droop_mv = 0
let edge = 150e-9
while edge lt 500e-9
let wl_up = 0
meas tran wl_up when v(wl15)=$&tenth rise=1 td=$&edge
meas tran low_bl min v(bl15) from=$&edge to=$&wl_up
meas tran low_blb min v(blb15) from=$&edge to=$&wl_up
if 1000 * (vdd_level - min(low_bl, low_blb)) gt bitline_droop_mv
let bitline_droop_mv = 1000 * (vdd_level - min(low_bl, low_blb))
end
let edge = edge + 150e-9
end
print read_access_ns split_at_sae_mv wordline_to_precharge_ns bitline_droop_mv
.endc
.end
