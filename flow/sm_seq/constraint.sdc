# sm_seq timing constraints

set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# Both edges clock registers: the falling-edge flops and every path between the
# two halves of the cycle are timed over half a period, with no exception.

# Inputs
# SLEEP and the release of RST_N come from rising-edge flops of the user's CLK
# domain, so RST_N is an ordinary input here and its recovery and removal are
# timed. Its assertion is asynchronous and needs no timing. The minimum is a kit
# flop's fastest clock to output (0.12 ns at the fast corner).
set inputs [get_ports {SLEEP RST_N}]
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock CLK -min 0.1 $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK SLEEP RST_N}]

# Outputs to the user and the control
# READY meets EN in the control's input latch, which closes just after the
# rising edge, and the user samples READY and ASLEEP at the rising edge too.
# READY rises at a falling edge during wake-up, so that path gets half a cycle.
set status [get_ports {READY ASLEEP}]
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] $status
set_output_delay -clock CLK -min 0.0 $status
set_load 0.020 $status

# Outputs to the clamps and the header
# The periphery gets 4 ns of the half cycle after each ISO and HDR_OFF edge:
# VDDP ramps after release before ISO falls, and the clamps settle before the
# header switches off. Both clock edges are references, so every transition of
# these two must settle within 1 ns of the edge that launches it.
set power [get_ports {ISO HDR_OFF}]
set_output_delay -clock CLK -max 4.0 $power
set_output_delay -clock CLK -max 4.0 -clock_fall -add_delay $power
set_output_delay -clock CLK -min 0.0 $power
set_output_delay -clock CLK -min 0.0 -clock_fall -add_delay $power

# The macro's loads, rounded up from the largest over the five corners (make seqload). ISO feeds
# the ISO driver and the control. HDR_OFF feeds the header, the retention block, the sleep and
# hold switches of the 16 write drivers, and its wire.
set_load 0.020 [get_ports ISO]
set_load 0.110 [get_ports HDR_OFF]

# Derate of the sign-off
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
