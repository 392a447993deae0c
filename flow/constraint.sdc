# =============================================================================
# constraint.sdc  --  sequencer timing against the converter
# =============================================================================

current_design arccap_sequencer

set period        1000.0
set cmp_decision  100.0
set output_margin 450.0
set pin_load      0.010
set clock_slew    1.2
set input_driver  sky130_fd_sc_hd__buf_2

# ---------------------------------------------------------------- clocks

create_clock -name clk -period $period [get_ports CLK]

# CMPCLK leaves through the kit's clock gate, whose own checks time the
# enable. A combinational generated clock on the port keeps its latency on
# the gate and off the enable register.
create_generated_clock -name cmpclk -combinational \
    -source [get_ports CLK] -master_clock clk [get_ports CMPCLK]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- inputs

# The clock's 2 ns ramp is 1.2 ns from 20 to 80 %. The other inputs reach
# the sequencer through interface buffers, because the bench's 1 kohm, 1 pF
# drive gives 1.7 ns, past the 1.5 ns that the slow Liberty allows.
set_input_transition $clock_slew [get_ports CLK]
set_driving_cell -lib_cell $input_driver -pin X [get_ports {RST_N START CAL SPAN_LOAD SPAN_IN[*] CMP}]

# The comparator fires on CMPCLK and its latch holds CMP until the next
# decision. The budget is five times the 20 ns decision limit, because a
# residue under 1 mV decides more slowly.
set_input_delay -clock cmpclk -max $cmp_decision [get_ports CMP]
set_input_delay -clock cmpclk -min 0.0           [get_ports CMP]

# the bench moves START, CAL and the span load at the falling edge
set host_inputs [get_ports {START CAL SPAN_LOAD SPAN_IN[*]}]

set_input_delay -clock clk -clock_fall -max 100.0 $host_inputs
set_input_delay -clock clk -clock_fall -min 0.0   $host_inputs

# RST_N is asynchronous and has no synchroniser. With START and SPAN_LOAD
# low, every register holds its reset value through the release, so either
# edge is safe.
set_false_path -from [get_ports RST_N]

# ---------------------------------------------------------------- outputs

# plates and switches settle before the next edge of either polarity
set data_outputs [get_ports {RST MIL EXC T[*] B[*] HALF CALUP CALDN SMP F[*] CODE[*] SPAN[*] CALERR DONE OVER}]

set_load $pin_load [all_outputs]
set_output_delay -clock clk -max $output_margin $data_outputs
set_output_delay -clock clk -min 0.0            $data_outputs
set_output_delay -clock clk -clock_fall -max $output_margin -add_delay $data_outputs
set_output_delay -clock clk -clock_fall -min 0.0            -add_delay $data_outputs
