* halbit array header
.subckt header vdd vstress vdda op_on stress_on discharge_on vss

* input complements, 1/0.5 and 2/0.5 load each input with about 4 fF
xop_inv_p        op_on_b        op_on        vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xop_inv_n        op_on_b        op_on        vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xstress_inv_p    stress_on_b    stress_on    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xstress_inv_n    stress_on_b    stress_on    vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xdischarge_inv_p discharge_on_b discharge_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xdischarge_inv_n discharge_on_b discharge_on vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16

* vdd-low detector
* the 0.42/8 pull-up passes under 10 nA with vdd at 1.62 V under a 2.625 V vstress, and the
* 1/0.5 pull-down wins from vdd = 0.56 V (read_hot) to 0.99 V (write_cold)
xdetect_p vdd_low_n vdd vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=8 w=0.42 ad=0.2436 as=0.2436 pd=2 ps=2
xdetect_n vdd_low_n vdd vss     vss     sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xdetect_inv1_p vdd_low_b vdd_low_n vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xdetect_inv1_n vdd_low_b vdd_low_n vss     vss     sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xdetect_inv2_p vdd_low   vdd_low_b vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xdetect_inv2_n vdd_low   vdd_low_b vss     vss     sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16

* level shifters, forced off while vdd is low
xop_shift        op_on        op_on_b        op_level        op_level_b        vdd_low vstress vss header_shifter
xstress_shift    stress_on    stress_on_b    stress_level    stress_level_b    vdd_low vstress vss header_shifter
xdischarge_shift discharge_on discharge_on_b discharge_level discharge_level_b vdd_low vstress vss header_shifter

* enables at vstress, each inverter loads one side of a shifter
xop_en_p          op_en          op_level_b        vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xop_en_n          op_en          op_level_b        vss     vss     sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xop_en_b_p        op_en_b        op_level          vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xop_en_b_n        op_en_b        op_level          vss     vss     sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xstress_en_p      stress_en      stress_level_b    vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xstress_en_n      stress_en      stress_level_b    vss     vss     sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xstress_en_b_p    stress_en_b    stress_level      vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xstress_en_b_n    stress_en_b    stress_level      vss     vss     sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xdischarge_en_p   discharge_en   discharge_level_b vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xdischarge_en_n   discharge_en   discharge_level_b vss     vss     sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xdischarge_en_b_p discharge_en_b discharge_level   vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xdischarge_en_b_n discharge_en_b discharge_level   vss     vss     sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16

* operating switch, 16 x 40/0.5
* 30 kohm um at ss, -40 C, 1.62 V with the well 0.755 V above the source, so 47 ohm and
* 4.7 mV at 100 uA, the whole macro's supply current limit
xop_switch0  vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch1  vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch2  vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch3  vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch4  vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch5  vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch6  vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch7  vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch8  vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch9  vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch10 vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch11 vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch12 vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch13 vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch14 vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
xop_switch15 vdda op_gate vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16

* operating slew control
* the gate plateau sits 0.8 to 1.2 V below vdd, and 1 Mohm (0.35 x 1000) into 2 pF of miller
* capacitance gives 0.16 V/us at ss, 0.36 at tt and 0.64 at ff
xop_resistor   op_en_b op_gate vss sky130_fd_pr__res_high_po w=0.35 l=1000
xop_miller_cap op_miller vdda sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* the diode carries the 0.7 uA miller current at 1.4 times the switch's current density during a
* ramp (8 uA in 640 um), so the capacitor takes over as the switch starts to conduct; it blocks at
* turn-off, so the gate's rise never couples through the capacitor
xop_miller_diode op_miller op_gate op_gate vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 ad=23.2 as=23.2 pd=81.16 ps=81.16
* 1 pF to vstress slows the gate's last approach to its plateau to about the ramp rate, and holds
* the gate up while vstress comes up
xop_gate_cap op_gate vstress sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 0.42/1 pulls the gate off in about 100 ns, only the switch's own 0.13 pF gate-drain overlap couples
xop_off op_gate op_en vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.2436 as=0.2436 pd=2 ps=2

* operating miller reset
* the capacitor's free plate goes back to vdd only while the rail is held by the discharge or by
* the stress switch, because a reset on a floating rail would kick it
xop_reset           op_reset  op_en          vdd vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xop_reset_discharge op_miller discharge_en_b op_reset vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xop_reset_stress    op_miller stress_en_b    op_reset vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16

* stress switch, 50/0.5
* 130 to 233 ohm over the corners, and the stress load is leakage, 2.8 uA at ff, 100 C
xstress_switch vdda stress_gate vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=50 ad=29 as=29 pd=101.16 ps=101.16

* stress slew control
* the gate plateau sits 0.8 to 1.1 V below vstress, and 1 Mohm into 3.5 pF gives 0.29 to 0.61 V/us
xstress_resistor   stress_en_b stress_gate vss sky130_fd_pr__res_high_po w=0.35 l=1000
xstress_miller_cap stress_miller vdda sky130_fd_pr__cap_mim_m3_1 w=42 l=42
* 1.5 uA of miller current in 10 um against 10 uA in the 50 um switch
xstress_miller_diode stress_miller stress_gate stress_gate vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=5.8 as=5.8 pd=21.16 ps=21.16
xstress_gate_cap stress_gate vstress sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xstress_off stress_gate stress_en vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.2436 as=0.2436 pd=2 ps=2

* stress miller reset
xstress_reset           stress_reset  stress_en      vstress      vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xstress_reset_discharge stress_miller discharge_en_b stress_reset vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xstress_reset_op        stress_miller op_en_b        stress_reset vstress sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16

* rail reservoir
* the 16 x 16 array holds only 1.1 to 1.7 pF on vdda; 20 pF keeps the switches' overlap coupling
* below 15 mV and sets the ramp current that the miller diodes are matched to
xreservoir vdda vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* discharge, 4/0.5
* 0.75 to 0.95 mA saturated and 560 to 880 ohm at 100 mV with its gate at vstress, which takes
* 23 pF from 2.6 V to 100 mV in about 0.1 us
xdischarge vdda discharge_en vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
.ends header

* cross-coupled shifter from vdd logic to vstress
* the 2/0.5 pull-down sinks 5.6 times the current of the 0.42/1 pull-up at half swing at
* write_cold (1.62 V in, 2.625 V out, slow N, fast P, -40 C), and 24 times with vstress tied to vdd
.subckt header_shifter in in_b out out_b force_off vstress vss
xpull_up_b out_b out   vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.2436 as=0.2436 pd=2 ps=2
xpull_up   out   out_b vstress vstress sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.2436 as=0.2436 pd=2 ps=2
xpull_down_b out_b in   vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xpull_down   out   in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
* with both inputs low the override alone sets the latch, 1/0.5 against the 0.42/1 pull-up
xforce_off out force_off vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
.ends header_shifter
