* sequencer gate netlist, reset recovery and one short stress run at tt, 10 MHz
* The test writes a copy with the kit path of PDK_ROOT in place of /opt/pdk.
* Parsing the kit takes minutes unless the .spiceinit of the working directory
* sets ngbehavior=hsa and skywaterpdk. sequencer_tran.txt is written there.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/sequencer/sequencer.spice

.param supply=1.8
.temp 27

* With the default integration and truncation settings ngspice crosses a
* flop's transition in one or two steps, and the state and counts come out
* wrong at ss and ff. Gear with trtol=1 and a 10 ns step limit resolves them.
.options klu method=gear trtol=1

* supplies
* The clock buffer and the output loads sit on their own rail, so i(vdd) is
* the sequencer alone.
vdd vdd 0 {supply}
vbench vbench 0 {supply}
vss vss 0 0

* clock through an hd buffer, rising at 50 ns + k x 100 ns
vclock clock_source 0 pulse(0 {supply} 50n 100p 100p 49.9n 100n)
xclock_buffer clock_source vss vss vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* pins, moved on the falling clock edge through 1 kohm
vreset reset_source 0 pwl(0 0 200n 0 200.1n {supply})
rreset reset_source rst_n 1k
venable enable_source 0 pwl(0 0 1000n 0 1000.1n {supply} 4600n {supply} 4600.1n 0)
renable enable_source stress_en 1k

* repowers 1, interval_log2 2, discharge_log2 1
xsequencer clk rst_n stress_en
+ vdd vss vss vss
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

.tran 1n 5u 0 10n

* supply current, clock-gated idle with stress_en held high, and running
.meas tran idle_current avg i(vdd) from=4200n to=4600n
.meas tran run_current avg i(vdd) from=2000n to=3000n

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
