# The block's SDC (block.gen_sdc) after OpenSTA read it and wrote it back (write_sdc
# -no_timestamp): the form other flows' signed-off SDCs take; the spec check must accept it.
###############################################################################
# Created by write_sdc
###############################################################################
current_design trapeza_block
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name PC0 -period 100.0000 [get_ports {PC0}]
set_clock_transition 25.0000 [get_clocks {PC0}]
create_clock -name PC1 -period 100.0000 -waveform {25.0000 75.0000} [get_ports {PC1}]
set_clock_transition 25.0000 [get_clocks {PC1}]
create_clock -name PC2 -period 100.0000 -waveform {50.0000 100.0000} [get_ports {PC2}]
set_clock_transition 25.0000 [get_clocks {PC2}]
create_clock -name PC3 -period 100.0000 -waveform {75.0000 125.0000} [get_ports {PC3}]
set_clock_transition 25.0000 [get_clocks {PC3}]
set_input_delay 6.0000 -clock [get_clocks {PC3}] -add_delay [get_ports {d_s2a_1_d}]
set_input_delay 6.0000 -clock [get_clocks {PC3}] -add_delay [get_ports {in0}]
set_input_delay 6.0000 -clock [get_clocks {PC3}] -add_delay [get_ports {in0_n}]
set_input_delay 6.0000 -clock [get_clocks {PC3}] -add_delay [get_ports {in1}]
set_input_delay 6.0000 -clock [get_clocks {PC3}] -add_delay [get_ports {in1_n}]
set_input_delay 6.0000 -clock [get_clocks {PC3}] -add_delay [get_ports {in2}]
set_input_delay 6.0000 -clock [get_clocks {PC3}] -add_delay [get_ports {in2_n}]
set_input_delay 6.0000 -clock [get_clocks {PC3}] -add_delay [get_ports {in3}]
set_input_delay 6.0000 -clock [get_clocks {PC3}] -add_delay [get_ports {in3_n}]
set_output_delay 6.5000 -clock [get_clocks {PC0}] -add_delay [get_ports {VGND}]
set_output_delay 6.5000 -clock [get_clocks {PC0}] -add_delay [get_ports {VPWR}]
set_output_delay 6.5000 -clock [get_clocks {PC0}] -add_delay [get_ports {rst_restore_1_y}]
set_output_delay 6.5000 -clock [get_clocks {PC0}] -add_delay [get_ports {rst_restore_1_y_n}]
set_output_delay 6.5000 -clock [get_clocks {PC0}] -add_delay [get_ports {s3_iecrl_buf_1_y}]
set_output_delay 6.5000 -clock [get_clocks {PC0}] -add_delay [get_ports {s3_iecrl_buf_1_y_n}]
set_output_delay 6.5000 -clock [get_clocks {PC0}] -add_delay [get_ports {s3_mux2_2_y}]
set_output_delay 6.5000 -clock [get_clocks {PC0}] -add_delay [get_ports {s3_mux2_2_y_n}]
set_output_delay 6.5000 -clock [get_clocks {PC0}] -add_delay [get_ports {s3_nor2_1_y}]
set_output_delay 6.5000 -clock [get_clocks {PC0}] -add_delay [get_ports {s3_nor2_1_y_n}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_transition 250.0000 [current_design]
set_max_capacitance 0.0200 [current_design]
set_max_fanout 5.0000 [current_design]
