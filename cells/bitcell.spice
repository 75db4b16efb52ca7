* halbit 6T bitcell
.subckt bitcell bl blb wl vdda vss

* pull-up pair, minimum so that pFET mismatch dominates the hold lobes
xpullup_q  q  qb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xpullup_qb qb q  vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* pull-down pair, 1.4/0.35 for 7 mV of sigma, so pFETs carry over 60% of the hold-lobe variance
xpulldown_q  q  qb vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=1.4 ad=0.378 as=0.378 pd=3.34 ps=3.34
xpulldown_qb qb q  vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=1.4 ad=0.378 as=0.378 pd=3.34 ps=3.34

* access pair
xaccess_q  bl  wl q  vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.5 ad=0.135 as=0.135 pd=1.54 ps=1.54
xaccess_qb blb wl qb vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.5 ad=0.135 as=0.135 pd=1.54 ps=1.54
.ends bitcell
