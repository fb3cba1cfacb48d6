# Yosys synthesis of tdc_ctrl to sky130_fd_sc_hd cells (yosys -c)

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist $::env(CTRL_NETLIST)

# The power-gating and probe cells carry extra supply pins that the SPICE
# subcircuit of tdc_ctrl does not have, so they stay out of mapping.
set dont_use {-dont_use *lpflow* -dont_use *probe*}

read_liberty -lib $liberty
read_slang {*}[lsort [glob rtl/*.sv]]
hierarchy -check -top tdc_ctrl

synth -top tdc_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants and port-to-port nets
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# Every cell and net gets a public name, so both netlists below name them alike.
# Tcl has its own rename, so this one goes through yosys.
yosys rename -enumerate

check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $netlist
write_json $::env(CTRL_JSON)
