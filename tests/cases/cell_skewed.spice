* test cell, deliberately unequal halves and split lines
.subckt testcell bl blb wl vdda vss
xpullup_q q qb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15
+ w=0.42 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xpullup_qb qb q vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22 ; wider
xpulldown_q q qb vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xpulldown_qb qb q vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xaccess_q bl wl q vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.5 ad=0.135 as=0.135 pd=1.54 ps=1.54
xaccess_qb blb wl qb vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.5 ad=0.135 as=0.135 pd=1.54 ps=1.54
.ends testcell

.subckt bridged bl blb wl vdda vss
xpullup_q q qb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
xshort q vss qb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends bridged

.subckt unfinished a b
xone a b sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
