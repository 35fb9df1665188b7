source /opt/signoff/sdc.tcl

# 1.248 MHz, 12 cycles a conversion at 104 kS/s
# The timer follows clk through the dlclkp gates and the clock inverter to sar_clock,
# main_clock and the falling-edge register.
set period 801.282
create_clock -name clk -period $period [get_ports clk]

# comparator clock, forwarded to the comparator
# It rises at the falling edge of clk (edge 2 of the master) and falls at the next rising edge.
# Defined on the port, so that the comparator's timing counts from the edge it receives.
create_generated_clock -name cmp_clk -source [get_ports clk] -edges {2 3 4} [get_ports cmp_clk]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drivers and loads
# Every output drives a kit buffer of the analog core (buf_4 at most, 2.4 fF) through about
# 7.6 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# chip digital side
# Its registers are assumed to run on the same CLK. A quarter period is left for its logic and
# wiring, and its earliest change is a kit flip-flop's clock to Q at the fast corner.
set digital_inputs [get_ports {rst_n full dacforce quiet dac_code[*]}]
set_input_delay {*}$outside -max [expr {$period / 4}] $digital_inputs
set_input_delay {*}$outside -min 0.3 $digital_inputs

# A tester moves DAC_CODE in the low half of the cycle before the edge that loads it.
set_input_delay {*}$outside -max [expr {$period * 3 / 4}] [get_ports {dac_code[*]}]

set digital_outputs [get_ports {dout[*] eoc win ovr narrow cmp_out}]
set_output_delay {*}$outside -max [expr {$period / 4}] $digital_outputs
set_output_delay {*}$outside -min 0 $digital_outputs

# comparator decision
# The drawn comparator decides within 21.11 ns of the cmp_clk edge at 0.1 LSB overdrive at
# ss_cold (decision_time of signoff/comparator.toml, extracted). Another 50 ns is assumed for the
# SR latch and the wire. The latch holds the decision until the next evaluation, so it changes
# 1 ns after a cmp_clk edge at the earliest.
set_input_delay -clock cmp_clk -max [expr {21.11 + 50}] [get_ports cmp]
set_input_delay -clock cmp_clk -min 1 [get_ports cmp]

# DAC code
# The code must reach the DAC 350 ns before cmp_clk rises, its settling time at ss_cold (Ashkip
# architecture, Blocks and budgets). The next code comes a whole evaluation later.
set_output_delay -clock cmp_clk -max 350 [get_ports {code[*]}]
set_output_delay -clock cmp_clk -min 0 [get_ports {code[*]}]

# analog core
# trk and hold must settle within 50 ns of the edge that launches them, so that the DAC keeps
# 350 ns of the high half to settle. trk changes on both edges, so both edges are constrained.
set analog_outputs [get_ports {trk hold}]
set_output_delay {*}$outside -max [expr {$period / 2 - 50}] $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs
set_output_delay {*}$outside -max [expr {$period / 2 - 50}] -clock_fall -add_delay $analog_outputs
set_output_delay {*}$outside -min 0 -clock_fall -add_delay $analog_outputs

# cmp_clk carries the same 50 ns budget from each clk edge. OpenSTA forms no data path to the
# port that a clock is defined on, so this delay is recorded and not timed. The edge that
# reaches the port is judged through the code and cmp checks above, which count from it.
set_output_delay {*}$outside -max [expr {$period / 2 - 50}] -clock_fall [get_ports cmp_clk]
set_output_delay {*}$outside -min 0 -clock_fall [get_ports cmp_clk]
set_output_delay {*}$outside -max [expr {$period / 2 - 50}] -add_delay [get_ports cmp_clk]
set_output_delay {*}$outside -min 0 -add_delay [get_ports cmp_clk]
