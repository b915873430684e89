# The controls face the DAC drivers above, with ack and long for clockgen,
# q and rdy the comparator on the left, and the clears, the code and done
# the converter's edge below.
set_io_pin_constraint -region top:* -pin_names [concat \
  [get_ports {ctrl_p[*]}] [get_ports {ctrl_n[*]}] [get_ports {ack long_settle}]]
set_io_pin_constraint -region left:* -pin_names [get_ports {q rdy}]
set_io_pin_constraint -region bottom:* -pin_names [concat \
  [get_ports {smp pd done dready}] [get_ports {d[*]}]]
