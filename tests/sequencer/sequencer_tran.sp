* sequencer gate netlist, reset recovery and one stress run at the smallest legal counts, 10 MHz
* The test runs a copy with the kit path of PDK_ROOT, beside a corner.spice that holds the
* kit's model header for one corner, its .temp and the supply parameter.
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/sequencer/sequencer.spice

* With the default integration and truncation settings ngspice crosses a
* flop's transition in one or two steps, and the state and counts come out
* wrong at ss and ff. Gear with trtol=1 and a 10 ns step limit resolves them.
* Halving the limit to 5 ns at write_cold moves no output edge by more than
* 1 ps, 0.2 % of its delay from the clock edge.
.options klu method=gear trtol=1 reltol=1e-3

* supplies
* The clock buffer and the output loads sit on their own rail, so i(vdd) is
* the sequencer alone.
vdd vdd 0 {supply}
vbench vbench 0 {supply}
vss vss 0 0

* clock through an hd buffer, rising at 50 ns + k x 100 ns
* Every edge is a corner of its own in a PWL source. A pulse source
* occasionally lost the breakpoint at the end of a rise, so ngspice crossed
* the buffer's output edge in one step.
vclock clock_source 0 pwl(
+ 0 0 50n 0 50.1n {supply} 100n {supply} 100.1n 0 150n 0 150.1n {supply} 200n {supply}
+ 200.1n 0 250n 0 250.1n {supply} 300n {supply} 300.1n 0 350n 0 350.1n {supply} 400n {supply}
+ 400.1n 0 450n 0 450.1n {supply} 500n {supply} 500.1n 0 550n 0 550.1n {supply} 600n {supply}
+ 600.1n 0 650n 0 650.1n {supply} 700n {supply} 700.1n 0 750n 0 750.1n {supply} 800n {supply}
+ 800.1n 0 850n 0 850.1n {supply} 900n {supply} 900.1n 0 950n 0 950.1n {supply} 1000n {supply}
+ 1000.1n 0 1050n 0 1050.1n {supply} 1100n {supply} 1100.1n 0 1150n 0 1150.1n {supply} 1200n {supply}
+ 1200.1n 0 1250n 0 1250.1n {supply} 1300n {supply} 1300.1n 0 1350n 0 1350.1n {supply} 1400n {supply}
+ 1400.1n 0 1450n 0 1450.1n {supply} 1500n {supply} 1500.1n 0 1550n 0 1550.1n {supply} 1600n {supply}
+ 1600.1n 0 1650n 0 1650.1n {supply} 1700n {supply} 1700.1n 0 1750n 0 1750.1n {supply} 1800n {supply}
+ 1800.1n 0 1850n 0 1850.1n {supply} 1900n {supply} 1900.1n 0 1950n 0 1950.1n {supply} 2000n {supply}
+ 2000.1n 0 2050n 0 2050.1n {supply} 2100n {supply} 2100.1n 0 2150n 0 2150.1n {supply} 2200n {supply}
+ 2200.1n 0 2250n 0 2250.1n {supply} 2300n {supply} 2300.1n 0 2350n 0 2350.1n {supply} 2400n {supply}
+ 2400.1n 0 2450n 0 2450.1n {supply} 2500n {supply} 2500.1n 0 2550n 0 2550.1n {supply} 2600n {supply}
+ 2600.1n 0 2650n 0 2650.1n {supply} 2700n {supply} 2700.1n 0 2750n 0 2750.1n {supply} 2800n {supply}
+ 2800.1n 0 2850n 0 2850.1n {supply} 2900n {supply} 2900.1n 0 2950n 0 2950.1n {supply} 3000n {supply}
+ 3000.1n 0 3050n 0 3050.1n {supply} 3100n {supply} 3100.1n 0 3150n 0 3150.1n {supply} 3200n {supply}
+ 3200.1n 0 3250n 0 3250.1n {supply} 3300n {supply} 3300.1n 0 3350n 0 3350.1n {supply} 3400n {supply}
+ 3400.1n 0 3450n 0 3450.1n {supply} 3500n {supply} 3500.1n 0 3550n 0 3550.1n {supply} 3600n {supply})
xclock_buffer clock_source vss vss vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* pins, moved on the falling clock edge through 1 kohm
* stress_en rises in the first cycle of normal mode and falls four cycles after stress_done.
vreset reset_source 0 pwl(0 0 100n 0 100.1n {supply})
rreset reset_source rst_n 1k
venable enable_source 0 pwl(0 0 800n 0 800.1n {supply} 3200n {supply} 3200.1n 0)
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

.tran 1n 3.6u 0 10n

* supply current, clock-gated idle with stress_en held high, and running
* The idle window opens one cycle after the last gated pulse has fallen.
.meas tran idle_current avg i(vdd) from=3000n to=3200n
.meas tran run_current avg i(vdd) from=1000n to=2000n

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
