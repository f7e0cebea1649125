# Timing of pll_ctrl (ps)

current_design pll_ctrl

# clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
# The watchdog's fastest period is 1013.4 ps at ff (bench div, schematic). We time the detector at
# 950 ps to leave about 6 % for mismatch, which bench div does not draw.
create_clock -name wdog_clk -period 950 [get_ports wdog_clk]
set_clock_groups -asynchronous -group ref_clk -group wdog_clk
set_clock_uncertainty 50 [all_clocks]

# register port, launched from flip-flops on the reference
set ref_inputs [get_ports {reg_sel* reg_wr reg_rd reg_wdata*}]
set_input_delay 800 -clock ref_clk $ref_inputs
set_input_delay 300 -clock ref_clk -min $ref_inputs

# The PFD retimes its window flags on the falling edge of the reference and holds them for a
# period, so they are launched half a period before the edge that samples them.
set window_flags [get_ports {win win2}]
set_input_delay 800 -clock ref_clk -clock_fall $window_flags
set_input_delay 300 -clock ref_clk -clock_fall -min $window_flags

# The converter answer is static when it is sampled and done passes a synchroniser, so neither
# path is timed; the reset is asynchronous and synchronised inside.
set_false_path -from [get_ports {q* done rst_n}]

# analog controls and the register read port
set_output_delay 800 -clock ref_clk [all_outputs]
set_output_delay 0 -clock ref_clk -min [all_outputs]

set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
