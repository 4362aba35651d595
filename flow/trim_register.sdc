source /opt/signoff/sdc.tcl

set period 40.0
set statics [get_ports {ptrim[*] atrim[*]}]

# clocks
create_clock -name sck -period $period [get_ports sck]

# csn loads the word on its rising edge, and also enables the shift register and gates sdo. It is timed as a clock
# of two sck periods, high for one and low for one, which puts each of its edges exactly one sck period from the
# nearest rising sck edge, the least that the frame timing allows.
create_clock -name csn -period [expr {2 * $period}] -waveform [list 0 $period] [get_ports csn]

# the frame timing keeps every csn edge at least one sck period after the last rising sck edge, so paths from csn
# are held against the sck edge one period before the one that a common clock would give
set_multicycle_path -hold -end 1 -from [get_clocks csn] -to [get_clocks sck]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [get_ports sdo]
set_load 0.02 $statics

# host interface
# the host launches sdi and samples sdo on the rising sck edge
set host [at_mean_arrival sck]
set_input_delay {*}$host -max 15.0 [get_ports sdi]
set_input_delay {*}$host -min 2.0 [get_ports sdi]
set_output_delay {*}$host -max 15.0 [get_ports sdo]
set_output_delay {*}$host -min 0.0 [get_ports sdo]

# reset
# rstn is asynchronous, so its release is timed for recovery and removal at both clocks' registers
set_input_delay {*}$host -max 15.0 [get_ports rstn]
set_input_delay {*}$host -min 2.0 [get_ports rstn]

# static trim outputs
# ptrim and atrim change only when a word is loaded, and settle through 1 kohm into gate loads. The output delay
# only marks them as constrained. The max delay bounds them to one sck period from the loading edge, and they have
# no hold requirement.
set_output_delay -clock csn 0.0 $statics
set_max_delay -ignore_clock_latency $period -to $statics
set_false_path -hold -to $statics
