* halbit nmos write driver of one column pair
.subckt writedriver d db wen sel0 sel1 bl0 blb0 bl1 blb1 vss

* enable next to the bitline
* Lower in the stack, the enable device left a node that the falling wen pulled below ground,
* and a read that raised sel and one data gate shared it with the high bitline before the word
* line rose.
xwen_bl0   bl0    wen  n_bl0  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xdata_bl0  n_bl0  db   n_sel0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xwen_blb0  blb0   wen  n_blb0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xdata_blb0 n_blb0 d    n_sel0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsel0 n_sel0 sel0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 ad=0.54 as=0.54 pd=4.54 ps=4.54

xwen_bl1   bl1    wen  n_bl1  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xdata_bl1  n_bl1  db   n_sel1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xwen_blb1  blb1   wen  n_blb1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xdata_blb1 n_blb1 d    n_sel1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsel1 n_sel1 sel1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends writedriver
