# labhar_trim timing
current_design labhar_trim

set clk_period 10.0
set io_fraction 0.3

create_clock -name trim_clock -period $clk_period [get_ports CLK]

set_input_delay [expr {$clk_period * $io_fraction}] -clock trim_clock \
  [get_ports {NRST TRIM_WE TRIM_D[*]}]
set_output_delay [expr {$clk_period * $io_fraction}] -clock trim_clock [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
