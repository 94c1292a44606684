# ----------------------------------------------------------------------------
# seq.sdc            sequencer timing at the 10 MHz bench clock
# ----------------------------------------------------------------------------

set period 100.0

# ---- clocks -----------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition  0.5 [get_clocks clk]

# The strobe leaves through an AND gate that synthesis renames, so its clock
# is defined on the port, as the master of the comparator's timing.
create_generated_clock -name strobe -source [get_ports clk] -combinational \
    [get_ports strobe]

# ---- inputs -----------------------------------------------------------------

# test and rst_n change a quarter period after the tester's rising edge.
set_input_delay [expr {0.25 * $period}] -clock clk [get_ports {test rst_n}]

# cmp is the comparator's decision, made on the strobe's rising edge.
set_input_delay -max 5.0 -clock strobe [get_ports cmp]
set_input_delay -min 0.5 -clock strobe [get_ports cmp]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {test rst_n cmp clk}]

# ---- outputs ----------------------------------------------------------------

# tm and ts reach the level shifters; sdo is sampled on the falling edge.
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {tm ts1 ts0}]
set_output_delay -max 10.0 -clock clk -clock_fall [get_ports sdo]
set_output_delay -min 0.0  -clock clk -clock_fall [get_ports sdo]
set_output_delay -min 0.0  -clock clk [get_ports {tm ts1 ts0}]

set_load 0.01 [all_outputs]
