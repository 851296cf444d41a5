# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the trim_sar logic
# ----------------------------------------------------------------------------

set clock_period 20.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clock_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# cmp is left out of the tester inputs, because an input delay with a
# reference pin can't be replaced by a later one.
set outputs [all_outputs]
set inputs  {}
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] ne "cmp"} {
        lappend inputs $port
    }
}

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 $outputs

# Port budgets count from the mean clock arrival at the registers once the
# tree is built, and from the ideal clock before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The tester pins reach the logic through a kit buffer within 2 ns of the
# rising edge. The comparator is strobed on the falling edge and its latch
# answers within 2 ns, so cmp settles between 10.3 and 12 ns. The code must
# reach the DAC's kit buffers 6 ns after the edge, leaving 4 ns of settling
# ahead of the strobe.
set_input_delay  {*}$outside -max 2.0  $inputs
set_input_delay  {*}$outside -min 0.2  $inputs
set_input_delay  {*}$outside -max 12.0 [get_ports cmp]
set_input_delay  {*}$outside -min 10.3 [get_ports cmp]
set_output_delay {*}$outside -max 14.0 $outputs
set_output_delay {*}$outside -min 0.0  $outputs
