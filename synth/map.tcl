# Maps synth/small.v onto the Liberty file named by OXSIGMA_LIB.
yosys -import
set lib $::env(OXSIGMA_LIB)

read_liberty -lib $lib
read_verilog synth/small.v
synth -top small -flatten

# ABC's Liberty mapper stops on a cell whose input has no timing arc
# ("Assertion `Delay > 0' failed", also with the kit's own file with nor2_2's
# A timing group taken out), and the written library leaves arcs of nor2_2 and
# a21oi_2 out, while its two whole cells are too few classes for ABC. So ABC
# maps to its NOR and NOT gates and a techmap names the cells.
abc -g NOR
techmap -map synth/cells_map.v
opt_clean
stat -liberty $lib

# every cell must come from the library
select -assert-none t:\$_*
check -assert
write_verilog -noattr build/synth/small_mapped.v
