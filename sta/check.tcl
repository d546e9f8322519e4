# Reads the Liberty file named by OXSIGMA_LIB and times the design that
# synth/map.tcl mapped onto it, with the LVF tables at the quantile given by
# OXSIGMA_QUANTILE.

# the mode must be set before the first timing update, or OpenSTA 3.1.0 crashes
sta::set_pocv_mode normal
sta::set_pocv_quantile $::env(OXSIGMA_QUANTILE)

read_liberty $::env(OXSIGMA_LIB)
read_verilog build/synth/small_mapped.v
link_design small

create_clock -name virtual -period 2
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]

report_checks -path_delay max -fields {slew capacitance} -digits 6
