# slice2 constraints

# 2 ns is the macro's rated clock at ss_100C_1v60 (500 MHz). Every stage of
# the slice is one ANT evaluate and an inverter, so both corners are timed at
# the period the library already claims for the slow corner.
set period 2.0
create_clock -name CLK -period $period [get_ports CLK]
set_propagated_clock [get_clocks CLK]

# io
# Operands are launched from the falling edge, because an ANT input may only
# fall while CLK is low. The sum is held from its evaluate until the next
# rising edge, where a kit register would sample it.
set io_delay [expr {0.2 * $period}]
set_input_delay $io_delay -clock CLK -clock_fall [get_ports {A[*] B[*] CI}]
set_output_delay $io_delay -clock CLK [get_ports {S[*] CO}]

# The static A + B has no latch of its own. It is timed as a full cycle
# between registers on the falling edge, where its operands are launched.
set_output_delay $io_delay -clock CLK -clock_fall [get_ports {T[*] TC}]

set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
