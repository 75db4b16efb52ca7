* halbit row decoder and word-line drivers
.subckt decoder a0 a1 a2 a3 wl_en wl_off wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* enable, forced low by wl_off
xenable wl_off wl_en vss vss vdd vdd enable_raw sky130_fd_sc_hd__and2b_1
xenable_buf enable_raw vss vss vdd vdd enable sky130_fd_sc_hd__buf_4

* predecode
xpre_low0 a0 a1 vss vss vdd vdd p_low0 sky130_fd_sc_hd__nor2_1
xpre_low1 a1 a0 vss vss vdd vdd p_low1 sky130_fd_sc_hd__and2b_1
xpre_low2 a0 a1 vss vss vdd vdd p_low2 sky130_fd_sc_hd__and2b_1
xpre_low3 a0 a1 vss vss vdd vdd p_low3 sky130_fd_sc_hd__and2_1
xpre_high0 a2 a3 vss vss vdd vdd p_high0 sky130_fd_sc_hd__nor2_1
xpre_high1 a3 a2 vss vss vdd vdd p_high1 sky130_fd_sc_hd__and2b_1
xpre_high2 a2 a3 vss vss vdd vdd p_high2 sky130_fd_sc_hd__and2b_1
xpre_high3 a2 a3 vss vss vdd vdd p_high3 sky130_fd_sc_hd__and2_1

* word-line drivers, drive 4 for a rise under 200 ps at ss
xdrive0 p_high0 p_low0 enable vss vss vdd vdd wl0 sky130_fd_sc_hd__and3_4
xdrive1 p_high0 p_low1 enable vss vss vdd vdd wl1 sky130_fd_sc_hd__and3_4
xdrive2 p_high0 p_low2 enable vss vss vdd vdd wl2 sky130_fd_sc_hd__and3_4
xdrive3 p_high0 p_low3 enable vss vss vdd vdd wl3 sky130_fd_sc_hd__and3_4
xdrive4 p_high1 p_low0 enable vss vss vdd vdd wl4 sky130_fd_sc_hd__and3_4
xdrive5 p_high1 p_low1 enable vss vss vdd vdd wl5 sky130_fd_sc_hd__and3_4
xdrive6 p_high1 p_low2 enable vss vss vdd vdd wl6 sky130_fd_sc_hd__and3_4
xdrive7 p_high1 p_low3 enable vss vss vdd vdd wl7 sky130_fd_sc_hd__and3_4
xdrive8 p_high2 p_low0 enable vss vss vdd vdd wl8 sky130_fd_sc_hd__and3_4
xdrive9 p_high2 p_low1 enable vss vss vdd vdd wl9 sky130_fd_sc_hd__and3_4
xdrive10 p_high2 p_low2 enable vss vss vdd vdd wl10 sky130_fd_sc_hd__and3_4
xdrive11 p_high2 p_low3 enable vss vss vdd vdd wl11 sky130_fd_sc_hd__and3_4
xdrive12 p_high3 p_low0 enable vss vss vdd vdd wl12 sky130_fd_sc_hd__and3_4
xdrive13 p_high3 p_low1 enable vss vss vdd vdd wl13 sky130_fd_sc_hd__and3_4
xdrive14 p_high3 p_low2 enable vss vss vdd vdd wl14 sky130_fd_sc_hd__and3_4
xdrive15 p_high3 p_low3 enable vss vss vdd vdd wl15 sky130_fd_sc_hd__and3_4
.ends decoder
