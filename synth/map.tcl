# Maps synth/small.v onto the Liberty file named by OXSIGMA_LIB with ABC's Liberty mapper.
yosys -import
set lib $::env(OXSIGMA_LIB)

read_liberty -lib $lib
read_verilog synth/small.v
synth -top small -flatten

# Yosys's default ABC script maps with &nf, which stopped with "ABC failed with status B"
# on these libraries (they hold no buffer: "genlib library reader cannot detect the buffer
# gate"), both on the written Liberty and on the kit's own file cut to the same cells. The
# classic mapper `map` takes the same library and gates.
abc -liberty $lib -script {+strash;dch,-f;map,-M,1;topo}
opt_clean
stat -liberty $lib

# every cell must come from the library
select -assert-none t:\$_*
check -assert
write_verilog -noattr build/synth/small_mapped.v
