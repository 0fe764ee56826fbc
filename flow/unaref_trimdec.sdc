# ------------------------------------------------------------------------------
# unaref_trimdec.sdc  Virtual-clock budget of the trim decoder
# ------------------------------------------------------------------------------

current_design unaref_trimdec

# The decoder is combinational and has no clock. trim and pd come from
# registers in the chip's 1.8 V logic, so a virtual clock of 10 ns, a usual
# register clock there, gives the decoder one cycle after a write, less 2 ns
# at each end for the register's clock-to-output and the wire to the tap
# switches. The reference needs far less (it settles in 200 us), so the budget
# is a bound on the decoder's own delay and a positive slack is a real margin.
set period         10.0
set input_max       2.0
set input_min       0.1
set output_max      2.0
set output_min      0.0
set tap_load_pf     0.020
set derate          0.05

# Virtual clock
create_clock -name trim_clock -period $period
set_clock_uncertainty -setup 0.20 [get_clocks trim_clock]
set_clock_uncertainty -hold  0.05 [get_clocks trim_clock]

# Pins and loads
set_input_delay  -max $input_max  -clock trim_clock [all_inputs]
set_input_delay  -min $input_min  -clock trim_clock [all_inputs]
set_output_delay -max $output_max -clock trim_clock [all_outputs]
set_output_delay -min $output_min -clock trim_clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]

# Each select drives one tap switch gate (2 um by 0.15 um) at the far side of
# the core, so the load is mostly wire.
set_load $tap_load_pf [all_outputs]

# Derate on cells and wires
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]
