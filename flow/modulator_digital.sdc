# ==============================================================================
# modulator_digital.sdc  test controller constraints, 40 MHz
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 25.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Five percent on cell and net delays, clock and data paths alike, so that
# the flow repairs against the same derate as the corner timing after it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port groups
# ------------------------------------------------------------------------------

set comparators [get_ports {cmp[*]}]
set retimed     [get_ports {dout[*]}]
set static      [get_ports {test rst_n trim_pins[*]}]
set to_analog   [get_ports {trim[*] half}]
set to_digital  [get_ports {code[*] sout flag done}]

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set_input_transition 0.15 [get_ports clk]
set_input_transition 0.30 [all_inputs -no_clocks]

# Each output drives some 100 um of route and a few gates, 20 fF in all.
set_load 0.020 [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The comparators decide within 1.3 ns of the rising edge. Another 0.7 ns
# covers the macro's output buffers and the route across the die, and the
# fastest decision is taken as 0.3 ns.
set_input_delay -clock clk -max 2.0 $comparators
set_input_delay -clock clk -min 0.3 $comparators

# DOUT is the macro's DAC switch line D, which changes after the falling edge.
# The slowest switch line crosses mid-rail 2.71 ns after the falling edge at
# the CLK pin (ss_hot, 100 fF a line in the block simulation). D falls through
# a weak pull-down on purpose, so any route to this block slows it by about
# 20 ps a femtofarad. The block must sit within 300 um of met2 of the DOUT
# pins. That route (270 Ohm and 45 fF) and a 2 fF input add 0.93 ns at
# ss_hot, which gives 3.64 ns. A longer route needs a buffer in the macro,
# because it also delays the DAC switching. The fastest edge is the rise of
# D, 0.47 ns at ff_hot and 0.49 ns at ff_cold, and a route only delays it.
set_input_delay -clock clk -clock_fall -max 3.7  $retimed
set_input_delay -clock clk -clock_fall -min 0.45 $retimed

# TEST is synchronised in the block, and the trim pins are static in use. RST_N
# is released by the chip's own reset synchroniser on this clock. All three are
# given a fifth of the period, which keeps their routes short.
set_input_delay -clock clk -max 5.0 $static
set_input_delay -clock clk -min 0.5 $static

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Trim codes and HALF must reach the trim DAC gates 5 ns ahead of the next
# decision. No edge in the macro samples them, so the hold budget is zero.
set_output_delay -clock clk -max 5.0 $to_analog
set_output_delay -clock clk -min 0.0 $to_analog

# CODE and the test outputs go to logic on the same clock.
set_output_delay -clock clk -max 5.0 $to_digital
set_output_delay -clock clk -min 0.0 $to_digital
