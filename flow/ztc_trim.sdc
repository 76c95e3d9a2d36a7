current_design ztc_trim

set period 20.0
create_clock -name sck -period $period [get_ports SCK]

# The tree's skew is in the propagated clock, so hold keeps only a small guard.
set_clock_uncertainty -setup 0.25 [get_clocks sck]
set_clock_uncertainty -hold 0.05 [get_clocks sck]

# SERIAL INPUTS
# The controller changes SDI and SLD on the falling edge of SCK, half a period
# before the rising edge that samples them.
set_input_delay -clock sck -clock_fall -max 3.0 [get_ports {SDI SLD}]
set_input_delay -clock sck -clock_fall -min 0.0 [get_ports {SDI SLD}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {SCK SDI SLD RSTN}]

# RSTN is released with SCK idle, so its release is not timed against SCK.
set_false_path -from [get_ports RSTN]

# SERIAL OUTPUT
# SDO feeds the next register of a chain, whose SCK may arrive up to 1 ns late.
set_output_delay -clock sck -max 3.0 [get_ports SDO]
set_output_delay -clock sck -min -1.0 [get_ports SDO]
set_load 0.02 [get_ports SDO]

# TRIM drives the gates of the static trim switches.
set_false_path -to [get_ports {TRIM[*]}]
set_load 0.01 [get_ports {TRIM[*]}]
