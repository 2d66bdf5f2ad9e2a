# yosys -c synth/sram_ctrl.tcl, with LIBERTY and NETLIST in the environment
yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang rtl/sram_ctrl.sv
hierarchy -check -top sram_ctrl
synth -top sram_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
tee -o $::env(NETLIST).stat stat -liberty $liberty
write_verilog -noattr -noexpr $::env(NETLIST)
