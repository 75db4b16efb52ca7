* halbit latch sense amplifier with pmos isolation
.subckt senseamp rbl rblb sae out outb vdd vss

* isolation, on while sae is low so the latch nodes track the bitlines
xiso   rbl  sae out  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xisob  rblb sae outb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2268 as=0.2268 pd=2.22 ps=2.22

* latch nfet pair, 2.0/0.5 for about 6 mV of pair offset sigma
xlatch_n  out  outb tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=2.0 ad=0.54 as=0.54 pd=4.54 ps=4.54
xlatch_nb outb out  tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=2.0 ad=0.54 as=0.54 pd=4.54 ps=4.54

* latch pfet pair, off until a node falls, so it adds little offset
xlatch_p  out  outb vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54
xlatch_pb outb out  vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=1.0 ad=0.27 as=0.27 pd=2.54 ps=2.54

* tail
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends senseamp
