# ---------------------------------------------------------------------------
# constraint.sdc    timing constraints of the sequencer
# ---------------------------------------------------------------------------

# Port delays count from the mean clock arrival at the registers once the
# tree is built (at_mean_arrival), and from the clock port before it.
source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

set clk_period 25.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------
# Each output drives one level shifter in the analog rows or the ADC, whose
# thick-oxide input device is about 14 fF, and up to 200 um of wire beside
# the column.

set inputs  [get_ports {rst_n mode lin start}]
set rising  [get_ports {rst_high[*] rst_low[*] sel[*] drain_off[*] drain_ref[*] drain_gnd[*]
                        phin phir phic phik phia phix linear tsel0 tsel1 ten valid gain
                        adc_on samp park bits[*] dout[*] dvalid colidx[*]}]
set falling [get_ports {colsel[*] bus_even bus_odd}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n mode lin start comp}]
set_load 0.03 [all_outputs]

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# START, MODE and LIN are quasi-static and pass through two-flop
# synchronisers, and the release of RST_N is timed by the recovery and
# removal checks of every flop. All four may arrive up to a fifth of the
# period after the edge.

set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# COMP is the comparator's decision, which it resolves within 10 ns of
# COMPCLK rising on the falling edge. It is taken on the next rising edge.
set_input_delay {*}$outside -clock_fall -max 10.0 [get_ports comp]
set_input_delay {*}$outside -clock_fall -min 0.0  [get_ports comp]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# The level shifters and switches take the rest of the clock, so every
# output must settle within a fifth of the period after its own edge. The
# column selects and the bus pair come from falling-edge flops, so they are
# held to the falling edge.

set_output_delay {*}$outside -max 20.0 $rising
set_output_delay {*}$outside -min 0.0  $rising
set_output_delay {*}$outside -clock_fall -max 20.0 $falling
set_output_delay {*}$outside -clock_fall -min 0.0  $falling

# COMPCLK rises from a falling-edge flop and falls from a rising-edge one, so
# it is held to both edges and each path only to the edge that launches it.
set compclk [get_ports compclk]
set_output_delay {*}$outside -max 20.0 $compclk
set_output_delay {*}$outside -min 0.0  $compclk
set_output_delay {*}$outside -clock_fall -max 20.0 -add_delay $compclk
set_output_delay {*}$outside -clock_fall -min 0.0  -add_delay $compclk
set_false_path -rise_from [get_clocks clk] -through $compclk -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through $compclk -rise_to [get_clocks clk]
