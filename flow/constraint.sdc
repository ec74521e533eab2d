# ls_seq constraints

current_design ls_seq

# define the 10 MHz bench clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# constrain hcnt, quasi-static from the tester
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {hcnt[*]}]

# Leave pd and test untimed, because both are asynchronous. pd resets the flops and gates the
# clock, and test enters through its synchroniser and clears it directly.
set_false_path -from [get_ports {pd test}]

# constrain the mode outputs into ls_clkgen and the test gate
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# derate every delay by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
