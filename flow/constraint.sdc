current_design trim_logic

# CLOCK
# en is the 8 us readout window of each 125 us line and also clocks the line register.
create_clock -name en -period 125000 -waveform {0 8000} [get_ports en]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set line_inputs [get_ports {trim[*] gsel rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $line_inputs
set_input_delay -clock en -max 124000 $line_inputs ;# the controller settles the pins between lines, 1 us before en rises
set_input_delay -clock en -min 100 $line_inputs ;# the controller moves no pin within 100 ns after en rises

# OUTPUTS
set tap_outputs [get_ports {tap_n[*] gsel_q}]
set_load $::env(TAP_LOAD_PF) $tap_outputs ;# largest tap gate in the DAC's netlist and its wire; the mirror's x2 switch is smaller
set_output_delay -clock en -max 124900 $tap_outputs ;# taps settle 100 ns after en rises, a tenth of the DAC's 1 us settling
set_output_delay -clock en -min 0 $tap_outputs ;# the tap switches have no hold requirement
