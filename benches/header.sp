halbit header bench: power sequence, operating and stress ramps, discharges

* supplies, vstress first
vstress_supply vstress 0 pwl(0 0 5u {vstress})
vdd_supply vdd 0 pwl(0 0 20u 0 25u {vdd})
vdd_sense vdd vdd_pin 0

* sequencer outputs: safe, gap, restore, break, discharge, gap, stress, break, discharge, gap, restore
vdischarge_source discharge_source 0 pwl(0 0 20u 0 25u {vdd} 35u {vdd} 35.0001u 0 69u 0 69.0001u {vdd} 71u {vdd} 71.0001u 0 105u 0 105.0001u {vdd} 107u {vdd} 107.0001u 0)
vop_source op_source 0 pwl(0 0 37u 0 37.0001u {vdd} 67u {vdd} 67.0001u 0 109u 0 109.0001u {vdd})
vstress_source stress_source 0 pwl(0 0 73u 0 73.0001u {vdd} 103u {vdd} 103.0001u 0)
rdischarge_source discharge_source discharge_on 1k
rop_source op_source op_on 1k
rstress_source stress_source stress_on 1k

* array read current, at the whole macro's 100 uA supply limit
iread vdda 0 pwl(0 0 60u 0 60.001u 100u 65u 100u 65.001u 0)

xheader vdd_pin vstress vdda op_on stress_on discharge_on 0 header

* array load: one real column, the other 240 cells as their measured 1.4 pF
xcell0  vdd vdd 0 vdda 0 bitcell
xcell1  vdd vdd 0 vdda 0 bitcell
xcell2  vdd vdd 0 vdda 0 bitcell
xcell3  vdd vdd 0 vdda 0 bitcell
xcell4  vdd vdd 0 vdda 0 bitcell
xcell5  vdd vdd 0 vdda 0 bitcell
xcell6  vdd vdd 0 vdda 0 bitcell
xcell7  vdd vdd 0 vdda 0 bitcell
xcell8  vdd vdd 0 vdda 0 bitcell
xcell9  vdd vdd 0 vdda 0 bitcell
xcell10 vdd vdd 0 vdda 0 bitcell
xcell11 vdd vdd 0 vdda 0 bitcell
xcell12 vdd vdd 0 vdda 0 bitcell
xcell13 vdd vdd 0 vdda 0 bitcell
xcell14 vdd vdd 0 vdda 0 bitcell
xcell15 vdd vdd 0 vdda 0 bitcell
xarray_rest vdda 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26

.control
save v(vdda) v(vdd) v(vstress) vdd_sense#branch
tran 10n 139u
let supply = v(vdd)[length(v(vdd))-1]
let stress_supply = v(vstress)[length(v(vstress))-1]

* ramp timing, 10 to 90 %
let op_low = 0.1*supply
let op_high = 0.9*supply
let stress_low = 0.1*stress_supply
let stress_high = 0.9*stress_supply
meas tran op_start when v(vdda)=$&op_low rise=1 from=37u
meas tran op_end when v(vdda)=$&op_high rise=1 from=37u
meas tran stress_start when v(vdda)=$&stress_low rise=1 from=73u
meas tran stress_end when v(vdda)=$&stress_high rise=1 from=73u
let op_ramp_v_per_us = 0.8*supply/(op_end-op_start)*1e-6
let stress_ramp_v_per_us = 0.8*stress_supply/(stress_end-stress_start)*1e-6
print op_ramp_v_per_us stress_ramp_v_per_us

* power sequence, until vdd reaches 0.81 V, half its lowest level
let logic_time = 20e-6+5e-6*0.81/supply
meas tran vdd_pin_lowest_current min i(vdd_sense) from=0 to=$&logic_time
meas tran vdda_vdd_low_highest max v(vdda) from=0 to=$&logic_time
let backdrive_ua = -vdd_pin_lowest_current*1e6
let vdda_vdd_low_mv = vdda_vdd_low_highest*1e3
print backdrive_ua vdda_vdd_low_mv

* rail, the discharge timed from the discharge_on edge with the rail at vstress
meas tran vdda_lowest min v(vdda)
meas tran discharge_end when v(vdda)=0.1 fall=1 from=105u
meas tran vdda_read find v(vdda) at=64.9u
let vdda_lowest_mv = vdda_lowest*1e3
let discharge_ns = (discharge_end-105e-6)*1e9
let op_drop_mv = (supply-vdda_read)*1e3
print vdda_lowest_mv discharge_ns op_drop_mv

* levels at the end of each phase
meas tran vdda_safe_v find v(vdda) at=34.9u
meas tran vdda_restore_v find v(vdda) at=66.9u
meas tran vdda_break_v find v(vdda) at=68.9u
meas tran vdda_discharge_v find v(vdda) at=70.9u
meas tran vdda_gap_v find v(vdda) at=72.9u
meas tran vdda_stress_v find v(vdda) at=102.9u
meas tran vdda_stress_break_v find v(vdda) at=104.9u
meas tran vdda_stress_discharge_v find v(vdda) at=106.9u
meas tran vdda_stress_gap_v find v(vdda) at=108.9u
meas tran vdda_end_v find v(vdda) at=138.9u

* steepest rise over any 50 ns window of a 10 ns resampling, so that neither a single short
* time step nor a kick between output points can set or hide the figure
linearize v(vdda)
let points = length(v(vdda))
let rise = v(vdda)[5,points-1] - v(vdda)[0,points-6]
let ramp_v_per_us = vecmax(rise)/50e-9*1e-6
print ramp_v_per_us
.endc
.end
