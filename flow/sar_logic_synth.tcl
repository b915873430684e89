yosys -import

set lib     $::env(CELL_LIB_TYP)
set out     $::env(RTL_BUILD)
set exclude {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

set dont_use {}
foreach cell $exclude {
  lappend dont_use -dont_use $cell
}

read_liberty -lib $lib
# Each gate on rdy and each latch gate stays a module of its own until the
# cells are mapped, so that abc cannot merge rdy into the enable decode, where
# it could glitch, or fold a latch's loop into other logic.
set leaves {sar_logic_gate* sar_logic_code_gate* sar_logic_set* sar_logic_nand2* sar_logic_nand3*
  sar_logic_inverter* sar_logic_driver* sar_logic_buffer* sar_logic_hold*}
read_slang --keep-hierarchy -D SYNTHESIS rtl/sar_logic.sv
hierarchy -check -top sar_logic
setattr -mod -set keep_hierarchy 1 {*}$leaves
synth -top sar_logic -flatten

# plain latches for the flags, the code latches are the kit's own
dfflegalize -cell {$_DLATCH_P_} x
dfflibmap -liberty $lib {*}$dont_use
opt -purge

# abc maps for a buf_4 driver and 6 fF loads with the smallest size of each
# gate. No net inside drives more than a few pins, and a larger gate on an
# enable or a gated data pin costs more internal power than the delay it saves.
set single_size {}
foreach size {2 4 8 16} {
  lappend single_size -dont_use *_$size
}

proc map_logic {selection load} {
  global lib dont_use single_size
  set constraints [file tempfile constraint_file abc.constr]
  puts $constraints "set_driving_cell sg13g2_buf_4"
  puts $constraints "set_load $load"
  close $constraints
  abc -liberty $lib -constr $constraint_file -D 200 {*}$dont_use {*}$single_size {*}$selection
  file delete $constraint_file
}
map_logic {A:keep_hierarchy=1 %n} 6.0
map_logic {A:keep_hierarchy=1} 6.0
opt_clean -purge

# the buffers of rdy's fan-out, eight gates each
insbuf -buf sg13g2_buf_2 A X sar_logic_buffer*

# each gate is a single cell of the smallest size
foreach {leaf count cell} {
  sar_logic_gate      10 sg13g2_nand2_1
  sar_logic_set       21 sg13g2_nand3_1
  sar_logic_nand3      2 sg13g2_nand3_1
  sar_logic_nand2     66 sg13g2_nand2_1
  sar_logic_buffer    12 sg13g2_buf_2
  sar_logic_code_gate  3 sg13g2_nor2_2
  sar_logic_inverter  11 sg13g2_inv_1
  sar_logic_driver     1 sg13g2_inv_2
  sar_logic_hold      12 sg13g2_dlhrq_1
} {
  select -assert-count $count ${leaf}*/t:*
  select -assert-count $count ${leaf}*/t:$cell
}

setattr -mod -unset keep_hierarchy {*}$leaves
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
