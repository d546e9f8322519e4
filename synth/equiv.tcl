# Proves that the netlist that synth/map.tcl wrote computes synth/small.v, reading each cell's function from
# the Liberty file named by OXSIGMA_LIB (a SAT proof over every input, which fails on a wrong pin or polarity).
yosys -import
set out $::env(OXSIGMA_OUT)
read_liberty -ignore_miss_func $::env(OXSIGMA_LIB)
read_verilog $out/small_mapped.v
yosys rename small mapped
read_verilog synth/small.v
miter -equiv -flatten -make_assert small mapped miter
hierarchy -top miter
sat -verify -prove-asserts miter
