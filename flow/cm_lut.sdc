# Timing of the look-up logic's digital view (rtl/cm_lut.sv).
# The look-up has no clock: its latch opens when sp and sm come to agree and shuts when they part.
# That gate is the clock, "agree", defined on the latch's gate pin: it opens at 0 and shuts at
# half the period, 5 ns, the shortest time an input state is held here, two hundred times under
# the 1 us in which the transistor cell must move rail_b. Defined on the input ports instead, the
# clock reaches the gate through the agreement gate, and the stock flow's tree builder crashes
# balancing its latency (CTS-0033, signal 11).
create_clock -name agree -period 10 [all_registers -clock_pins -level_sensitive]

# the inputs move at both edges of the gate that they make
set_input_delay 0 -clock agree [get_ports {sp sm}]
set_input_delay 0 -clock agree -clock_fall -add_delay [get_ports {sp sm}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {sp sm}]

# rail_b must be settled within half a period of the input edge that decides it
set_output_delay 0 -clock agree [get_ports rail_b]
set_load 0.01 [get_ports rail_b]

# the state's path back through the majority into its own latch is read only while the latch is
# shut, when D is not sampled; with the latch open the agreeing inputs decide D alone
set_false_path -from [all_registers -level_sensitive] -to [all_registers -level_sensitive]

# on-chip variation: 5 % on every cell and net, early and late, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
