set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer
file mkdir $out

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys hierarchy -check -top sequencer
yosys proc
yosys flatten
yosys opt -full
yosys techmap
yosys opt -full

# low-power and isolation cells are kept out
yosys dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys opt_clean -purge

# every output gets a buffer, since ISO fans out over the whole periphery; constants get a tie cell
yosys iopadmap -bits -outpad sky130_fd_sc_hd__buf_4 A:X
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys rename -enumerate -pattern u% t:*
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr $out/sequencer.v
yosys write_json $out/sequencer.json
