# amiplan alarm synthesis
yosys -import
set liberty $::env(LIBERTY)
set out $::env(OUT)

# read the cells and the block
read_liberty -lib $liberty
read_slang rtl/amiplan_alarm.sv

# map to the kit's cells
# The event latch is a gate loop, which Yosys reports as a logic loop.
synth -top amiplan_alarm -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
stat -liberty $liberty
check

# write the netlist
write_verilog -noattr -noexpr $out/amiplan_alarm.v
write_json $out/amiplan_alarm.json
