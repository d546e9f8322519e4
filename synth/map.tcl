# Maps synth/small.v onto the Liberty file named by OXSIGMA_LIB.
yosys -import
set lib $::env(OXSIGMA_LIB)

read_liberty -lib $lib
read_verilog synth/small.v
synth -top small -flatten

# ABC's Liberty mapper fails on a library of only an inverter and a NOR gate
# ("Current library is not available", also with the kit's own file cut to
# those two cells), so ABC maps to its NOR and NOT gates and a techmap names
# the cells.
abc -g NOR
techmap -map synth/cells_map.v
opt_clean
stat -liberty $lib

# every cell must come from the library
select -assert-none t:\$_*
check -assert
write_verilog -noattr build/synth/small_mapped.v
