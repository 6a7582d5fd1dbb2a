# clocks
create_clock -name ref2 -period 15.613 [get_ports ref2]
# fb2 at the top of the oscillator's range, about 72 MHz, so faster than ref2
create_clock -name fb2 -period 13.5 [get_ports fb2]

# the domains exchange data only through two-flop synchronisers, and lock and loss_of_lock
# take the fb2 watchdog's verdict untimed, as any analog control is
set_clock_groups -name domains -asynchronous -group ref2 -group fb2

# margins
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drive and load
set bus_inputs [get_ports {addr[*] wdata[*] write read}]
set monitors [get_ports {vlow vhigh vnear_low vnear_high}]
set controls [get_ports {therm[*] dac[*] trim[*] vco_en cp_en hold lock loss_of_lock}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [get_ports {rdata[*]}]
set_load 0.02 $controls

# register port, against a bus master on ref2, counted from the mean arrival of ref2 at the registers
source /opt/signoff/sdc.tcl
set master [at_mean_arrival ref2]

set_input_delay {*}$master -max 4.7 $bus_inputs
set_input_delay {*}$master -min 0.5 $bus_inputs
set_output_delay {*}$master -max 4.7 [get_ports {rdata[*]}]
set_output_delay {*}$master -min 0.0 [get_ports {rdata[*]}]

# analog controls are static while they are read, so they only get a modest budget
set_output_delay {*}$master -max 2.0 $controls
set_output_delay {*}$master -min 0.0 $controls

# the monitor levels and the reset enter through two-flop synchronisers
set_false_path -from $monitors
set_false_path -from [get_ports rst_n]
