# conv_ctrl constraints

set refclk_period 250.0
set oscillator_period 20.0

# Clocks
create_clock -name REFCLK -period $refclk_period [get_ports REFCLK]

# The oscillator's fastest is 38.6 MHz (ff_hot, whole input range, extracted
# core), so 20 ns keeps about 30% margin.
create_clock -name CLKOSC -period $oscillator_period [get_ports CLKOSC]

# The oscillator is free-running and unrelated to REFCLK. Every single bit
# that crosses passes two flip-flops, and the count is copied into COUNT only
# once the returned gate reads low, when the counter has stopped. The
# continuous mode's sample is read only after its acknowledgement has passed
# two flip-flops, and it changes only on the next request. TP's gate is the
# synchronised TM, which the tester holds. So no path between the domains is
# timed.
set_clock_groups -asynchronous -group REFCLK -group CLKOSC

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_input_transition 1.0 [get_ports REFCLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLKOSC EN TM CONT TSEL WSEL[*] TRIM_GAIN[*] TRIM_OFFSET[*]}]
set_load 0.02 [get_ports {COUNT[*] DONE WINDOW SEQ[*]}]
set_load 1.0 [get_ports TP]
set_max_fanout 16 [current_design]

# Port budgets
# A fifth of the clock period outside the block for every port
set refclk_budget [expr {0.2 * $refclk_period}]
set oscillator_budget [expr {0.2 * $oscillator_period}]

set_input_delay -clock REFCLK -max $refclk_budget [get_ports {EN TM CONT TSEL WSEL[*]}]
set_input_delay -clock REFCLK -min 0.0 [get_ports {EN TM CONT TSEL WSEL[*]}]

# The host changes the trim codes only while EN is low, several REFCLK cycles
# before the window opens and latches them, but we still time them like TM.
set_input_delay -clock REFCLK -max $refclk_budget [get_ports {TRIM_GAIN[*] TRIM_OFFSET[*]}]
set_input_delay -clock REFCLK -min 0.0 [get_ports {TRIM_GAIN[*] TRIM_OFFSET[*]}]

set_output_delay -clock REFCLK -max $refclk_budget [get_ports {COUNT[*] DONE WINDOW SEQ[*]}]
set_output_delay -clock REFCLK -min 0.0 [get_ports {COUNT[*] DONE WINDOW SEQ[*]}]

# TP is the oscillator divided by 16, so we count its budget against CLKOSC
set_output_delay -clock CLKOSC -max $oscillator_budget [get_ports TP]
set_output_delay -clock CLKOSC -min 0.0 [get_ports TP]

# EN low clears the reset and mode synchronisers directly, at any time. Its
# release reaches the rest of the logic only through the two-flip-flop reset
# synchronisers of each domain, so the path from the pin is not timed.
set_false_path -from [get_ports EN]
