yosys -import

set lib     $::env(CELL_LIB_TYP)
set out     $::env(RTL_BUILD)
set exclude {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

set dont_use {}
foreach cell $exclude {
  lappend dont_use -dont_use $cell
}

read_liberty -lib $lib
read_slang rtl/sar_logic.sv
hierarchy -check -top sar_logic
synth -top sar_logic -flatten

# set flops for a8 and a7 become reset flops with inverters
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $lib {*}$dont_use
opt -purge

# abc sizes and buffers for a buf_4 driver and 6 fF loads
set constraints [file tempfile constraint_file abc.constr]
puts $constraints "set_driving_cell sg13g2_buf_4"
puts $constraints "set_load 6.0"
close $constraints
abc -liberty $lib -constr $constraint_file -D 200 {*}$dont_use
file delete $constraint_file
opt_clean -purge

# outputs held at zero get a buffer first, then a tie cell
setundef -zero
splitnets
insbuf -buf sg13g2_buf_1 A X
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert -noinit
stat -liberty $lib

write_verilog -noattr -noexpr -nohex -nodec $out/sar_logic_synth.v
write_json $out/sar_logic_synth.json
