* halbit 6T bitcell
.subckt bitcell bl blb wl vdda vss

* pull-up pair, minimum so that pFET mismatch dominates the hold lobes
xpullup_q  q  qb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xpullup_qb qb q  vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* pull-down pair, long and wide to cut nFET mismatch
xpulldown_q  q  qb vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xpulldown_qb qb q  vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54

* access pair
xaccess_q  bl  wl q  vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.5 ad=0.135 as=0.135 pd=1.54 ps=1.54
xaccess_qb blb wl qb vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.5 ad=0.135 as=0.135 pd=1.54 ps=1.54
.ends bitcell
