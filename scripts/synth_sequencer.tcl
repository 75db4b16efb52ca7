yosys -import

if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer
file mkdir $out

# read
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# map
synth -top sequencer -flatten

dfflibmap -liberty $liberty
# Low-power isolation and probe cells need rails that the subcircuit lacks.
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# ties and port buffers
# A net that drives two output ports gets a buffer, because a SPICE subcircuit
# cannot alias two of its ports.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert

# clock gate and its buffer must survive
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
select -assert-count 1 t:sky130_fd_sc_hd__clkbuf_8

# write
tee -q -o $out/sequencer_stat.txt stat -liberty $liberty
write_verilog -noattr $out/sequencer.v
write_json $out/sequencer.json
exec python3 scripts/sequencer_spice.py $out/sequencer.json \
  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $out/sequencer.spice
