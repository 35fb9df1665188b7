source /opt/signoff/sdc.tcl

# 1.248 MHz, 12 cycles a conversion at 104 kS/s
# The timer follows clk through the dlclkp gates and the clock inverter to sar_clock,
# main_clock, cmp_clk and the falling-edge register, so no generated clock is needed.
set period 801.282
create_clock -name clk -period $period [get_ports clk]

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
set digital_inputs [get_ports {rst_n full dacforce dac_code[*]}]
set_input_delay {*}$outside -max [expr {$period / 4}] $digital_inputs
set_input_delay {*}$outside -min 0.3 $digital_inputs

# A tester moves DAC_CODE in the low half of the cycle before the edge that loads it.
set_input_delay {*}$outside -max [expr {$period * 3 / 4}] [get_ports {dac_code[*]}]

set digital_outputs [get_ports {dout[*] eoc win cmp_out}]
set_output_delay {*}$outside -max [expr {$period / 4}] $digital_outputs
set_output_delay {*}$outside -min 0 $digital_outputs

# comparator decision
# Evaluation starts at the falling edge of CLK and decides within 50 ns at ss_cold (Ashkip
# architecture, Blocks and budgets). Another 50 ns is assumed for the SR latch and the wire. The
# latch holds the decision through the next high half, so it changes 1 ns after a falling edge
# at the earliest.
set_input_delay {*}$outside -clock_fall -max 100 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 1 [get_ports cmp]

# analog core
# Each output must settle within 50 ns of the edge that launches it, so that the DAC keeps
# 350 ns of the high half to settle. trk changes on both edges, so both edges are constrained.
set analog_outputs [get_ports {code[*] trk hold}]
set_output_delay {*}$outside -max [expr {$period / 2 - 50}] $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs
set_output_delay {*}$outside -max [expr {$period / 2 - 50}] -clock_fall -add_delay $analog_outputs
set_output_delay {*}$outside -min 0 -clock_fall -add_delay $analog_outputs

# cmp_clk is the comparator's clock and has no data check. Its rise against code is the DAC's
# settling time, an analog budget.
