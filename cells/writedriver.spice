* halbit nmos write driver of one column pair
.subckt writedriver d db wen sel0 sel1 bl0 blb0 bl1 blb1 vss

* 1.0/0.15 stacks of three pull 20 fF below 0.1 vdd in about 0.3 ns at write_cold
xdata_bl0  bl0  db   n_bl0  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsel_bl0   n_bl0  sel0 n_wen0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xdata_blb0 blb0 d    n_blb0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsel_blb0  n_blb0 sel0 n_wen0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xwen0 n_wen0 wen vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 ad=0.54 as=0.54 pd=4.54 ps=4.54

xdata_bl1  bl1  db   n_bl1  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsel_bl1   n_bl1  sel1 n_wen1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xdata_blb1 blb1 d    n_blb1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsel_blb1  n_blb1 sel1 n_wen1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xwen1 n_wen1 wen vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends writedriver
