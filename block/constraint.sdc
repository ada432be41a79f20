current_design ocdom_block

# clock plan: a long evaluate phase and the shortest precharge phase that meets ss (doc/block.md)
set clk_period 2.0
set clk_high 1.67
set io_delay 0.2

create_clock -name CLK -period $clk_period -waveform [list 0 $clk_high] [get_ports CLK]

# registers launch and capture on the falling edge
set_input_delay $io_delay -clock CLK -clock_fall [all_inputs -no_clocks]
set_output_delay $io_delay -clock CLK -clock_fall [all_outputs]
