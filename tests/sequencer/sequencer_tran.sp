* sequencer gate netlist, reset recovery and one stress run at the smallest legal counts, 20 MHz
* The test runs a copy with the kit path of PDK_ROOT, beside a corner.spice that holds the
* kit's model header for one corner, its .temp and the supply parameter.
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/sequencer/sequencer.spice

* With the default integration and truncation settings ngspice crosses a
* flop's transition in one or two steps, and the state and counts come out
* wrong at ss and ff. Gear with trtol=1 and a 10 ns step limit resolves them.
* Halving the limit to 5 ns at write_cold moves no output edge by more than
* 1.6 ps, 0.3 % of its delay from the clock edge. Device bypass saves about a
* quarter of the run time and moves no output edge by more than 0.3 ps there.
.options klu method=gear trtol=1 reltol=1e-3 bypass=1

* supplies
* The clock buffer and the output loads sit on their own rail, so i(vdd) is
* the sequencer alone.
vdd vdd 0 {supply}
vbench vbench 0 {supply}
vss vss 0 0

* clock through an hd buffer, rising at 25 ns + k x 50 ns
* Every edge is a corner of its own in a PWL source. A pulse source
* occasionally lost the breakpoint at the end of a rise, so ngspice crossed
* the buffer's output edge in one step. Edges are 0.1 ns: a 1 ns edge holds
* the buffer's input stage between the rails and costs about a sixth more
* Newton iterations.
vclock clock_source 0 pwl(
+ 0 0 25n 0 25.1n {supply} 50n {supply} 50.1n 0 75n 0 75.1n {supply} 100n {supply} 100.1n 0
+ 125n 0 125.1n {supply} 150n {supply} 150.1n 0 175n 0 175.1n {supply} 200n {supply} 200.1n 0
+ 225n 0 225.1n {supply} 250n {supply} 250.1n 0 275n 0 275.1n {supply} 300n {supply} 300.1n 0
+ 325n 0 325.1n {supply} 350n {supply} 350.1n 0 375n 0 375.1n {supply} 400n {supply} 400.1n 0
+ 425n 0 425.1n {supply} 450n {supply} 450.1n 0 475n 0 475.1n {supply} 500n {supply} 500.1n 0
+ 525n 0 525.1n {supply} 550n {supply} 550.1n 0 575n 0 575.1n {supply} 600n {supply} 600.1n 0
+ 625n 0 625.1n {supply} 650n {supply} 650.1n 0 675n 0 675.1n {supply} 700n {supply} 700.1n 0
+ 725n 0 725.1n {supply} 750n {supply} 750.1n 0 775n 0 775.1n {supply} 800n {supply} 800.1n 0
+ 825n 0 825.1n {supply} 850n {supply} 850.1n 0 875n 0 875.1n {supply} 900n {supply} 900.1n 0
+ 925n 0 925.1n {supply} 950n {supply} 950.1n 0 975n 0 975.1n {supply} 1000n {supply} 1000.1n 0
+ 1025n 0 1025.1n {supply} 1050n {supply} 1050.1n 0 1075n 0 1075.1n {supply} 1100n {supply}
+ 1100.1n 0 1125n 0 1125.1n {supply} 1150n {supply} 1150.1n 0 1175n 0 1175.1n {supply}
+ 1200n {supply} 1200.1n 0 1225n 0 1225.1n {supply} 1250n {supply} 1250.1n 0 1275n 0
+ 1275.1n {supply} 1300n {supply} 1300.1n 0 1325n 0 1325.1n {supply} 1350n {supply} 1350.1n 0
+ 1375n 0 1375.1n {supply} 1400n {supply} 1400.1n 0 1425n 0 1425.1n {supply} 1450n {supply}
+ 1450.1n 0 1475n 0 1475.1n {supply} 1500n {supply} 1500.1n 0 1525n 0 1525.1n {supply}
+ 1550n {supply} 1550.1n 0 1575n 0 1575.1n {supply} 1600n {supply} 1600.1n 0 1625n 0
+ 1625.1n {supply} 1650n {supply} 1650.1n 0 1675n 0 1675.1n {supply} 1700n {supply} 1700.1n 0
+ 1725n 0 1725.1n {supply} 1750n {supply} 1750.1n 0 1775n 0 1775.1n {supply} 1800n {supply})
xclock_buffer clock_source vss vss vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* pins, moved on the falling clock edge through 1 kohm
* stress_en rises in the first cycle of normal mode and falls four cycles after stress_done.
vreset reset_source 0 pwl(0 0 50n 0 50.1n {supply})
rreset reset_source rst_n 1k
venable enable_source 0 pwl(0 0 400n 0 400.1n {supply} 1600n {supply} 1600.1n 0)
renable enable_source stress_en 1k

* repowers 0, interval_log2 2, discharge_log2 1
xsequencer clk rst_n stress_en
+ vss vss vss vss
+ vss vdd vss vss vss
+ vdd vss vss vss vss
+ op_on stress_on discharge_on wl_off stress_busy stress_done ctl_clk_en bl_hold
+ vdd vss sequencer

* one hd input on every output
xload_op op_on vss vss vbench vbench load_op sky130_fd_sc_hd__inv_1
xload_stress stress_on vss vss vbench vbench load_stress sky130_fd_sc_hd__inv_1
xload_discharge discharge_on vss vss vbench vbench load_discharge sky130_fd_sc_hd__inv_1
xload_wl wl_off vss vss vbench vbench load_wl sky130_fd_sc_hd__inv_1
xload_busy stress_busy vss vss vbench vbench load_busy sky130_fd_sc_hd__inv_1
xload_done stress_done vss vss vbench vbench load_done sky130_fd_sc_hd__inv_1
xload_ctl ctl_clk_en vss vss vbench vbench load_ctl sky130_fd_sc_hd__inv_1
xload_hold bl_hold vss vss vbench vbench load_hold sky130_fd_sc_hd__inv_1

.tran 1n 1.8u 0 10n

* supply current, clock-gated idle with stress_en held high, and running
* The idle window opens one cycle after the last gated pulse has fallen.
.meas tran idle_current avg i(vdd) from=1500n to=1600n
.meas tran run_current avg i(vdd) from=500n to=1000n

.control
set num_threads=1
save clk rst_n stress_en op_on stress_on discharge_on wl_off stress_busy stress_done ctl_clk_en bl_hold vdd#branch
run
set wr_singlescale
set wr_vecnames
wrdata sequencer_tran.txt v(clk) v(rst_n) v(stress_en) v(op_on) v(stress_on) v(discharge_on) v(wl_off) v(stress_busy) v(stress_done) v(ctl_clk_en) v(bl_hold)
quit
.endc

.end
