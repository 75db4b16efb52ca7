halbit storage-node decay after a discharge, as the periphery stands and with an active clear

* ngspice puts gmin across every junction, and the default 1e-12 S drains a node at 0.1 V with
* 100 fA, more than the cold leakage that sets the decay; the run is repeated at a tenth of it
.option gmin=1e-18

* millisecond steps make the trapezoidal rule ring on the bitlines by several mV, and gear with
* such steps runs the decay fast by 10 mV, so gear is used with a breakpoint grid of 20 points a
* decade that keeps each step under 12 % of the elapsed time
.option method=gear
vtime_grid time_grid 0 pwl(0 0
+ 4e-05 0m 4.49e-05 1m 5.04e-05 0m 5.65e-05 1m 6.34e-05 0m 7.11e-05 1m 7.98e-05 0m 8.95e-05 1m
+ 0.0001 0m 0.000113 1m 0.000126 0m 0.000142 1m 0.000159 0m 0.000179 1m 0.0002 0m 0.000225 1m
+ 0.000252 0m 0.000283 1m 0.000318 0m 0.000357 1m 0.0004 0m 0.000449 1m 0.000504 0m 0.000565 1m
+ 0.000634 0m 0.000711 1m 0.000798 0m 0.000895 1m 0.001 0m 0.00113 1m 0.00126 0m 0.00142 1m
+ 0.00159 0m 0.00179 1m 0.002 0m 0.00225 1m 0.00252 0m 0.00283 1m 0.00318 0m 0.00357 1m
+ 0.004 0m 0.00449 1m 0.00504 0m 0.00565 1m 0.00634 0m 0.00711 1m 0.00798 0m 0.00895 1m
+ 0.01 0m 0.0113 1m 0.0126 0m 0.0142 1m 0.0159 0m 0.0179 1m 0.02 0m 0.0225 1m
+ 0.0252 0m 0.0283 1m 0.0318 0m 0.0357 1m 0.04 0m 0.0449 1m 0.0504 0m 0.0565 1m
+ 0.0634 0m 0.0711 1m 0.0798 0m 0.0895 1m 0.1 0m 0.113 1m 0.126 0m 0.142 1m
+ 0.159 0m 0.179 1m 0.2 0m 0.225 1m 0.252 0m 0.283 1m 0.318 0m 0.357 1m
+ 0.4 0m 0.449 1m 0.504 0m 0.565 1m 0.634 0m 0.711 1m 0.798 0m 0.895 1m
+ 1 0m 1.13 1m 1.26 0m 1.42 1m 1.59 0m 1.79 1m 2 0m 2.25 1m
+ 2.52 0m 2.83 1m 3.18 0m 3.57 1m 4 0m)
rtime_grid time_grid 0 1meg

* supplies
vstress_supply vstress 0 pwl(0 0 1u {vstress})
vdd_supply vdd 0 pwl(0 0 1u 0 2u {vdd})

* sequencer outputs: safe, restore, writes, break, then one discharge held to the end
vdischarge_source discharge_source 0 pwl(0 0 1u 0 2u {vdd} 4u {vdd} 4.0001u 0 32u 0 32.0001u {vdd})
vop_source op_source 0 pwl(0 0 5u 0 5.0001u {vdd} 30u {vdd} 30.0001u 0)
rdischarge_source discharge_source discharge_on 1k
rop_source op_source op_on 1k
xheader vdd vstress vdda op_on 0 discharge_on 0 header

* the other 224 cells of the array as their share of its measured 1.5 pF
xarray_rest vdda 0 sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5

* row k is written with k mod 2
vdata data_source 0 pwl(0 0 20.5u 0 20.5001u {vdd} 21u {vdd} 21.0001u 0 21.5u 0 21.5001u {vdd} 22u {vdd} 22.0001u 0 22.5u 0 22.5001u {vdd} 23u {vdd} 23.0001u 0 23.5u 0 23.5001u {vdd} 24u {vdd} 24.0001u 0 24.5u 0 24.5001u {vdd} 25u {vdd} 25.0001u 0 25.5u 0 25.5001u {vdd} 26u {vdd} 26.0001u 0 26.5u 0 26.5001u {vdd} 27u {vdd} 27.0001u 0 27.5u 0 27.5001u {vdd})
rdata data_source data 1k
xdata_inverter data 0 0 vdd vdd data_b sky130_fd_sc_hd__inv_1
vrow0 row0_source 0 pwl(0 0 20.25u 0 20.2501u {vdd} 20.3u {vdd} 20.3001u 0)
vrow1 row1_source 0 pwl(0 0 20.75u 0 20.7501u {vdd} 20.8u {vdd} 20.8001u 0)
vrow2 row2_source 0 pwl(0 0 21.25u 0 21.2501u {vdd} 21.3u {vdd} 21.3001u 0)
vrow3 row3_source 0 pwl(0 0 21.75u 0 21.7501u {vdd} 21.8u {vdd} 21.8001u 0)
vrow4 row4_source 0 pwl(0 0 22.25u 0 22.2501u {vdd} 22.3u {vdd} 22.3001u 0)
vrow5 row5_source 0 pwl(0 0 22.75u 0 22.7501u {vdd} 22.8u {vdd} 22.8001u 0)
vrow6 row6_source 0 pwl(0 0 23.25u 0 23.2501u {vdd} 23.3u {vdd} 23.3001u 0)
vrow7 row7_source 0 pwl(0 0 23.75u 0 23.7501u {vdd} 23.8u {vdd} 23.8001u 0)
vrow8 row8_source 0 pwl(0 0 24.25u 0 24.2501u {vdd} 24.3u {vdd} 24.3001u 0)
vrow9 row9_source 0 pwl(0 0 24.75u 0 24.7501u {vdd} 24.8u {vdd} 24.8001u 0)
vrow10 row10_source 0 pwl(0 0 25.25u 0 25.2501u {vdd} 25.3u {vdd} 25.3001u 0)
vrow11 row11_source 0 pwl(0 0 25.75u 0 25.7501u {vdd} 25.8u {vdd} 25.8001u 0)
vrow12 row12_source 0 pwl(0 0 26.25u 0 26.2501u {vdd} 26.3u {vdd} 26.3001u 0)
vrow13 row13_source 0 pwl(0 0 26.75u 0 26.7501u {vdd} 26.8u {vdd} 26.8001u 0)
vrow14 row14_source 0 pwl(0 0 27.25u 0 27.2501u {vdd} 27.3u {vdd} 27.3001u 0)
vrow15 row15_source 0 pwl(0 0 27.75u 0 27.7501u {vdd} 27.8u {vdd} 27.8001u 0)
rrow0 row0_source row0 1k
rrow1 row1_source row1 1k
rrow2 row2_source row2 1k
rrow3 row3_source row3 1k
rrow4 row4_source row4 1k
rrow5 row5_source row5 1k
rrow6 row6_source row6 1k
rrow7 row7_source row7 1k
rrow8 row8_source row8 1k
rrow9 row9_source row9 1k
rrow10 row10_source row10 1k
rrow11 row11_source row11 1k
rrow12 row12_source row12 1k
rrow13 row13_source row13 1k
rrow14 row14_source row14 1k
rrow15 row15_source row15 1k

* passive column, bitlines at vdd through the precharge as the clock-gated control leaves them
vpassive_precharge passive_precharge_source 0 pwl(0 0 19.5u 0 19.5001u {vdd} 28.5u {vdd} 28.5001u 0)
rpassive_precharge passive_precharge_source pre_b_passive 1k
vpassive_enable passive_enable_source 0 pwl(0 {vdd} 19.6u {vdd} 19.6001u 0 28.4u 0 28.4001u {vdd})
rpassive_enable passive_enable_source te_b_passive 1k
xpassive_precharge bl_passive blb_passive bl_passive_spare blb_passive_spare pre_b_passive vdd vdd rbl_passive rblb_passive vdd precharge
xpassive_write_bl data te_b_passive 0 0 vdd vdd bl_passive sky130_fd_sc_hd__ebufn_2
xpassive_write_blb data_b te_b_passive 0 0 vdd vdd blb_passive sky130_fd_sc_hd__ebufn_2
xpassive_driver0 row0 0 0 vdd vdd wl_passive0 sky130_fd_sc_hd__buf_2
xpassive_driver1 row1 0 0 vdd vdd wl_passive1 sky130_fd_sc_hd__buf_2
xpassive_driver2 row2 0 0 vdd vdd wl_passive2 sky130_fd_sc_hd__buf_2
xpassive_driver3 row3 0 0 vdd vdd wl_passive3 sky130_fd_sc_hd__buf_2
xpassive_driver4 row4 0 0 vdd vdd wl_passive4 sky130_fd_sc_hd__buf_2
xpassive_driver5 row5 0 0 vdd vdd wl_passive5 sky130_fd_sc_hd__buf_2
xpassive_driver6 row6 0 0 vdd vdd wl_passive6 sky130_fd_sc_hd__buf_2
xpassive_driver7 row7 0 0 vdd vdd wl_passive7 sky130_fd_sc_hd__buf_2
xpassive_driver8 row8 0 0 vdd vdd wl_passive8 sky130_fd_sc_hd__buf_2
xpassive_driver9 row9 0 0 vdd vdd wl_passive9 sky130_fd_sc_hd__buf_2
xpassive_driver10 row10 0 0 vdd vdd wl_passive10 sky130_fd_sc_hd__buf_2
xpassive_driver11 row11 0 0 vdd vdd wl_passive11 sky130_fd_sc_hd__buf_2
xpassive_driver12 row12 0 0 vdd vdd wl_passive12 sky130_fd_sc_hd__buf_2
xpassive_driver13 row13 0 0 vdd vdd wl_passive13 sky130_fd_sc_hd__buf_2
xpassive_driver14 row14 0 0 vdd vdd wl_passive14 sky130_fd_sc_hd__buf_2
xpassive_driver15 row15 0 0 vdd vdd wl_passive15 sky130_fd_sc_hd__buf_2
xpassive0 bl_passive blb_passive wl_passive0 vdda 0 bitcell
xpassive1 bl_passive blb_passive wl_passive1 vdda 0 bitcell
xpassive2 bl_passive blb_passive wl_passive2 vdda 0 bitcell
xpassive3 bl_passive blb_passive wl_passive3 vdda 0 bitcell
xpassive4 bl_passive blb_passive wl_passive4 vdda 0 bitcell
xpassive5 bl_passive blb_passive wl_passive5 vdda 0 bitcell
xpassive6 bl_passive blb_passive wl_passive6 vdda 0 bitcell
xpassive7 bl_passive blb_passive wl_passive7 vdda 0 bitcell
xpassive8 bl_passive blb_passive wl_passive8 vdda 0 bitcell
xpassive9 bl_passive blb_passive wl_passive9 vdda 0 bitcell
xpassive10 bl_passive blb_passive wl_passive10 vdda 0 bitcell
xpassive11 bl_passive blb_passive wl_passive11 vdda 0 bitcell
xpassive12 bl_passive blb_passive wl_passive12 vdda 0 bitcell
xpassive13 bl_passive blb_passive wl_passive13 vdda 0 bitcell
xpassive14 bl_passive blb_passive wl_passive14 vdda 0 bitcell
xpassive15 bl_passive blb_passive wl_passive15 vdda 0 bitcell

* cleared column: from 1 us into the discharge, with the rail below 100 mV, until the second
* tester cycle ends, both bitlines are pulled to 0 and every word line is raised, so the access
* devices empty both storage nodes
vclear clear_source 0 pwl(0 0 33u 0 33.0001u {vdd} 52u {vdd} 52.0001u 0)
rclear clear_source clear 1k
vbitline_clear bitline_clear_source 0 pwl(0 0 32.5u 0 32.5001u {vdd})
rbitline_clear bitline_clear_source bitline_clear 1k
vcleared_precharge cleared_precharge_source 0 pwl(0 0 19.5u 0 19.5001u {vdd} 28.5u {vdd} 28.5001u 0 32.5u 0 32.5001u {vdd} 52.6u {vdd} 52.6001u 0)
rcleared_precharge cleared_precharge_source pre_b_cleared 1k
vcleared_enable cleared_enable_source 0 pwl(0 {vdd} 19.6u {vdd} 19.6001u 0 28.4u 0 28.4001u {vdd} 32.6u {vdd} 32.6001u 0 52.4u 0 52.4001u {vdd})
rcleared_enable cleared_enable_source te_b_cleared 1k
xcleared_data_bl data_b bitline_clear 0 0 vdd vdd bl_cleared_data sky130_fd_sc_hd__nor2_1
xcleared_data_blb data bitline_clear 0 0 vdd vdd blb_cleared_data sky130_fd_sc_hd__nor2_1
xcleared_precharge bl_cleared blb_cleared bl_cleared_spare blb_cleared_spare pre_b_cleared vdd vdd rbl_cleared rblb_cleared vdd precharge
xcleared_write_bl bl_cleared_data te_b_cleared 0 0 vdd vdd bl_cleared sky130_fd_sc_hd__ebufn_2
xcleared_write_blb blb_cleared_data te_b_cleared 0 0 vdd vdd blb_cleared sky130_fd_sc_hd__ebufn_2
xcleared_driver0 row0 clear 0 0 vdd vdd wl_cleared0 sky130_fd_sc_hd__or2_2
xcleared_driver1 row1 clear 0 0 vdd vdd wl_cleared1 sky130_fd_sc_hd__or2_2
xcleared_driver2 row2 clear 0 0 vdd vdd wl_cleared2 sky130_fd_sc_hd__or2_2
xcleared_driver3 row3 clear 0 0 vdd vdd wl_cleared3 sky130_fd_sc_hd__or2_2
xcleared_driver4 row4 clear 0 0 vdd vdd wl_cleared4 sky130_fd_sc_hd__or2_2
xcleared_driver5 row5 clear 0 0 vdd vdd wl_cleared5 sky130_fd_sc_hd__or2_2
xcleared_driver6 row6 clear 0 0 vdd vdd wl_cleared6 sky130_fd_sc_hd__or2_2
xcleared_driver7 row7 clear 0 0 vdd vdd wl_cleared7 sky130_fd_sc_hd__or2_2
xcleared_driver8 row8 clear 0 0 vdd vdd wl_cleared8 sky130_fd_sc_hd__or2_2
xcleared_driver9 row9 clear 0 0 vdd vdd wl_cleared9 sky130_fd_sc_hd__or2_2
xcleared_driver10 row10 clear 0 0 vdd vdd wl_cleared10 sky130_fd_sc_hd__or2_2
xcleared_driver11 row11 clear 0 0 vdd vdd wl_cleared11 sky130_fd_sc_hd__or2_2
xcleared_driver12 row12 clear 0 0 vdd vdd wl_cleared12 sky130_fd_sc_hd__or2_2
xcleared_driver13 row13 clear 0 0 vdd vdd wl_cleared13 sky130_fd_sc_hd__or2_2
xcleared_driver14 row14 clear 0 0 vdd vdd wl_cleared14 sky130_fd_sc_hd__or2_2
xcleared_driver15 row15 clear 0 0 vdd vdd wl_cleared15 sky130_fd_sc_hd__or2_2
xcleared0 bl_cleared blb_cleared wl_cleared0 vdda 0 bitcell
xcleared1 bl_cleared blb_cleared wl_cleared1 vdda 0 bitcell
xcleared2 bl_cleared blb_cleared wl_cleared2 vdda 0 bitcell
xcleared3 bl_cleared blb_cleared wl_cleared3 vdda 0 bitcell
xcleared4 bl_cleared blb_cleared wl_cleared4 vdda 0 bitcell
xcleared5 bl_cleared blb_cleared wl_cleared5 vdda 0 bitcell
xcleared6 bl_cleared blb_cleared wl_cleared6 vdda 0 bitcell
xcleared7 bl_cleared blb_cleared wl_cleared7 vdda 0 bitcell
xcleared8 bl_cleared blb_cleared wl_cleared8 vdda 0 bitcell
xcleared9 bl_cleared blb_cleared wl_cleared9 vdda 0 bitcell
xcleared10 bl_cleared blb_cleared wl_cleared10 vdda 0 bitcell
xcleared11 bl_cleared blb_cleared wl_cleared11 vdda 0 bitcell
xcleared12 bl_cleared blb_cleared wl_cleared12 vdda 0 bitcell
xcleared13 bl_cleared blb_cleared wl_cleared13 vdda 0 bitcell
xcleared14 bl_cleared blb_cleared wl_cleared14 vdda 0 bitcell
xcleared15 bl_cleared blb_cleared wl_cleared15 vdda 0 bitcell

.control
save v(vdda)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xpassive{$row}.q) v(xpassive{$row}.qb) v(xcleared{$row}.q) v(xcleared{$row}.qb)
end
set sensitivity_runs = ( 1e-18 1e-19 )
set decay_results = ( )
foreach gmin_value $sensitivity_runs
  option gmin=$gmin_value
  tran 10n 4 0 10m

* highest node and largest node difference of each column
  let highest_passive = -1 + 0*v(vdda)
  let difference_passive = 0*v(vdda)
  let highest_cleared = -1 + 0*v(vdda)
  let difference_cleared = 0*v(vdda)
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let node = v(xpassive{$row}.q)
    let node_b = v(xpassive{$row}.qb)
    let highest_passive = (highest_passive + node + abs(highest_passive - node))/2
    let highest_passive = (highest_passive + node_b + abs(highest_passive - node_b))/2
    let split = abs(node - node_b)
    let difference_passive = (difference_passive + split + abs(difference_passive - split))/2
    let node = v(xcleared{$row}.q)
    let node_b = v(xcleared{$row}.qb)
    let highest_cleared = (highest_cleared + node + abs(highest_cleared - node))/2
    let highest_cleared = (highest_cleared + node_b + abs(highest_cleared - node_b))/2
    let split = abs(node - node_b)
    let difference_cleared = (difference_cleared + split + abs(difference_cleared - split))/2
  end

* a node difference of 5 mV is an eighth of the 40 mV lobe difference that qualifies a cell
* for the power-up row, so the next ramp is decided by the cell and not by its old data
  meas tran passive_below when highest_passive=0.1 fall=last
  meas tran passive_equal when difference_passive=0.005 fall=last
  let decay_s = (passive_below + passive_equal + abs(passive_below - passive_equal))/2 - 32e-6
  set decay_results = ( $decay_results $&decay_s )
end

* the figures come from the run at gmin 1e-19, the first run is its check
let first_decay_s = $decay_results[1]
let gmin_sensitivity_pct = 100*abs(decay_s - first_decay_s)/decay_s
print gmin_sensitivity_pct

* passive decay and the legal count at a 100 kHz tester clock
let decay_ms = decay_s*1e3
let node_below_ms = (passive_below - 32e-6)*1e3
meas tran difference_at_100mv find difference_passive at=$&passive_below
let difference_at_100mv_mv = difference_at_100mv*1e3
let discharge_log2 = ceil(ln(decay_s/10e-6)/ln(2))
let legal_time = 32e-6 + 10e-6*2^discharge_log2
meas tran difference_at_legal find difference_passive at=$&legal_time
meas tran highest_at_legal find highest_passive at=$&legal_time
let node_difference_mv = difference_at_legal*1e3
let node_highest_mv = highest_at_legal*1e3
print decay_ms node_below_ms difference_at_100mv_mv discharge_log2 node_difference_mv node_highest_mv

* cleared column at the next ramp, two cycles of discharge and two of gap
meas tran cleared_below when highest_cleared=0.1 fall=last
meas tran cleared_equal when difference_cleared=0.005 fall=last
let clear_decay_us = ((cleared_below + cleared_equal + abs(cleared_below - cleared_equal))/2 - 32e-6)*1e6
meas tran cleared_difference find difference_cleared at=72u
meas tran cleared_highest find highest_cleared at=72u
let clear_node_difference_mv = cleared_difference*1e3
let clear_node_highest_mv = cleared_highest*1e3
print clear_decay_us clear_node_difference_mv clear_node_highest_mv
.endc
.end
