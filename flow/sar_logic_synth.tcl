yosys -import

set lib     $::env(CELL_LIB_TYP)
set out     $::env(RTL_BUILD)
set exclude {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

set dont_use {}
foreach cell $exclude {
  lappend dont_use -dont_use $cell
}

read_liberty -lib $lib
# each clock gate stays a module of its own until the cells are mapped, so
# that abc cannot merge rdy into the enable decode, where it could glitch
read_slang --keep-hierarchy rtl/sar_logic.sv
hierarchy -check -top sar_logic
setattr -mod -set keep_hierarchy 1 sar_logic_gate*
synth -top sar_logic -flatten

# long is set by the clear and becomes a reset flop with inverters
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $lib {*}$dont_use
opt -purge

# abc sizes and buffers for a buf_4 driver and 6 fF loads
proc map_logic {selection load} {
  global lib dont_use
  set constraints [file tempfile constraint_file abc.constr]
  puts $constraints "set_driving_cell sg13g2_buf_4"
  puts $constraints "set_load $load"
  close $constraints
  abc -liberty $lib -constr $constraint_file -D 200 {*}$dont_use {*}$selection
  file delete $constraint_file
}
map_logic {A:keep_hierarchy=1 %n} 6.0
map_logic {A:keep_hierarchy=1} 6.0
opt_clean -purge

# the tenth gate clocks the output register, eleven flops, and a buffer
# behind it would add to the hold time of q
chtype -set sg13g2_and2_2 sar_logic_gate*decision?10?.gate/t:sg13g2_and2_1
select -assert-count 1 sar_logic_gate*decision?10?.gate/t:sg13g2_and2_2

setattr -mod -unset keep_hierarchy sar_logic_gate*
flatten
hierarchy -top sar_logic
opt_clean -purge

# outputs held at zero get a buffer first, then a tie cell. Internal names
# are dropped first, so that only outputs sharing a net get a buffer.
setundef -zero
splitnets
yosys rename -hide w:* i:* o:* %u %d
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert -noinit
stat -liberty $lib

write_verilog -noattr -noexpr -nohex -nodec $out/sar_logic_synth.v
write_json $out/sar_logic_synth.json
