* halbit precharge, equalize and 2:1 read mux of one column pair
.subckt precharge bl0 blb0 bl1 blb1 pre_b sel0_b sel1_b rbl rblb vdd

* precharge, 0.84/0.15 restores 20 fF from 0 V to within 10 mV of vdd in under 2 ns at ss
xpre_bl0  bl0  pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xpre_blb0 blb0 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xpre_bl1  bl1  pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xpre_blb1 blb1 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22

* equalize, half width, it only shares charge
xeq0 bl0 pre_b blb0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xeq1 bl1 pre_b blb1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* read mux, pmos passes a split near vdd with no threshold loss
xmux_bl0  bl0  sel0_b rbl  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xmux_blb0 blb0 sel0_b rblb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xmux_bl1  bl1  sel1_b rbl  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xmux_blb1 blb1 sel1_b rblb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
.ends precharge
