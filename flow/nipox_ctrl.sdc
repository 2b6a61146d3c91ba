# EN clocks both latches. The period only spaces the bursts and sets no requirement.
set period 100.0
create_clock -name en -period $period [get_ports en]
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# loads and drive
set_load 0.15 [get_ports core_on]
set_load 0.02 [get_ports {ref_on code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

# TRIM is stable 2 ns before EN rises and held 2 ns after
set_input_delay -clock en -max [expr {$period - 2.0}] [get_ports {trim[*]}]
set_input_delay -clock en -min 2.0 [get_ports {trim[*]}]

# enable and power-down paths; PD reaches core_on only through the clear arc of the
# arming latch, which OpenSTA leaves out unless told
set sta_preset_clear_arcs_enabled 1
set_max_delay 2.0 -from [get_ports en] -to [get_ports core_on]
set_max_delay 5.0 -from [get_ports pd] -to [get_ports {core_on ref_on}]

# PD is released at least 1 us before EN rises, the reference start-up time, so the
# arming latch's recovery and removal checks are left out
set_false_path -from [get_ports pd] -to [get_pins xarmed/RESET_B]

# the cells are sized for the analog loads, so the flow must not resize or buffer them
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
