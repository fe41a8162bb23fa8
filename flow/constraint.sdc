current_design rb_cal

# clocks
# clk: 1 MHz, 50% duty
create_clock -name clk -period 1000 -waveform {0 500} [get_ports clk]
# strobe: rises 20 to 40 ns after the fall of clk, falls with its rise
create_clock -name strobe -period 1000 -waveform {520 1000} [get_ports strobe]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
# sg13g2_buf_1 input, in pF
set_load 0.0023 [all_outputs]

# inputs
# change 300 ns after the rise of clk
# rst_n, en and ovr also clear the trial flip-flops without a clock (pd_n & ~ovr), so the same
# delays time that clear against strobe as recovery and removal checks
set clocked [get_ports {rst_n en recal ovr code_in[*]}]
set_input_delay -clock clk -max 300 $clocked
set_input_delay -clock clk -min 300 $clocked
# cmp: valid 5 ns before strobe, held until the comparator resets
set_input_delay -clock strobe -max 995 [get_ports cmp]
set_input_delay -clock strobe -min 400 [get_ports cmp]

# outputs
# level shifters and dac settle before the window
set shifted [get_ports {code[*] ready pd_n cal_on}]
set_output_delay -clock clk -max 400 $shifted
set_output_delay -clock clk -min 0 $shifted
